sw3 settling through the closed chain
* A 2 V step on WIN, up and down, with every stage closed. HOLD must come
* within 0.5 mV of WIN; the source is ideal, so the figure is the switch's own.
.option gmin=1e-15 reltol=1e-5 method=gear
.include cells/sw3tubs.spice

* SUPPLIES AND CLOSED PHASES
VDD vdd 0 {vdd}
VSS vss 0 0
VP1 p1 0 {vdd}
VP1B p1b 0 0
VP2 p2 0 {vdd}
VP2B p2b 0 0
VP3 p3 0 {vdd}
VP3B p3b 0 0
VPG pg 0 0                ; guards open
VPGB pgb 0 {vdd}

* SWITCH
VWIN win 0 PWL(0 0.65 1u 0.65 1.001u 2.65 51u 2.65 51.001u 0.65 101u 0.65)
Xsw vdd vss win n1 n2 hold p1 p1b p2 p2b p3 p3b hold pg pgb sw3
Xtubs n1 n2 vss sw3tubs
Berr err 0 V='abs(v(hold) - v(win))'

.control
set num_threads=1
save v(err) v(hold) v(win)
tran 5n 101u 0 20n
meas tran rise when v(err)=0.5m cross=last from=1.1u to=50.9u
meas tran fall when v(err)=0.5m cross=last from=51.1u to=100.9u
let rise_us = (rise - 1.001u) * 1e6
let fall_us = (fall - 51.001u) * 1e6
let settle_us = max(rise_us, fall_us)
echo "rise_us = $&rise_us"
echo "fall_us = $&fall_us"
echo "settle_us = $&settle_us"
.endc
.end
