drv alone into lumped switch gates
* One hold edge and the track edge after it. Each phase drives 5 fF in place of
* sw3, whose gates on any one phase take at most 1.2 um2 of thick oxide.
.option gmin=1e-15 reltol=1e-4 method=gear
.include cells/bias.spice

* SUPPLY, BIAS AND CLOCK
Vdd VDD 0 {vdd}
Vbias VBIAS 0 {vdd}
Xbias VBIAS 0 NB PB NC PC bias
Vsample SRC 0 pwl(0 {vdd} 200n {vdd} 202n 0 1.5u 0 1.502u {vdd})
Rsample SRC SAMPLE 1k
Vguard GUARD 0 {vdd}

Xdrv VDD 0 NB PB SAMPLE GUARD P1 P1B P2 P2B P3 P3B PG PGB drv

* SWITCH GATES
CP1 P1 0 5f
CP1B P1B 0 5f
CP2 P2 0 5f
CP2B P2B 0 5f
CP3 P3 0 5f
CP3B P3B 0 5f
CPG PG 0 5f
CPGB PGB 0 5f

.control
set num_threads=1
save v(vdd) v(p1) v(p1b) v(p2) v(p2b) v(p3) v(p3b) v(pg) v(pgb)
tran 0.05n 1.6u 0 1n

let s3 = v(p3) / v(vdd)
let s3b = v(p3b) / v(vdd)
let s2 = v(p2) / v(vdd)
let s2b = v(p2b) / v(vdd)
let s1 = v(p1) / v(vdd)
let s1b = v(p1b) / v(vdd)
let sg = v(pg) / v(vdd)
let sgb = v(pgb) / v(vdd)

* OPENING CROSSINGS
meas tran tp3 when s3=0.5 fall=1
meas tran tp3b when s3b=0.5 rise=1
meas tran tp2 when s2=0.5 fall=1
meas tran tp2b when s2b=0.5 rise=1
meas tran tp1 when s1=0.5 fall=1
meas tran tp1b when s1b=0.5 rise=1
meas tran tpg when sg=0.5 fall=1
meas tran tpgb when sgb=0.5 rise=1

let td = min(tp2 - tp3, tp1 - tp2) * 1e9
let skew = max(max(max(abs(tp3 - tp3b), abs(tp2 - tp2b)), abs(tp1 - tp1b)), abs(tpg - tpgb)) * 1e9
echo "td_ns = $&td"
echo "skew_ns = $&skew"
.endc
.end
