sw3 stage leakage in hold
.param vlow=0.2 vhigh={vdd-0.2} dv=5m  ; dv is repeated as 10m in the control block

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

* STAGE 1 AND HOLD, NEIGHBOURS EQUAL
VW1L W1L 0 {vhigh}
VA1L A1L 0 {vlow}
VB1L B1L 0 {vlow}
VH1L H1L 0 {vlow}
XS1L VDD VSS W1L A1L B1L H1L P1 P1B P2 P2B P3 P3B H1L PG PGB sw3
VW1H W1H 0 {vlow}
VA1H A1H 0 {vhigh}
VB1H B1H 0 {vhigh}
VH1H H1H 0 {vhigh}
XS1H VDD VSS W1H A1H B1H H1H P1 P1B P2 P2B P3 P3B H1H PG PGB sw3

* STAGE 2, N1 MOVED BY DV EITHER WAY
VA2LM A2LM 0 {vlow-dv}
VB2LM B2LM 0 {vlow}
VW2LM W2LM 0 {vlow}
XG2LM VDD VSS W2LM A2LM B2LM B2LM P1 P1B P2 P2B P3 P3B B2LM PG PGB sw3
VA2LP A2LP 0 {vlow+dv}
VB2LP B2LP 0 {vlow}
VW2LP W2LP 0 {vlow}
XG2LP VDD VSS W2LP A2LP B2LP B2LP P1 P1B P2 P2B P3 P3B B2LP PG PGB sw3
VA2HM A2HM 0 {vhigh-dv}
VB2HM B2HM 0 {vhigh}
VW2HM W2HM 0 {vhigh}
XG2HM VDD VSS W2HM A2HM B2HM B2HM P1 P1B P2 P2B P3 P3B B2HM PG PGB sw3
VA2HP A2HP 0 {vhigh+dv}
VB2HP B2HP 0 {vhigh}
VW2HP W2HP 0 {vhigh}
XG2HP VDD VSS W2HP A2HP B2HP B2HP P1 P1B P2 P2B P3 P3B B2HP PG PGB sw3

* STAGE 3, N2 MOVED BY DV EITHER WAY
* VG sits at the HOLD level from its own source, because washold feeds SG2's off
* current from VOUT. g3 is then stage 3 alone.
VG3L G3L 0 {vlow}
VG3H G3H 0 {vhigh}
VB3LM B3LM 0 {vlow-dv}
VH3LM H3LM 0 {vlow}
VA3LM A3LM 0 {vlow}
XG3LM VDD VSS A3LM A3LM B3LM H3LM P1 P1B P2 P2B P3 P3B G3L PG PGB sw3
VB3LP B3LP 0 {vlow+dv}
VH3LP H3LP 0 {vlow}
VA3LP A3LP 0 {vlow}
XG3LP VDD VSS A3LP A3LP B3LP H3LP P1 P1B P2 P2B P3 P3B G3L PG PGB sw3
VB3HM B3HM 0 {vhigh-dv}
VH3HM H3HM 0 {vhigh}
VA3HM A3HM 0 {vhigh}
XG3HM VDD VSS A3HM A3HM B3HM H3HM P1 P1B P2 P2B P3 P3B G3H PG PGB sw3
VB3HP B3HP 0 {vhigh+dv}
VH3HP H3HP 0 {vhigh}
VA3HP A3HP 0 {vhigh}
XG3HP VDD VSS A3HP A3HP B3HP H3HP P1 P1B P2 P2B P3 P3B G3H PG PGB sw3

* TUBS TO SUBSTRATE, DRAWN SIZES
VT1L T1L 0 {vlow}
VT2L T2L 0 {vlow}
XTL T1L T2L VSS sw3tubs
VT1H T1H 0 {vhigh}
VT2H T2H 0 {vhigh}
XTH T1H T2H VSS sw3tubs

.control
set num_threads=1
option gmin=1e-18 abstol=1e-18 reltol=1e-6 vntol=1e-9

* The capacitors are open at the operating point, but the 55 mOhm in series
* with each cmim turns round-off into several fA on its node. Raise it for the op.
* The names are those of the extracted switch, whose devices Magic numbers:
* x3 is C0 on N1, x0 C0 on N2 and x10 CH. A redrawn sw3 can renumber them.
alter @r.xs1l.x3.r1[resistance]=1e9
alter @r.xs1l.x0.r1[resistance]=1e9
alter @r.xs1l.x10.r1[resistance]=1e9
alter @r.xs1h.x3.r1[resistance]=1e9
alter @r.xs1h.x0.r1[resistance]=1e9
alter @r.xs1h.x10.r1[resistance]=1e9
alter @r.xg2lm.x3.r1[resistance]=1e9
alter @r.xg2lm.x0.r1[resistance]=1e9
alter @r.xg2lm.x10.r1[resistance]=1e9
alter @r.xg2lp.x3.r1[resistance]=1e9
alter @r.xg2lp.x0.r1[resistance]=1e9
alter @r.xg2lp.x10.r1[resistance]=1e9
alter @r.xg2hm.x3.r1[resistance]=1e9
alter @r.xg2hm.x0.r1[resistance]=1e9
alter @r.xg2hm.x10.r1[resistance]=1e9
alter @r.xg2hp.x3.r1[resistance]=1e9
alter @r.xg2hp.x0.r1[resistance]=1e9
alter @r.xg2hp.x10.r1[resistance]=1e9
alter @r.xg3lm.x3.r1[resistance]=1e9
alter @r.xg3lm.x0.r1[resistance]=1e9
alter @r.xg3lm.x10.r1[resistance]=1e9
alter @r.xg3lp.x3.r1[resistance]=1e9
alter @r.xg3lp.x0.r1[resistance]=1e9
alter @r.xg3lp.x10.r1[resistance]=1e9
alter @r.xg3hm.x3.r1[resistance]=1e9
alter @r.xg3hm.x0.r1[resistance]=1e9
alter @r.xg3hm.x10.r1[resistance]=1e9
alter @r.xg3hp.x3.r1[resistance]=1e9
alter @r.xg3hp.x0.r1[resistance]=1e9
alter @r.xg3hp.x10.r1[resistance]=1e9

op

let ioff1_low_fa = 1e15*abs(i(VA1L))
let ioff1_high_fa = 1e15*abs(i(VA1H))
let g2_low = abs(i(VB2LP)-i(VB2LM))/10m
let g2_high = abs(i(VB2HP)-i(VB2HM))/10m
let g2_ps = 1e12*max(g2_low, g2_high)
let g3_low = abs(i(VH3LP)-i(VH3LM))/10m
let g3_high = abs(i(VH3HP)-i(VH3HM))/10m
let g3_ps = 1e12*max(g3_low, g3_high)
let ihold_fa = 1e15*max(abs(i(VH1L)), abs(i(VH1H)))
let itub1_fa = 1e15*max(abs(i(VT1L)), abs(i(VT1H)))
let itub2_fa = 1e15*max(abs(i(VT2L)), abs(i(VT2H)))
echo "ioff1_low_fa = $&ioff1_low_fa"
echo "ioff1_high_fa = $&ioff1_high_fa"
echo "g2_ps = $&g2_ps"
echo "g3_ps = $&g3_ps"
echo "ihold_fa = $&ihold_fa"
echo "itub1_fa = $&itub1_fa"
echo "itub2_fa = $&itub2_fa"
.endc
.end
