* mautrim divider ratio from OUT to INN at a gain of 10

.include ../spice/mautrim_divider.spice

* supply, and the reference through 10 Ohm
vdd vdd 0 {vdd}
vrefsrc vrefsrc 0 {vref}
rvref vrefsrc vref 10

* GAIN low through 1 kOhm
vgain gainsrc 0 0
rgain gainsrc gain 1k

* OUT through 1 kOhm, stepped about the reference
vout outsrc vrefsrc dc 0
rout outsrc out 1k

* INN left open, as the core's input gate draws nothing at DC
xdut out inn vref gain vdd 0 mautrim_divider

.control
set num_threads=1
save out inn

* take OUT to VREF - 0.5 V and VREF + 0.5 V
* The ratio is read from the two differences, so the offset of VREF drops out.
dc vout -0.5 0.5 1.0
let out_step = v(out)[1] - v(out)[0]
let inn_step = v(inn)[1] - v(inn)[0]

* refuse a step that OUT did not take
if out_step < 0.5
  echo "error: OUT moved by $&out_step V of the 1 V step"
  quit 1
end

let ratio = inn_step / out_step
print ratio
.endc

.end
