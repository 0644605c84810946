wbuf settling into the closed switch
* A 2 V step through 10 kOhm on IN, up and down, with OUT on FB and on the
* drawn switch with every stage closed. HOLD must come within 0.5 mV of its
* final value, which carries the buffer's offset.
.option gmin=1e-15 reltol=1e-5 method=gear
.include cells/bias.spice
.include cells/sw3tubs.spice
.include build/pex/sw3.spice
.param vlo={vdd/2-1} vhi={vdd/2+1}

* SUPPLIES, BIAS AND CLOSED PHASES
VDD vdd 0 {vdd}
VSS vss 0 0
Xbias vdd vss nb pb nc pc bias
VP1 p1 0 {vdd}
VP1B p1b 0 0
VP2 p2 0 {vdd}
VP2B p2b 0 0
VP3 p3 0 {vdd}
VP3B p3b 0 0
VPG pg 0 0                ; guards open
VPGB pgb 0 {vdd}

* BUFFER AND SWITCH
Vsrc src 0 PWL(0 {vlo} 20u {vlo} 20.002u {vhi} 80u {vhi} 80.002u {vlo} 140u {vlo})
Rsrc src in 10k
Xwbuf vdd vss nb pb nc pc in win win wbuf
Xsw vdd vss win n1 n2 hold p1 p1b p2 p2b p3 p3b hold pg pgb sw3
Xtubs n1 n2 vss sw3tubs

.control
set num_threads=1
save v(hold) v(win)
tran 5n 140u 0 20n

* Finals are read just before each step ends.
meas tran fr find v(hold) at=79.5u
meas tran ff find v(hold) at=139.5u
let er = abs(v(hold) - fr)
let ef = abs(v(hold) - ff)
meas tran tsr when er=0.5m cross=last from=20.1u to=79.5u
meas tran tsf when ef=0.5m cross=last from=80.1u to=139.5u
let rise_us = (tsr - 20.002u) * 1e6
let fall_us = (tsf - 80.002u) * 1e6
let settle_us = max(rise_us, fall_us)

* Slew of WIN between 20 % and 80 % of each step
let dv = fr - ff
meas tran r20 when v(win)=ff+0.2*dv rise=1 from=20u to=79.5u
meas tran r80 when v(win)=ff+0.8*dv rise=1 from=20u to=79.5u
meas tran f80 when v(win)=ff+0.8*dv fall=1 from=80u to=139.5u
meas tran f20 when v(win)=ff+0.2*dv fall=1 from=80u to=139.5u
let slew_rise = 0.6 * dv / (r80 - r20) / 1e6
let slew_fall = 0.6 * dv / (f20 - f80) / 1e6
echo "rise_us = $&rise_us"
echo "fall_us = $&fall_us"
echo "settle_us = $&settle_us"
echo "slew_rise_v_us = $&slew_rise"
echo "slew_fall_v_us = $&slew_fall"
.endc
.end
