* mautrim loop gain, unity-gain feedback broken at INN

.include ../spice/mautrim_core.spice
.include ../spice/mautrim_routed.spice

.include supplies_dc.spice

.include loop_amplifier.spice

* loop break: closed at DC through lbreak, driven at INN for AC
lbreak out inn 1g
cbreak inn drive 1
vdrive drive 0 dc 0 ac 1

.include loop_measure.spice
