washold bias start-up
.param tramp=1e-6

* SUPPLY
Vsupply SRC 0 pwl(0 0 1u 0 {1u+tramp} {vdd})
Rsource SRC VDD 20
Vlevel LEVEL 0 {vdd}

Xbias VDD 0 NB PB NC PC bias

* BUFFER LOAD
Rtop VDD MID 1meg
Rbottom MID 0 1meg
Xwbuf VDD 0 NB PB NC PC MID WOUT WOUT wbuf
Cwrite WOUT 0 2.5p
Xrbuf VDD 0 NB PB NC PC MID ROUT ROUT rbuf
Cread ROUT 0 5p
XCnb NB 0 cparasitic c=10f

* PROBE
Vsense VDD PD 0
XPC PD NC PM 0 sg13_hv_nmos w=2u l=1u
XPM PM NB 0 0 sg13_hv_nmos w=2u l=4u

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vdd) v(level) i(vsense)
tran 10n 1.6m 0 2u

let ibias = i(vsense)
let ifinal = ibias[length(ibias) - 1]
let error = abs(ibias / ifinal - 1)
let supply = v(vdd) / v(level)
meas tran t90 when supply=0.9 cross=1
meas tran tsettle when error=0.05 cross=last

* A slow ramp can bring the current within 5 % before the supply reaches 90 %. start_us
* counts that as 0, and start_signed_us keeps the sign. A dead bias also settles early, on
* its leakage, so iu_na must be judged beside both.
let signed = (tsettle - t90) * 1e6
let start = signed
if start < 0
  let start = 0
end
let iu = ifinal * 1e9
echo "start_us = $&start"
echo "start_signed_us = $&signed"
echo "iu_na = $&iu"
.endc
.end
