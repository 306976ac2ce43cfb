* gain pin through 1 kOhm: low for a gain of 10, high for 20
* The level follows VDD so that the pin never rises above the supply during a ramp.
.param gain=0
bgain gainsrc 0 v = {gain} * v(vdd)
rgain gainsrc gain 1k
