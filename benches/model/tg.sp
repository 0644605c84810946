* SUPPLIES AND HOLD-PHASE GATES
VDD VDD 0 {vdd}
VSS VSS 0 0
VP3 P3 0 0
VP3B P3B 0 {vdd}

* HOLD SWEPT, WIN OFFSET BY DV
Vnode HOLD 0 0
Efollow FOLLOW 0 HOLD 0 1
Vdv WIN FOLLOW 0
Xsw VDD VSS WIN HOLD P3 P3B tgref

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* gmin 1e-18 S, far below the fA currents that are measured. The first point of a sweep
* needs more gmin steps and iterations than the defaults to converge at ff_hot.
option gmin=1e-18 abstol=1e-18 reltol=1e-6 vntol=1e-9 itl1=1000 itl2=500 gminsteps=50
%alters%
%sweeps%
.endc
.end
