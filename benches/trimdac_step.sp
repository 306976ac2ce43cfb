* mautrim trim DAC step between codes 0 and 1

.include ../spice/mautrim_bias.spice

* supply, and NB from the 10 uA reference into the bias diode as in the macro
vdd vdd 0 {vdd}
iref vdd iref 10u
xbias iref nb vdd 0 mautrim_bias

* X and A held at the mirror's level
* The first stage's diode-connected mirror holds X and A about 0.52 V below VDD, so two sources at
* that level stand in for it.
vx x 0 {vdd-0.52}
va a 0 {vdd-0.52}

* trim pins through 1 kOhm, TRIM0 stepped from low to high
vtrimlow trimlow 0 0
vtrim0 trim0src 0 0
rtrim0 trim0src trim0 1k
rtrim1 trimlow trim1 1k
rtrim2 trimlow trim2 1k
rtrim3 trimlow trim3 1k
rtrim4 trimlow trim4 1k
rtrim5 trimlow trim5 1k

xdac x a nb trim0 trim1 trim2 trim3 trim4 trim5 vdd 0 mautrim_trimdac

* codes 0 and 1
.dc vtrim0 0 {vdd} {vdd}

.control
set num_threads=1
save i(vx) i(va)
run
* I(X) - I(A) into the DAC at each code
let difference = i(va) - i(vx)
if length(difference) = 2
  let step_na = (difference[1] - difference[0]) * 1e9
  print step_na
end
.endc

.end
