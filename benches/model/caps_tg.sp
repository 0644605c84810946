* SUPPLIES AND HOLD-PHASE GATES
VDD VDD 0 {vdd}
VSS VSS 0 0
VP3 P3 0 0
VP3B P3B 0 {vdd}

* GATE NODES AT MID-SUPPLY, ONE DRIVEN AT A TIME
Vwin WIN 0 dc {vdd/2} ac 0
Vhold HOLD 0 dc {vdd/2} ac 0
Xsw VDD VSS WIN HOLD P3 P3B tgref

* The cap_cmim resistor keeps its 55 mOhm here, because the small-signal current must
* pass through it. Round-off on the operating point does not reach the capacitances.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* gmin 1e-18 S as in the leakage tables
option gmin=1e-18
let omega = 2*pi*100k

alter vwin acmag=1
ac lin 1 100k 100k
let win = -imag(i(vwin))/omega
let hold = -imag(i(vhold))/omega
wrdata caps_tg_win.raw win hold

alter vwin acmag=0
alter vhold acmag=1
ac lin 1 100k 100k
let win = -imag(i(vwin))/omega
let hold = -imag(i(vhold))/omega
wrdata caps_tg_hold.raw win hold
.endc
.end
