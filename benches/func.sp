washold function: write a pattern, move the input during hold, read it back

.param vlo=0.2 vhi={vdd-0.2} vmid={vdd/2}
.param ttrack=80u thold=40u tcyc={ttrack+thold} tstart=5u
.param tafter={tstart+4*tcyc} tshort=2u tmin=30u
.param guard=0                          ; 1 holds with the guards closed

* SUPPLY AND SOURCES
VDD vdd 0 {vdd}
Vsrc src 0 PWL(
+ 0 {vlo}
+ {tstart+ttrack+2u} {vlo} {tstart+ttrack+3u} {vhi}
+ {tstart+tcyc+ttrack+2u} {vhi} {tstart+tcyc+ttrack+3u} {vlo}
+ {tstart+2*tcyc+ttrack+2u} {vlo} {tstart+2*tcyc+ttrack+3u} {vmid}
+ {tstart+3*tcyc+ttrack+2u} {vmid} {tstart+3*tcyc+ttrack+3u} {vhi}
+ {tafter+42u} {vhi} {tafter+43u} {vlo} )
Vwritten written 0 PWL(
+ 0 {vlo} {tstart+tcyc} {vlo} {tstart+tcyc+1n} {vhi}
+ {tstart+2*tcyc} {vhi} {tstart+2*tcyc+1n} {vlo}
+ {tstart+3*tcyc} {vlo} {tstart+3*tcyc+1n} {vmid} )
Rsrc src vin 10k
* Tracking from the start, so the operating point has no floating node.
* After the pattern, a 40 us track writes VDD-0.2 V and the input falls to 0.2 V. A pulse
* of tshort then closes stages 3 and 2 while stage 1 is still early on its slow closing
* ramp, and a pulse of tmin must write the full-range step within the function limit.
Vsample samp 0 PWL(0 {vdd}
+ {tstart+ttrack} {vdd} {tstart+ttrack+2n} 0 {tstart+tcyc} 0 {tstart+tcyc+2n} {vdd}
+ {tstart+tcyc+ttrack} {vdd} {tstart+tcyc+ttrack+2n} 0 {tstart+2*tcyc} 0 {tstart+2*tcyc+2n} {vdd}
+ {tstart+2*tcyc+ttrack} {vdd} {tstart+2*tcyc+ttrack+2n} 0 {tstart+3*tcyc} 0 {tstart+3*tcyc+2n} {vdd}
+ {tstart+3*tcyc+ttrack} {vdd} {tstart+3*tcyc+ttrack+2n} 0 {tafter} 0 {tafter+2n} {vdd}
+ {tafter+40u} {vdd} {tafter+40u+2n} 0
+ {tafter+50u} 0 {tafter+50u+2n} {vdd} {tafter+50u+tshort} {vdd} {tafter+50u+tshort+2n} 0
+ {tafter+65u} 0 {tafter+65u+2n} {vdd} {tafter+65u+tmin} {vdd} {tafter+65u+tmin+2n} 0 )
Rsample samp sample 1k
Vguard guardin 0 {guard*vdd}
Rguard guardin guard 1k

* DEVICE UNDER TEST
.include cells/washold.spice
Xdut vdd 0 vin sample guard vout washold
Cload vout 0 5p

* At fs with GUARD low the operating point fails gmin and source stepping, first on the N1
* tub diode and, since stage 1's ramp comes from the bias, in the driver with the bias at
* zero. Guesses at the input's level on the hold side and at the driver's track levels let
* it converge.
.nodeset v(xdut.n1)=0.2 v(xdut.n2)=0.2 v(xdut.hold)=0.2 v(vout)=0.2
.nodeset v(xdut.p1)={vdd} v(xdut.p1b)=0 v(xdut.p2)={vdd} v(xdut.p2b)=0 v(xdut.p3)={vdd} v(xdut.p3b)=0
.nodeset v(xdut.pg)=0 v(xdut.pgb)={vdd}

.control
set num_threads=1
* A tight charge tolerance keeps the step control on the tub diodes, which turn on
* when a fast stage 1 edge kicks N1 below ground; at the default the run stopped there.
option method=gear reltol=1e-4 chgtol=1e-16
save v(vin) v(vout) v(written) v(xdut.n1) v(xdut.n2) v(xdut.hold)
* Without a largest step, ngspice holds every step to the print step.
tran 20n 592u 0 50n

* READ BACK AT THE END OF EACH HOLD
meas tran r1 find v(vout) at=123u
meas tran r2 find v(vout) at=243u
meas tran r3 find v(vout) at=363u
meas tran r4 find v(vout) at=483u
meas tran w1 find v(written) at=123u
meas tran w2 find v(written) at=243u
meas tran w3 find v(written) at=363u
meas tran w4 find v(written) at=483u
let err = abs(r1-w1)
if abs(r2-w2) > err
  let err = abs(r2-w2)
end
if abs(r3-w3) > err
  let err = abs(r3-w3)
end
if abs(r4-w4) > err
  let err = abs(r4-w4)
end
let err_mv = 1000*err

* INNER NODES WHILE TRACKING
let diff = abs(v(xdut.n1)-v(xdut.n2))
let diff3 = abs(v(xdut.n2)-v(xdut.hold))
meas tran a1 max diff from=5u to=85u
meas tran a2 max diff from=125u to=205u
meas tran a3 max diff from=245u to=325u
meas tran a4 max diff from=365u to=445u
meas tran b1 max diff3 from=5u to=85u
meas tran b2 max diff3 from=125u to=205u
meas tran b3 max diff3 from=245u to=325u
meas tran b4 max diff3 from=365u to=445u
meas tran a5 max diff from=485u to=525u
meas tran a6 max diff from=550u to=580u
meas tran b5 max diff3 from=485u to=525u
meas tran b6 max diff3 from=550u to=580u
let drop = a1
if a2 > drop
  let drop = a2
end
if a3 > drop
  let drop = a3
end
if a4 > drop
  let drop = a4
end
if b1 > drop
  let drop = b1
end
if b2 > drop
  let drop = b2
end
if b3 > drop
  let drop = b3
end
if b4 > drop
  let drop = b4
end
if a5 > drop
  let drop = a5
end
if a6 > drop
  let drop = a6
end
if b5 > drop
  let drop = b5
end
if b6 > drop
  let drop = b6
end
let inner_drop_mv = 1000*drop

* VOUT AGAINST N2 WHILE TRACKING
* VOUT has diffusions in the N2 tub, in either mode. While tracking, N2 leads HOLD and
* VOUT lags it, the other way on a falling step.
let gapout = abs(v(xdut.n2)-v(vout))
meas tran c1 max gapout from=5u to=85u
meas tran c2 max gapout from=125u to=205u
meas tran c3 max gapout from=245u to=325u
meas tran c4 max gapout from=365u to=445u
meas tran c5 max gapout from=485u to=525u
meas tran c6 max gapout from=550u to=580u
let vdrop = c1
if c2 > vdrop
  let vdrop = c2
end
if c3 > vdrop
  let vdrop = c3
end
if c4 > vdrop
  let vdrop = c4
end
if c5 > vdrop
  let vdrop = c5
end
if c6 > vdrop
  let vdrop = c6
end
let vout_drop_mv = 1000*vdrop

* TRACK TIME FOR A FULL-RANGE STEP
* Cycles 2 and 3 step from one end of the range to the other. The time from the track
* edge after which VOUT stays within the function limit is the shortest useful pulse.
let werr = abs(v(vout)-v(written))
meas tran s2 when werr=5m cross=last from=125u to=205u
meas tran s3 when werr=5m cross=last from=245u to=325u
let track_min_us = 1e6*(s2-125u)
if 1e6*(s3-245u) > track_min_us
  let track_min_us = 1e6*(s3-245u)
end

* SHORT PULSES
* The read times follow tafter = 485u, tshort = 2u and tmin = 30u in the netlist.
meas tran q0 find v(vout) at=534u
meas tran q1 find v(vout) at=549u
meas tran q2 find v(vout) at=590u
meas tran qin find v(vin) at=590u
let short_moved_mv = 1000*(q1-q0)
let short_step_v = qin-q0
let track_min_err_mv = 1000*abs(q2-qin)

echo "err_mv = $&err_mv"
echo "inner_drop_mv = $&inner_drop_mv"
echo "vout_drop_mv = $&vout_drop_mv"
echo "read1_v = $&r1"
echo "read2_v = $&r2"
echo "read3_v = $&r3"
echo "read4_v = $&r4"
echo "track_min_us = $&track_min_us"
echo "short_step_v = $&short_step_v"
echo "short_moved_mv = $&short_moved_mv"
echo "track_min_err_mv = $&track_min_err_mv"
.endc
.end
