* linear gain-of-10 stage for the THD measurement test

vin inp 0 dc 0.9 sin(0.9 0.05 10k)
r1 inp filtered 1k
c1 filtered 0 1n
bout out 0 v = 0.9 + 10 * (v(filtered) - 0.9)
rload out 0 100k

.control
set num_threads=1
option reltol=1e-6
tran 25n 0.5m 0 25n
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata thd_wave.txt v(inp) v(out)
.endc
.end
