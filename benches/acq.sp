washold acquisition: 2 V steps from 10 kOhm at the start of tracking

.param vlo={vdd/2-1} vhi={vdd/2+1}
.param t1=60u t2=260u twin=180u

* SUPPLY AND SOURCES
VDD vdd 0 {vdd}
Vsrc src 0 PWL(0 {vlo} {t1} {vlo} {t1+2n} {vhi} {t2} {vhi} {t2+2n} {vlo})
Rsrc src vin 10k
Vsample samp 0 PWL(0 {vdd} 40u {vdd} {40u+2n} 0
+ {t1} 0 {t1+2n} {vdd} {t1+twin} {vdd} {t1+twin+2n} 0
+ {t2} 0 {t2+2n} {vdd})
Rsample samp sample 1k
Vguard guardin 0 0                       ; passive hold
Rguard guardin guard 1k

* DEVICE UNDER TEST
.include cells/washold.spice
Xdut vdd 0 vin sample guard vout washold
Cload vout 0 5p

* At fs the operating point fails gmin and source stepping unless Newton starts near the
* input's level on the hold side and the driver's track levels.
.nodeset v(xdut.n1)={vlo} v(xdut.n2)={vlo} v(xdut.hold)={vlo} v(vout)={vlo}
.nodeset v(xdut.p1)={vdd} v(xdut.p1b)=0 v(xdut.p2)={vdd} v(xdut.p2b)=0 v(xdut.p3)={vdd} v(xdut.p3b)=0
.nodeset v(xdut.pg)=0 v(xdut.pgb)={vdd}

.control
set num_threads=1
option method=gear reltol=1e-4 chgtol=1e-16
save v(vout)
* Without a largest step, ngspice holds every step to the print step.
tran 20n 440u 0 200n

* Finals are read just before each track window closes and include the buffers' offset.
meas tran fr find v(vout) at=239u
meas tran ff find v(vout) at=439u
let er = abs(v(vout)-fr)
let ef = abs(v(vout)-ff)
meas tran tsr when er=0.5m cross=last from=60u to=239u
meas tran tsf when ef=0.5m cross=last from=260u to=439u
let dr = v(vout)-fr+0.2
let df = v(vout)-ff-0.2
meas tran tlr when dr=0 cross=1 from=60u to=239u
meas tran tlf when df=0 cross=1 from=260u to=439u

let rise_us = (tsr-60u)*1e6
let fall_us = (tsf-260u)*1e6
let settle_us = rise_us
if fall_us > settle_us
  let settle_us = fall_us
end
let slew_rise_us = (tlr-60u)*1e6
let slew_fall_us = (tlf-260u)*1e6
let lin_rise_us = rise_us-slew_rise_us
let lin_fall_us = fall_us-slew_fall_us
echo "settle_us = $&settle_us"
echo "rise_us = $&rise_us"
echo "fall_us = $&fall_us"
echo "slew_rise_us = $&slew_rise_us"
echo "slew_fall_us = $&slew_fall_us"
echo "lin_rise_us = $&lin_rise_us"
echo "lin_fall_us = $&lin_fall_us"
.endc
.end
