* mautrim slew rate and 1 V output steps between 0.4 V and 1.4 V

.include ../spice/mautrim_core.spice
.include ../spice/mautrim_routed.spice

.include supplies_dc.spice

* sensor on the reference through 1 kOhm, stepped with 1 ns edges
* Two steps move OUT between 0.4 V and 1.4 V at the selected gain. The other two start from those
* levels and take INP slew_drive beyond the reference, so that the input pair stays overdriven while
* OUT crosses 0.6 V to 1.2 V on its way to the rail. OUT leaves the lower rail for 1.4 V, the far
* level, because the pair is then driven hard and OUT is back within 1 mV in 2 us. From the upper
* rail to 1.4 V it takes up to 3 us at a gain of 20, with only 10 mV across the pair.
.param out_low=0.4 out_high=1.4 slew_drive=0.3 edge=1n
.param t_up=1u t_slew_down=4u t_back=6u t_down=10u t_slew_up=13u t_end=15u
.param closed_gain={10 * (1 + gain)}
.param in_low={(out_low - vref) / closed_gain} in_high={(out_high - vref) / closed_gain}
vsig sigsrc vref pwl(0 {in_low} {t_up} {in_low} {t_up + edge} {in_high}
+ {t_slew_down} {in_high} {t_slew_down + edge} {-slew_drive} {t_back} {-slew_drive} {t_back + edge} {in_high}
+ {t_down} {in_high} {t_down + edge} {in_low} {t_slew_up} {in_low} {t_slew_up + edge} {slew_drive})
rsig sigsrc inp 1k

* trim at code 0
.include trim_code0.spice
.include gain_pin.spice

xdut vdd 0 inp vref out iref trim0 trim1 trim2 trim3 trim4 trim5 gain mautrim
cload out 0 2p

.save v(inp) v(xdut.inn) v(out)

* pass the event times to the control section
.csparam t_up={t_up} t_slew_down={t_slew_down} t_down={t_down} t_slew_up={t_slew_up} t_end={t_end}

.control
set num_threads=1
tran 0.2n $&t_end 0 2n

* slew rate from the mean slope between 0.6 V and 1.2 V of an overdriven step
* The slope is flat there, with the whole tail current in Cc. The mean over 20 % to 80 % of the
* 0.4 V to 1.4 V range leaves out the first 20 ns of the ramp, where the input edge couples into A
* and the largest dV/dt overshoots the slew rate by about 7 %.
meas tran slew_up_s trig v(out) val=0.6 rise=1 td=$&t_slew_up targ v(out) val=1.2 rise=1 td=$&t_slew_up
meas tran slew_down_s trig v(out) val=1.2 fall=1 td=$&t_slew_down targ v(out) val=0.6 fall=1 td=$&t_slew_down
let slew_up_vus = 0.6 / slew_up_s / 1e6
let slew_down_vus = 0.6 / slew_down_s / 1e6
print slew_up_vus
print slew_down_vus

* input pair's overdrive where each ramp leaves the window
let pair_input = v(inp) - v(xdut.inn)
meas tran pair_up_v find pair_input when v(out)=1.2 rise=1 td=$&t_slew_up
meas tran pair_down_v find pair_input when v(out)=0.6 fall=1 td=$&t_slew_down
let pair_up_mv = pair_up_v * 1e3
let pair_down_mv = -pair_down_v * 1e3
print pair_up_mv
print pair_down_mv

* fastest slope of the 1 V steps
* These steps put only 90 mV across the pair at a gain of 10 and 48 mV at 20, so the pair stays
* nearly linear and the slope is that of the loop's settling, below the slew rate.
let out_slope = deriv(v(out))
meas tran step_up_max max out_slope from=$&t_up to=$&t_slew_down
meas tran step_down_min min out_slope from=$&t_down to=$&t_slew_up
let step_up_vus = step_up_max / 1e6
let step_down_vus = -step_down_min / 1e6
print step_up_vus
print step_down_vus
.endc
