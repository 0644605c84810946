washold pedestal across the stored range

.param ttrack=50u thold=20u tcyc={ttrack+thold} tstart=5u

* SUPPLY AND SOURCES
VDD vdd 0 {vdd}
Vsrc src 0 PWL(0 0.2 {tstart+tcyc} 0.2 {tstart+tcyc+1u} {0.2+0.25*(vdd-0.4)}
+ {tstart+2*tcyc} {0.2+0.25*(vdd-0.4)} {tstart+2*tcyc+1u} {vdd/2}
+ {tstart+3*tcyc} {vdd/2} {tstart+3*tcyc+1u} {0.2+0.75*(vdd-0.4)}
+ {tstart+4*tcyc} {0.2+0.75*(vdd-0.4)} {tstart+4*tcyc+1u} {vdd-0.2})
Rsrc src vin 10k
* Tracking from the start, so the operating point has no floating node.
Vsample samp 0 PULSE({vdd} 0 {tstart+ttrack} 2n 2n {thold-2n} {tcyc})
Rsample samp sample 1k
Vguard guardin 0 0                       ; passive hold
Rguard guardin guard 1k

* DEVICE UNDER TEST
.include cells/washold.spice
Xdut vdd 0 vin sample guard vout washold
Cload vout 0 5p

.control
set num_threads=1
option method=gear reltol=1e-4 chgtol=1e-16
save v(xdut.hold) v(xdut.n1) v(xdut.n2)
* Without a largest step, ngspice holds every step to the print step.
tran 10n 355u 0 200n

* STEP ON HOLD AT EACH LEVEL
meas tran b0 find v(xdut.hold) at=54.98u
meas tran a0 find v(xdut.hold) at=60u
meas tran b1 find v(xdut.hold) at=124.98u
meas tran a1 find v(xdut.hold) at=130u
meas tran b2 find v(xdut.hold) at=194.98u
meas tran a2 find v(xdut.hold) at=200u
meas tran b3 find v(xdut.hold) at=264.98u
meas tran a3 find v(xdut.hold) at=270u
meas tran b4 find v(xdut.hold) at=334.98u
meas tran a4 find v(xdut.hold) at=340u
let ped = abs(a0-b0)
if abs(a1-b1) > ped
  let ped = abs(a1-b1)
end
if abs(a2-b2) > ped
  let ped = abs(a2-b2)
end
if abs(a3-b3) > ped
  let ped = abs(a3-b3)
end
if abs(a4-b4) > ped
  let ped = abs(a4-b4)
end
let pedestal_mv = 1000*ped
echo "pedestal_mv = $&pedestal_mv"
let step0_mv = 1000*(a0-b0)
echo "step0_mv = $&step0_mv"
let step1_mv = 1000*(a1-b1)
echo "step1_mv = $&step1_mv"
let step2_mv = 1000*(a2-b2)
echo "step2_mv = $&step2_mv"
let step3_mv = 1000*(a3-b3)
echo "step3_mv = $&step3_mv"
let step4_mv = 1000*(a4-b4)
echo "step4_mv = $&step4_mv"
.endc
.end
