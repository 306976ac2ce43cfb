* mautrim core loop gain, unity-gain feedback broken at INN

.include ../spice/mautrim_core.spice
.include ../spice/mautrim_divider.spice

.include supplies_dc.spice

* input tied to the reference through the source impedance
rinp vref inp 1k

* core alone, loaded by the divider and the ADC's sampling capacitor
xcore inp inn out x a nb iref vdd 0 mautrim_core
xdiv out tap vref gain vdd 0 mautrim_divider
.include gain_pin.spice
cload out 0 2p

* loop break: closed at DC through lbreak, driven at INN for AC
lbreak out inn 1g
cbreak inn drive 1
vdrive drive 0 dc 0 ac 1

.include loop_measure.spice
