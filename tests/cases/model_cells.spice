* Extracted-style sw3 and tgref for the model bench's netlist reading. Devices are numbered
* as Magic might number them after a redraw, and one line is continued. The guards of sw3
* (X15 to X18) belong to no stage.

.subckt sw3 VDD VSS WIN N1 N2 HOLD P1 P1B P2 P2B P3 P3B VG PG PGB
X0 HOLD P3 N2 N2 sg13_hv_nmos ad=56.25f pd=0.71u as=57f ps=0.68u w=0.3u l=3u pre_layout=0
X1 N2 VSS cap_cmim l=28.81u w=28.81u
X2 N1 P1 N1 N1 sg13_hv_pmos ad=0 pd=0 as=0.1005p ps=1.34u w=0.15u l=0.45u pre_layout=0
X3 N1 P1B WIN VDD sg13_hv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.9u pre_layout=0
X4 N2 P2B N2 N2 sg13_hv_nmos ad=0 pd=0 as=0.102p ps=1.28u w=0.3u l=0.45u pre_layout=0
X5 N2 P2B N1 N1 sg13_hv_pmos ad=0.102p pd=1.28u as=56.25f ps=0.71u w=0.3u l=0.9u pre_layout=0
X6 HOLD P3 HOLD N2 sg13_hv_pmos ad=0 pd=0 as=55.5f ps=0.74u w=0.15u l=2u pre_layout=0
X7 N2 P2 N1 N1 sg13_hv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.45u pre_layout=0
X8 N2 P2 N2 N2 sg13_hv_pmos ad=0 pd=0 as=0.102p ps=1.28u w=0.3u l=0.45u pre_layout=0
X9 N1 VSS cap_cmim l=22.31u w=22.31u
X10 HOLD VSS
+ cap_cmim l=36.46u w=36.46u
X11 HOLD P3B HOLD N2 sg13_hv_nmos ad=0 pd=0 as=56.25f ps=0.71u w=0.15u l=3u pre_layout=0
X12 N1 P1 WIN VSS sg13_hv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.45u pre_layout=0
X13 N1 P1B N1 N1 sg13_hv_nmos ad=0 pd=0 as=0.102p ps=1.28u w=0.3u l=0.45u pre_layout=0
X14 HOLD P3B N2 N2 sg13_hv_pmos ad=55.5f pd=0.74u as=56.25f ps=0.71u w=0.15u l=4u pre_layout=0
X15 VG PG N2 N2 sg13_hv_nmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=0.45u pre_layout=0
X16 N1 PGB N2 N1 sg13_hv_pmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.45u pre_layout=0
X17 VG PGB N2 N2 sg13_hv_pmos ad=0.1005p pd=1.34u as=56.25f ps=0.71u w=0.15u l=0.45u pre_layout=0
X18 N2 PG N1 N1 sg13_hv_nmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=0.45u pre_layout=0
C0 N2 P3B 1.53426f
C1 HOLD VSS 2.1f
.ends

.subckt tgref VDD VSS WIN HOLD P3 P3B
X0 WIN P3 HOLD VSS sg13_hv_nmos ad=0.102p pd=1.28u as=56.25f ps=0.71u w=0.3u l=3u pre_layout=0
X1 HOLD VSS cap_cmim l=51.59u w=51.59u
X2 HOLD P3B HOLD VSS sg13_hv_nmos ad=0 pd=0 as=0.1005p ps=1.34u w=0.15u l=3u pre_layout=0
X3 HOLD P3 HOLD VDD sg13_hv_pmos ad=0 pd=0 as=55.5f ps=0.74u w=0.15u l=2u pre_layout=0
X4 HOLD P3B WIN VDD sg13_hv_pmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=4u pre_layout=0
.ends
