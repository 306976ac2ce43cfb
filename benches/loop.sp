* mautrim loop gain, unity-gain feedback broken at INN

.include ../spice/mautrim_core.spice
.include ../spice/mautrim.spice

.include supplies_dc.spice

* input tied to the reference through the source impedance
rinp vref inp 1k

* amplifier, trim at code 0, divider as load
xcore inp inn out x a nb iref vdd 0 mautrim_core
xtrim x a nb trim0 trim1 trim2 trim3 trim4 trim5 vdd 0 mautrim_trimdac
xdiv out tap vref 0 mautrim_divider
.include trim_code0.spice
cload out 0 2p

* wire loads between the blocks, as in the top level
xwires x a nb out inn vref trim0 trim1 trim2 trim3 trim4 trim5 0 mautrim_wires

* loop break: closed at DC through lbreak, driven at INN for AC
lbreak out inn 1g
cbreak inn drive 1
vdrive drive 0 dc 0 ac 1

.include loop_measure.spice
