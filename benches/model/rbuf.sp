* SUPPLY AND BIAS
VDD VDD 0 {vdd}
VSS VSS 0 0
Xbias VDD VSS NB PB NC PC bias

* READ BUFFER AS A FOLLOWER INTO 5 PF, INPUT SWEPT
Vnode HOLD 0 dc 0 ac 1
Xrbuf VDD VSS NB PB NC PC HOLD OUT OUT rbuf
Cload OUT 0 5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* gmin 1e-18 S, far below the fA currents that are measured. The bias does not converge
* from point to point with the tolerances of the switch tables, and the gate current
* that is measured here is below 1e-17 A, so the tolerances are looser.
option gmin=1e-18 abstol=1e-16 reltol=1e-4
%sweeps%

* INPUT CAPACITANCE
* The input pair is large (256 um2 of gate), so HOLD carries a few hundred fF more than CH.
* The imaginary part is flat from 10 Hz to 10 kHz.
%small_signal%
.endc
.end
