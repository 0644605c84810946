washold function: write a pattern, move the input during hold, read it back

.param vlo=0.2 vhi={vdd-0.2} vmid={vdd/2}
.param ttrack=80u thold=40u tcyc={ttrack+thold} tstart=5u

* SUPPLY AND SOURCES
VDD vdd 0 {vdd}
Vsrc src 0 PWL(
+ 0 {vlo}
+ {tstart+ttrack+2u} {vlo} {tstart+ttrack+3u} {vhi}
+ {tstart+tcyc+ttrack+2u} {vhi} {tstart+tcyc+ttrack+3u} {vlo}
+ {tstart+2*tcyc+ttrack+2u} {vlo} {tstart+2*tcyc+ttrack+3u} {vmid}
+ {tstart+3*tcyc+ttrack+2u} {vmid} {tstart+3*tcyc+ttrack+3u} {vhi} )
Vwritten written 0 PWL(
+ 0 {vlo} {tstart+tcyc} {vlo} {tstart+tcyc+1n} {vhi}
+ {tstart+2*tcyc} {vhi} {tstart+2*tcyc+1n} {vlo}
+ {tstart+3*tcyc} {vlo} {tstart+3*tcyc+1n} {vmid} )
Rsrc src vin 10k
* Tracking from the start, so the operating point has no floating node.
Vsample samp 0 PULSE({vdd} 0 {tstart+ttrack} 2n 2n {thold-2n} {tcyc})
Rsample samp sample 1k

* DEVICE UNDER TEST
.include cells/washold.spice
Xdut vdd 0 vin sample vout washold
Cload vout 0 5p

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vin) v(vout) v(written) v(xdut.n1) v(xdut.n2) v(xdut.hold)
tran 20n 485u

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
let inner_drop_mv = 1000*drop

echo "err_mv = $&err_mv"
echo "inner_drop_mv = $&inner_drop_mv"
echo "read1_v = $&r1"
echo "read2_v = $&r2"
echo "read3_v = $&r3"
echo "read4_v = $&r4"
.endc
.end
