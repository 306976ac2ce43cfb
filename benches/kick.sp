* mautrim kick of the ADC's sampling capacitor, OUT at 1.4 V and at 0.4 V

.include ../spice/mautrim_core.spice
.include ../spice/mautrim_routed.spice

.include supplies_ramp.spice

* event times
* The first join waits 40 us after the supply ramp, because OUT still creeps by tens of uV 20 us
* after it. Each tracking phase lasts 10 us, so that its last 2 us are settled at every corner.
* OUT moves to its second level with the capacitor off, and has 10 us to settle there.
.param t_join_high=50u t_open=60u t_inp_low=60.1u t_join_low=70u
.param edge=5n gap=10n

* sensor on the reference through 1 kOhm, scaled by the gain so that OUT rests at 1.4 V and then
* at 0.4 V at either gain
.param out_high=1.4 out_low=0.4
.param input_high={(out_high - vref) / (10 * (1 + gain))}
.param input_low={(out_low - vref) / (10 * (1 + gain))}
vsig sigsrc vref pwl(0 {input_high} {t_inp_low} {input_high} {t_inp_low + edge} {input_low})
rsig sigsrc inp 1k

* trim at code 0
.include trim_code0.spice
.include gain_pin.spice

xdut vdd 0 inp vref out iref trim0 trim1 trim2 trim3 trim4 trim5 gain mautrim

* route to the ADC and the junctions of its switches, left on OUT while the capacitor is off
* The 2 pF of the other benches is the sampling capacitor here, so OUT carries no fixed 2 pF.
cadc out 0 100f

* ADC sampling network: 2 pF reset to VREF while off, then joined to OUT through 200 Ohm
* Each switch is a conductance that follows its control (0 off, 1 on) over a 5 ns edge, with
* 1 TOhm left when off. Reset opens gap before the join starts, and closes gap after it ends.
.param r_switch=200 g_off=1e-12
vreset reset 0 pwl(0 1 {t_join_high - edge * 1.5 - gap} 1 {t_join_high - edge / 2 - gap} 0
+ {t_open + edge / 2 + gap} 0 {t_open + edge * 1.5 + gap} 1
+ {t_join_low - edge * 1.5 - gap} 1 {t_join_low - edge / 2 - gap} 0)
vjoin join 0 pwl(0 0 {t_join_high - edge / 2} 0 {t_join_high + edge / 2} 1
+ {t_open - edge / 2} 1 {t_open + edge / 2} 0 {t_join_low - edge / 2} 0 {t_join_low + edge / 2} 1)
breset sample vref i = (g_off + v(reset) / r_switch) * (v(sample) - v(vref))
bjoin out sample i = (g_off + v(join) / r_switch) * (v(out) - v(sample))
csample sample 0 2p

* The step is held to 20 ns so that the entry into the 0.22 mV band is timed to about 1 ns. At tt,
* reltol at 1e-6 leaves the settling times unchanged to 0.1 ns, and a 5 ns step with it moves them
* by under 1 ns.
.options reltol=1e-5 vntol=1e-8
.save v(join) v(vref) v(out) v(sample)

.control
set num_threads=1
tran 5n 80u 40u 20n
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata kick_wave.txt v(join) v(vref) v(out) v(sample)
.endc
