washold HOLD step when GUARD rises and falls in hold, after the longest passive hold

* Leakage of fA needs gmin far below the 1e-12 S default, so gmin is 1e-18 S here.
* Options stay on the dot line, because every reset below reloads them from there.
.option gmin=1e-18 abstol=1e-15 chgtol=1e-17 reltol=1e-5 method=gear
.param share=0
.param tpassive=150m                    ; the longest passive hold at 70 C
.param thold=10u tguard={thold+tpassive} trelease={tguard+1m} tend={trelease+0.3m}

* SUPPLY, PHASES AND INPUT
* Each instant that is measured is a corner of the GUARD source, so it is simulated.
VDD vdd 0 {vdd}
Vsample samp 0 PWL(0 {vdd} {thold} {vdd} {thold+2n} 0)
Rsample samp sample 1k
Vguard guardsrc 0 PWL(0 0 {tguard-1u} 0 {tguard} 0 {tguard+2n} {vdd} {tguard+200u} {vdd}
+ {trelease-1u} {vdd} {trelease} {vdd} {trelease+2n} 0 {trelease+200u} 0)
Rguard guardsrc guard 1k
Vin src 0 {0.2+share*(vdd-0.4)}
Rin src in 10k
Vend end 0 {tend}                       ; the control block reads the times from these two
Vpassive passive 0 {tpassive}

* DEVICE UNDER TEST
.include cells/washold.spice
Xdut vdd 0 in sample guard out washold
Cload out 0 5p

.control
set num_threads=1
set worst = 0

foreach share 0 1
  alterparam share = $share
  reset
  * The 55 mOhm inside each cap_cmim turns round-off on a 3 V node into fA of false
  * current. 1 kOhm keeps the RC near 2 ns. A reset restores it, so it is set each time.
  alter @r.xdut.xsw.x3.r1[resistance]=1k
  alter @r.xdut.xsw.x0.r1[resistance]=1k
  alter @r.xdut.xsw.x10.r1[resistance]=1k
  let stop = @vend[dc]
  let largest = @vpassive[dc] / 100
  save v(xdut.hold) v(xdut.n2) v(out) v(guard)
  tran 1u $&stop 0 $&largest

  * Each step is taken on HOLD less its first value, because a meas result keeps
  * 7 digits, which on a 3 V node is a resolution of 1 uV.
  let drift = v(xdut.hold)-v(xdut.hold)[0]
  let gap = v(xdut.n2)-v(out)
  meas tran up when v(guard)=1.5 rise=1
  meas tran down when v(guard)=1.5 fall=1
  let upa = up - 1u
  let upb = up + 199u
  let downa = down - 1u
  let downb = down + 199u
  meas tran r0 find drift at=$&upa
  meas tran r1 find drift at=$&upb
  meas tran f0 find drift at=$&downa
  meas tran f1 find drift at=$&downb
  meas tran n2gap find gap at=$&upa
  let rise = 1e6*abs(r1-r0)
  let fall = 1e6*abs(f1-f0)
  let gap_mv = 1000*n2gap
  echo "rise_uv_$share = $&rise"
  echo "fall_uv_$share = $&fall"
  echo "n2_gap_mv_$share = $&gap_mv"
  if rise > $worst
    set worst = "$&rise"
  end
  if fall > $worst
    set worst = "$&fall"
  end
  destroy all
end

let toggle_uv = $worst
echo "toggle_uv = $&toggle_uv"
.endc
.end
