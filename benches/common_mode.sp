* mautrim input common-mode range, loop gain and phase margin against VREF

.include ../spice/mautrim_core.spice
.include ../spice/mautrim_routed.spice

.include supplies_dc.spice

.include loop_amplifier.spice

* loop break: closed at DC through lbreak, driven at INN for AC
lbreak out inn 1g
cbreak inn drive 1
vdrive drive 0 dc 0 ac 1

* VREF sweep, with INP on the reference source through 1 kOhm and OUT resting at VREF
* The post script takes the range over which the loop bench's rows hold: DC gain, bandwidth and
* phase margin. The bandwidth is held as well because at the low end the tail device leaves
* saturation and starves the pair, which costs bandwidth long before it costs DC gain.
.param sweep_margin=0.1 sweep_step=0.02
.csparam vdd_level={vdd} sweep_margin={sweep_margin} sweep_step={sweep_step}

.control
set num_threads=1

* make the table, one row per level of VREF
let count = floor((vdd_level - 2 * sweep_margin) / sweep_step + 1e-6) + 1
let vref_v = sweep_margin + sweep_step * vector(count)
let dc_gain_db = 0 * vector(count)
let ugb_mhz = 0 * vector(count)
let pm_deg = 0 * vector(count)
let crossed = 0 * vector(count)

* solve the loop gain at each level
* The measures are sent to /dev/null so that only the range is printed. The phase margin is the
* smaller of the margins at the first and the last 0 dB crossing, as in the loop bench.
let index = 0
while index < count
  let level = vref_v[index]
  alter vrefsrc dc = $&level
  ac dec 40 1 1g
  let loopgain = -v(out) / v(inn)
  let gain_db = db(loopgain)
  let phase_deg = 180 / pi * cph(loopgain)
  let dc_gain_db[index] = gain_db[0]
  if gain_db[0] > 0
    meas ac ugb_hz when gain_db=0 fall=1 > /dev/null
    meas ac phase_first find phase_deg when gain_db=0 fall=1 > /dev/null
    meas ac phase_last find phase_deg when gain_db=0 fall=last > /dev/null
    let pm_first = 180 + phase_first
    let pm_last = 180 + phase_last
    let ugb_mhz[index] = ugb_hz / 1e6
    let pm_deg[index] = (pm_first + pm_last - abs(pm_first - pm_last)) / 2
    let crossed[index] = 1
  end
  destroy $curplot
  let index = index + 1
end

* write the table for the post script
setplot const
setscale vref_v
set wr_singlescale
set wr_vecnames
set numdgt=8
wrdata common_mode.txt dc_gain_db ugb_mhz pm_deg crossed
.endc
