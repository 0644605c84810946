* SUPPLIES AND HOLD-PHASE GATES
VDD VDD 0 {vdd}
VSS VSS 0 0
VP1 P1 0 0
VP1B P1B 0 {vdd}
VP2 P2 0 0
VP2B P2B 0 {vdd}
VP3 P3 0 0
VP3B P3B 0 {vdd}
VPG PG 0 0
VPGB PGB 0 {vdd}

* N2 SWEPT, N1 AND WIN OFFSET BY DV, HOLD AT N2
Vnode N2 0 0
Efollow FOLLOW 0 N2 0 1
Vdv N1 FOLLOW 0
Ewin WIN 0 N1 0 1
Vhold HOLD FOLLOW 0
Xsw VDD VSS WIN N1 N2 HOLD P1 P1B P2 P2B P3 P3B HOLD PG PGB sw3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* gmin 1e-18 S, far below the fA currents that are measured. The first point of a sweep
* needs more gmin steps and iterations than the defaults to converge at ff_hot.
* abstol is 1e-17 A because with the guards in sw3 some points near the top of the
* range found no operating point at 1e-18 A at any corner. The converged currents of
* the stage 1 table moved by at most 0.09 fA (4.2 %) against 1e-18 A at tt.
option gmin=1e-18 abstol=1e-17 reltol=1e-6 vntol=1e-9 itl1=1000 itl2=500 gminsteps=50
%alters%
%sweeps%
.endc
.end
