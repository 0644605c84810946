bias block start-up
.param tramp=1e-6

* SUPPLY
Vsupply SRC 0 pwl(0 0 1u 0 {1u+tramp} {vdd})
Rsource SRC VDD 20
Vlevel LEVEL 0 {vdd}

Xbias VDD 0 NB PB NC PC bias

* RAIL LOADS
* One cascoded unit mirror on each rail, as a buffer presents them.
XLN NLOAD NC NLM 0 sg13_hv_nmos w=2u l=1u
XLNM NLM NB 0 0 sg13_hv_nmos w=2u l=4u
XLP PLOAD PC PLM VDD sg13_hv_pmos w=4u l=1u
XLPM PLM PB VDD VDD sg13_hv_pmos w=4u l=4u
Vnload VDD NLOAD 0
Vpload PLOAD 0 0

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

* A dead bias settles early on its leakage, so iu_na is printed beside the start time.
let signed = (tsettle - t90) * 1e6
let iu = ifinal * 1e9
echo "start_signed_us = $&signed"
echo "iu_na = $&iu"
.endc
.end
