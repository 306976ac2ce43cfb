* mautrim distortion and closed-loop gain, 1.0 Vpp output at 10 kHz

.include ../spice/mautrim_core.spice
.include ../spice/mautrim_routed.spice

.include supplies_ramp.spice

* sensor at 10 kHz on the reference through 1 kOhm: 0.1 Vpp at a gain of 10 and 0.05 Vpp at 20,
* so that OUT swings output_vpp at either gain
.param output_vpp=1.0
.param signal_amplitude={output_vpp / 2 / (10 * (1 + gain))}
vsig sigsrc vref sin(0 {signal_amplitude} 10k)
rsig sigsrc inp 1k

* trim at code 0
.include trim_code0.spice
.include gain_pin.spice

xdut vdd 0 inp vref out iref trim0 trim1 trim2 trim3 trim4 trim5 gain mautrim
cload out 0 2p

* Tolerances sit 20 dB under the harmonics of a -85 dB part (about 30 uV), and the step is held
* to a 2000th of a period, the plan's floor rule: the linear copy of the floor test reads below
* -110 dB with it, the measurement tests resample grids this coarse below -130 dB, and at tt the
* transistors read -87.664 dB with steps of 25 ns and 50 ns alike.
.options reltol=1e-6 vntol=1e-9 abstol=1e-14
.save v(inp) v(out)

.control
set num_threads=1
tran 50n 500u 90u 50n
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata thd_wave.txt v(inp) v(out)
.endc
