* BOTH TUBS AT ONE SWEPT LEVEL
Vnode N1 0 0
Efollow FOLLOW 0 N1 0 1
Vn2 N2 FOLLOW 0
Xtubs N1 N2 0 sw3tubs

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* gmin 1e-18 S, far below the fA currents that are measured. The first point of a sweep
* needs more gmin steps and iterations than the defaults to converge at ff_hot.
option gmin=1e-18 abstol=1e-18 reltol=1e-6 vntol=1e-9 itl1=1000 itl2=500 gminsteps=50
%sweeps%
.endc
.end
