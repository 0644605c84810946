TG reference on-resistance over the stored range
.param dv=10m  ; repeated in the control block

* SUPPLIES AND TRACK-PHASE GATES
VDD VDD 0 {vdd}
VSS VSS 0 0
VP3 P3 0 {vdd}
VP3B P3B 0 0

* ONE GATE A LEVEL, 0.2 V TO VDD-0.2 V
VW1 W1 0 {0.2+dv/2}
VH1 H1 0 {0.2-dv/2}
X1 VDD VSS W1 H1 P3 P3B tgref
VW2 W2 0 {0.2+(vdd-0.4)/4+dv/2}
VH2 H2 0 {0.2+(vdd-0.4)/4-dv/2}
X2 VDD VSS W2 H2 P3 P3B tgref
VW3 W3 0 {vdd/2+dv/2}
VH3 H3 0 {vdd/2-dv/2}
X3 VDD VSS W3 H3 P3 P3B tgref
VW4 W4 0 {0.2+3*(vdd-0.4)/4+dv/2}
VH4 H4 0 {0.2+3*(vdd-0.4)/4-dv/2}
X4 VDD VSS W4 H4 P3 P3B tgref
VW5 W5 0 {vdd-0.2+dv/2}
VH5 H5 0 {vdd-0.2-dv/2}
X5 VDD VSS W5 H5 P3 P3B tgref

.control
set num_threads=1
op
let worst = 0
let mid = 0.01 / abs(i(vh3)) / 1e3
foreach branch vh1 vh2 vh3 vh4 vh5
  let ron = 0.01 / abs(i($branch)) / 1e3
  echo "$branch ron_kohm $&ron"
  if ron > worst
    let worst = ron
  end
end
echo "ron_kohm = $&worst"
echo "ron_mid_kohm = $&mid"
.endc
.end
