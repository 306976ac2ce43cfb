* trim DAC code sweep

* feed the bias cell from VDD
vdd vdd 0 {vdd}
iiref vdd iref 10u
riref vdd iref 10meg
xbias iref nb vdd 0 mautrim_bias

* hold X and A at the mirror level
vx x 0 {vx}
va a 0 {vx}

* drive the trim pins through 1 kOhm
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
rt0 t0 trim0 1k
rt1 t1 trim1 1k
rt2 t2 trim2 1k
rt3 t3 trim3 1k
rt4 t4 trim4 1k
rt5 t5 trim5 1k

xdac x a nb trim0 trim1 trim2 trim3 trim4 trim5 vdd 0 mautrim_trimdac

.control
set num_threads=1

* read the supply
op
let supplyvec = v(vdd)
set supply = "$&supplyvec"
echo trimdac supply $supply

* step every code from -32 to +31
* The counter is a shell variable because each op opens a new plot and the vectors of the old
* plot drop out of scope. Every line names its plot, so a failed op can't repeat a stale result.
set code = -32
while $code < 32

  * set the pins to the code's two's complement
  let word = $code
  if $code < 0
    let word = $code + 64
  end
  let bit0 = $supply * (word - 2 * floor(word / 2))
  let bit1 = $supply * (floor(word / 2) - 2 * floor(word / 4))
  let bit2 = $supply * (floor(word / 4) - 2 * floor(word / 8))
  let bit3 = $supply * (floor(word / 8) - 2 * floor(word / 16))
  let bit4 = $supply * (floor(word / 16) - 2 * floor(word / 32))
  let bit5 = $supply * floor(word / 32)
  alter vt0 dc = $&bit0
  alter vt1 dc = $&bit1
  alter vt2 dc = $&bit2
  alter vt3 dc = $&bit3
  alter vt4 dc = $&bit4
  alter vt5 dc = $&bit5

  * report the currents drawn from X and A
  op
  let ix = -i(vx)
  let ia = -i(va)
  echo trimdac code $code plot $curplot ix $&ix ia $&ia

  let next = $code + 1
  set code = "$&next"
end
echo trimdac done
.endc
