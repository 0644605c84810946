washold droop on the drawn top, one grid point of the droop bench
* The stored level and the hold-phase input default to the droop bench's worst point at
* ff_hot and 70 C, both at 0.2 V. Run by benches/with_tubs.py with every cap_cmim resistor
* raised to 1 kOhm, which keeps round-off on the 3 V nodes out of the fA currents.
.option gmin=1e-18 abstol=1e-15 chgtol=1e-14 reltol=1e-5 method=gear
.param stored=0.2 held=0.2

* SUPPLY AND PHASES
* Tracking from the start settles the chain at the operating point. Every measured
* instant is a corner of the SAMPLE source, so it is simulated, not interpolated.
VDD vdd 0 {vdd}
Vsample samp 0 PWL(0 {vdd} 1e-05 {vdd} {1e-05+2n} 0 1.1e-05 0 3.4e-05 0 0.001011 0 0.010011 0 0.030011 0 0.100011 0)
Rsample samp sample 1k
Vguard guardin 0 0                       ; passive hold
Rguard guardin guard 1k

.include cells/washold.spice
Vw sw 0 PWL(0 {stored} 1.2e-05 {stored} 3.2e-05 {held})
Rw sw inw 10k
Xw vdd 0 inw sample guard outw washold
Cw outw 0 5p

.control
set num_threads=1
save v(xw.hold) v(xw.n1) v(xw.n2) v(outw)
tran 1u 0.100011 0 0.001

* Each drift is taken on the node less its first value, as in the droop bench.
let wn = v(xw.hold)
let wv = wn-wn[0]
meas tran w0 find wv at=1.1e-05
meas tran w10 find wv at=0.010011
meas tran w30 find wv at=0.030011
meas tran w100 find wv at=0.100011
meas tran wf0 find wv at=1.2e-05
meas tran wf1 find wv at=3.4e-05
let droop_mv_10ms = 1000*(w10-w0)
let droop_mv_30ms = 1000*(w30-w0)
let droop_mv = 1000*(w100-w0)
let feed_mv = 1000*(wf1-wf0)
let gap12 = abs(v(xw.n1)-v(xw.n2))
let gap23 = abs(v(xw.n2)-v(xw.hold))
meas tran g12 max gap12 from=1.1e-05 to=0.100011
meas tran g23 max gap23 from=1.1e-05 to=0.100011
let inner_mv = 1000*g12
if g23 > g12
  let inner_mv = 1000*g23
end
* The read buffer is still settling on the hold edge's step 1 us after it, so VOUT and
* HOLD are compared from 1 ms on.
let on = v(outw)
meas tran out0 find on at=0.001011
meas tran out1 find on at=0.100011
meas tran w1 find wv at=0.001011
let vout_mv = 1000*(out1-out0)
let hold_mv = 1000*(w100-w1)
echo "droop_mv_10ms = $&droop_mv_10ms"
echo "droop_mv_30ms = $&droop_mv_30ms"
echo "droop_mv = $&droop_mv"
echo "feed_mv = $&feed_mv"
echo "inner_mv = $&inner_mv"
echo "hold_mv = $&hold_mv"
echo "vout_mv = $&vout_mv"
.endc
.end
