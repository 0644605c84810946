washold switch driver

* SUPPLY, CLOCK AND GUARD
Vdd VDD 0 {vdd}
* The run starts in track, so the operating point sees the switch nodes tied to WIN.
* A second hold from 31 us to 34 us starts with GUARD low. GUARD falls in track at
* 30 us, then rises and falls again in that hold.
Vsample SRC 0 pwl(0 {vdd} 200n {vdd} 202n 0 1.5u 0 1.502u {vdd}
+ 31u {vdd} 31.002u 0 34u 0 34.002u {vdd})
Rsample SRC SAMPLE 1k
Vguard GSRC 0 pwl(0 {vdd} 30u {vdd} 30.002u 0 32u 0 32.002u {vdd} 33u {vdd} 33.002u 0)
Rguard GSRC GUARD 1k

* BIAS
* The bias runs from a supply of its own, so that drv_ua is the driver's current alone.
Vbias VBIAS 0 {vdd}
Xbias VBIAS 0 NB PB NC PC bias

Xdrv VDD 0 NB PB SAMPLE GUARD P1 P1B P2 P2B P3 P3B PG PGB drv

* SWITCH LOAD
Vwin WSRC 0 {vdd/2}
Rwin WSRC WIN 10k
Xsw VDD 0 WIN N1 N2 HOLD P1 P1B P2 P2B P3 P3B HOLD PG PGB sw3

* TRACK LEVELS
* Newton starts from the track levels of the driver. With the guards on its load, gmin
* stepping at 1e-18 S lost the operating point at tt and ff_hot on the extracted switch.
.nodeset v(p3)={vdd} v(p2)={vdd} v(p1)={vdd} v(p3b)=0 v(p2b)=0 v(p1b)=0 v(pg)=0 v(pgb)={vdd}
.nodeset v(xdrv.sb)=0 v(xdrv.s0)={vdd} v(xdrv.gb)=0 v(xdrv.gd)={vdd}
.nodeset v(xdrv.d3)={vdd} v(xdrv.d2)={vdd} v(xdrv.d1)={vdd} v(xdrv.d0)={vdd}
.nodeset v(xdrv.xsel.h)={vdd} v(xdrv.xsel.hb)=0 v(xdrv.g)=0

.control
set num_threads=1
* gmin is 1e-18 S because drv_ua is a leakage figure.
option method=gear gmin=1e-18 reltol=1e-4
save v(vdd) v(p1) v(p1b) v(p2) v(p2b) v(p3) v(p3b) v(pg) v(pgb) i(vdd)
* At ff_hot a 1 ns largest step moved the crossings by under 5 ps against 0.2 ns.
tran 0.05n 35u 0 1n

* NORMALISED PHASES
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

* OPENING EDGES
meas tran e3 trig s3 val=0.9 fall=1 targ s3 val=0.1 fall=1
meas tran e3b trig s3b val=0.1 rise=1 targ s3b val=0.9 rise=1
meas tran e2 trig s2 val=0.9 fall=1 targ s2 val=0.1 fall=1
meas tran e2b trig s2b val=0.1 rise=1 targ s2b val=0.9 rise=1
meas tran e1 trig s1 val=0.9 fall=1 targ s1 val=0.1 fall=1
meas tran e1b trig s1b val=0.1 rise=1 targ s1b val=0.9 rise=1

* CLOSING EDGE OF STAGE 1
meas tran c1 trig s1 val=0.1 rise=1 targ s1 val=0.9 rise=1
meas tran c1b trig s1b val=0.9 fall=1 targ s1b val=0.1 fall=1

* GUARD CROSSINGS
* PG closes once in the first hold and opens on the track edge. With GUARD low it
* must stay low; it then follows GUARD up and down in the second hold.
meas tran tpg_close when sg=0.5 rise=1
meas tran tp3_close when s3=0.5 rise=1
meas tran passive_max max sg from=31u to=32u
meas tran tpg_follow_on when sg=0.5 rise=2
meas tran tpg_follow_off when sg=0.5 fall=2

* STATIC CURRENT
meas tran ilow avg i(vdd) from=1u to=1.45u
meas tran ihigh avg i(vdd) from=29u to=30u

* FIGURES
let td = min(tp2 - tp3, tp1 - tp2) * 1e9
let skew = max(max(max(abs(tp3 - tp3b), abs(tp2 - tp2b)), abs(tp1 - tp1b)), abs(tpg - tpgb)) * 1e9
* A guard that closes in a hold with GUARD low has no safe gap, so the figure falls to 0.
let guard_gap = min(tp3_close - tpg, tpg_close - tp1) * 1e9
if passive_max > 0.1
  let guard_gap = 0
end
let guard_follow = max(tpg_follow_on - 32.002u, tpg_follow_off - 33.002u) * 1e9
let open_edge = max(max(max(e3, e3b), max(e2, e2b)), max(e1, e1b)) * 1e9
let open_edge_min = min(min(min(e3, e3b), min(e2, e2b)), min(e1, e1b)) * 1e9
let close1 = c1 * 1e6
let idrv = max(abs(ihigh), abs(ilow)) * 1e6
echo "td_ns = $&td"
echo "skew_ns = $&skew"
echo "guard_gap_ns = $&guard_gap"
echo "guard_passive_max = $&passive_max"
echo "guard_follow_ns = $&guard_follow"
echo "open_edge_ns = $&open_edge"
echo "open_edge_min_ns = $&open_edge_min"
echo "close1_us = $&close1"
echo "drv_ua = $&idrv"
.endc
.end
