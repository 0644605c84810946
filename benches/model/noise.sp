* The density is an estimate. ngspice has no periodic noise analysis, so the
* switch is held open and HOLD is a static node with its 2 pF and the
* off-devices of the switch. The rppd resistors of the bias make their
* thermal noise in .noise (checked against 4kTR on a lone resistor).

* SUPPLY
vdd VDD 0 {vdd}
vss VSS 0 0

* BIAS
xbias VDD VSS NB PB NC PC bias

* SWITCH IN HOLD
vwin win VSS dc {vdd/2} ac 1
vp1 p1 VSS 0
vp2 p2 VSS 0
vp3 p3 VSS 0
vp1b p1b VSS {vdd}
vp2b p2b VSS {vdd}
vp3b p3b VSS {vdd}
vpg pg VSS 0
vpgb pgb VSS {vdd}
xsw VDD VSS win n1 n2 hold p1 p1b p2 p2b p3 p3b hold pg pgb sw3
xtubs n1 n2 VSS sw3tubs                                 ; tub junctions, as placed one level up

* DC KEEPERS
* Without them the tub and GIDL leakage pulls N1 and N2 to a few hundred mV
* at DC, far from the level just written. They are noiseless. The ones on N1
* and N2 are stiff, so the slow drift of those nodes, which the droop benches
* carry, stays out of this figure. The one on HOLD is slower than 0.1 Hz.
vmid mid VSS dc {vdd/2}
rkeep1 mid n1 1e9 noisy=0
rkeep2 mid n2 1e9 noisy=0
rkeep3 mid hold 1e12 noisy=0

* READ BUFFER
xrbuf VDD VSS NB PB NC PC hold out out rbuf
xcl out VSS cap_cmim w=57.74u l=57.74u                  ; 5 pF

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* gmin 1e-18 S as in the leakage tables
option gmin=1e-18
noise v(out) vwin dec 50 0.5 1.1k
setplot noise1
wrdata noise.raw onoise_spectrum
.endc

.end
