* SUPPLIES AND HOLD-PHASE GATES
VDD VDD 0 {vdd}
VSS VSS 0 0
VP1 P1 0 0
VP1B P1B 0 {vdd}
VP2 P2 0 0
VP2B P2B 0 {vdd}
VP3 P3 0 0
VP3B P3B 0 {vdd}
VPG PG 0 0
VPGB PGB 0 {vdd}

* SWITCH NODES AT MID-SUPPLY, ONE DRIVEN AT A TIME
Vwin WIN 0 dc {vdd/2} ac 0
Vn1 N1 0 dc {vdd/2} ac 0
Vn2 N2 0 dc {vdd/2} ac 0
Vhold HOLD 0 dc {vdd/2} ac 0
* VG is driven, as VOUT drives it in washold, so SG2 adds to the N2 column only.
Vvg VG 0 dc {vdd/2} ac 0
Xsw VDD VSS WIN N1 N2 HOLD P1 P1B P2 P2B P3 P3B VG PG PGB sw3
Xtubs N1 N2 VSS sw3tubs

* The cap_cmim resistors keep their 55 mOhm here, because the small-signal current must
* pass through them. Round-off on the operating point does not reach the capacitances.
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
let n1 = -imag(i(vn1))/omega
let n2 = -imag(i(vn2))/omega
let hold = -imag(i(vhold))/omega
wrdata caps_sw3_win.raw win n1 n2 hold

alter vwin acmag=0
alter vn1 acmag=1
ac lin 1 100k 100k
let win = -imag(i(vwin))/omega
let n1 = -imag(i(vn1))/omega
let n2 = -imag(i(vn2))/omega
let hold = -imag(i(vhold))/omega
wrdata caps_sw3_n1.raw win n1 n2 hold

alter vn1 acmag=0
alter vn2 acmag=1
ac lin 1 100k 100k
let win = -imag(i(vwin))/omega
let n1 = -imag(i(vn1))/omega
let n2 = -imag(i(vn2))/omega
let hold = -imag(i(vhold))/omega
wrdata caps_sw3_n2.raw win n1 n2 hold

alter vn2 acmag=0
alter vhold acmag=1
ac lin 1 100k 100k
let win = -imag(i(vwin))/omega
let n1 = -imag(i(vn1))/omega
let n2 = -imag(i(vn2))/omega
let hold = -imag(i(vhold))/omega
wrdata caps_sw3_hold.raw win n1 n2 hold
.endc
.end
