* mautrim gain switching, GAIN toggled both ways at a fixed input

.include ../spice/mautrim_core.spice
.include ../spice/mautrim_routed.spice

.include supplies_ramp.spice

* event times
* OUT comes within 10 uV of its final value in about 4 us after every event at the slow corners,
* so 10 us phases leave their last 2 us settled. The first phase is 40 us because OUT still
* creeps by tens of uV 20 us after the end of the supply ramp.
.param t_inp_up=40u t_gain_up=50u t_inp_down=60u t_inp_back=70u t_gain_down=80u
.param edge=5n step=20m

* sensor on the reference through 1 kOhm, stepped between VREF - 20 mV and VREF + 20 mV
vsig sigsrc vref pwl(0 {-step} {t_inp_up} {-step} {t_inp_up + edge} {step}
+ {t_inp_down} {step} {t_inp_down + edge} {-step} {t_inp_back} {-step} {t_inp_back + edge} {step})
rsig sigsrc inp 1k

* trim at code 0
.include trim_code0.spice

* gain pin through 1 kOhm, a 0 to 1 pattern scaled by VDD
* The pattern is a voltage source so that its corners are breakpoints of the time step. The B
* source scales it by the ramping supply so that the pin never rises above VDD.
vgainshape gainshape 0 pwl(0 0 {t_gain_up} 0 {t_gain_up + edge} 1 {t_gain_down} 1 {t_gain_down + edge} 0)
bgain gainsrc 0 v = v(vdd) * v(gainshape)
rgain gainsrc gain 1k

xdut vdd 0 inp vref out iref trim0 trim1 trim2 trim3 trim4 trim5 gain mautrim
cload out 0 2p

* The step is held to 20 ns so that the entry into the 1 mV band is timed to a few ns. A 5 ns
* step moves the settling times by under 1 ns.
.options reltol=1e-5 vntol=1e-8
.save v(gain) v(inp) v(vref) v(out)

.control
set num_threads=1
tran 5n 90u 0 20n
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata switch_wave.txt v(gain) v(inp) v(vref) v(out)
.endc
