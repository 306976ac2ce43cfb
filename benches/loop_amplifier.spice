* amplifier opened at INN: core, trim DAC at code 0 and divider as load, 2 pF
* The top level is built from its blocks here so that INN can be broken from OUT. The benches
* that include this add the break.

* input tied to the reference source through the source impedance
* INP returns ahead of VREF's 10 Ohm, as the sensor holds it at its own common mode. From the
* VREF pin, the divider's current through that 10 Ohm would feed OUT back to INP and add positive
* feedback to the opened loop.
rinp vrefsrc inp 1k

* amplifier, trim at code 0, divider as load
xcore inp inn out x a nb iref vdd 0 mautrim_core
xtrim x a nb trim0 trim1 trim2 trim3 trim4 trim5 vdd 0 mautrim_trimdac
xdiv out tap vref gain vdd 0 mautrim_divider
.include trim_code0.spice
.include gain_pin.spice
cload out 0 2p

* the drawn top's routing between the blocks, as in the routed top level, INN's on the core's side
xrouting vdd 0 inp vref out iref trim0 trim1 trim2 trim3 trim4 trim5 gain inn x a nb mautrim_routing
