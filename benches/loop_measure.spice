* loop gain, phase and gain margin from the AC drive at INN
* The phase margin is the smaller of the margins at the first and the last 0 dB crossing, so a
* loop gain that comes back above 0 dB past the crossover is judged where it is worst.
.control
set num_threads=1
ac dec 40 1 1g
let loopgain = -v(out)/v(inn)
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)
meas ac dc_gain_db find gain_db at=1
meas ac ugb_hz when gain_db=0 fall=1
meas ac phase_at_ugb find phase_deg when gain_db=0 fall=1
meas ac ugb_last_hz when gain_db=0 fall=last
meas ac phase_at_last find phase_deg when gain_db=0 fall=last
meas ac gain_at_180 find gain_db when phase_deg=-180 fall=1
let ugb_mhz = ugb_hz/1e6
let pm_first = 180 + phase_at_ugb
let pm_last = 180 + phase_at_last
let pm_deg = (pm_first + pm_last - abs(pm_first - pm_last))/2
let gm_db = -gain_at_180
print ugb_mhz
print pm_deg
print gm_db

* write the loop gain for the datasheet's plot
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt gain_db phase_deg
.endc
