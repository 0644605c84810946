washold supply current over a track and hold cycle

* SUPPLY AND SOURCES
VDD vdd 0 {vdd}
Vsrc src 0 {vdd/2}
Rsrc src vin 10k
Vsample samp 0 PULSE({vdd} 0 55u 2n 2n 50u 100u)
Rsample samp sample 1k
Vguard guardin 0 0                       ; passive hold
Rguard guardin guard 1k

* DEVICE UNDER TEST
.include cells/washold.spice
Xdut vdd 0 vin sample guard vout washold
Cload vout 0 5p

.control
set num_threads=1
option method=gear reltol=1e-4
save i(vdd)
* Without a largest step, ngspice holds every step to the print step.
tran 20n 205u 0 200n

* Average over the last whole cycle, after start-up.
meas tran iavg avg i(vdd) from=105u to=205u
let idd_ua = -iavg*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
