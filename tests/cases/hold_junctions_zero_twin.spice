* The MOS lines on HOLD of both extracted cells as layout/extract.tcl wrote them while it
* gave the second end of each shorted dummy an explicit zero (commit bd95139). The far
* ends of XMN3D and XMP3D in sw3, and one end of each dummy in tgref, are missing.

.subckt sw3 VDD VSS WIN N1 N2 HOLD P1 P1B P2 P2B P3 P3B
X6 HOLD P3 HOLD N2 sg13_hv_pmos ad=0 pd=0 as=55.5f ps=0.74u w=0.15u l=2u pre_layout=0
X10 HOLD P3 N2 N2 sg13_hv_nmos ad=56.25f pd=0.71u as=57f ps=0.68u w=0.3u l=3u pre_layout=0
X11 HOLD P3B HOLD N2 sg13_hv_nmos ad=0 pd=0 as=56.25f ps=0.71u w=0.15u l=3u pre_layout=0
X14 HOLD P3B N2 N2 sg13_hv_pmos ad=55.5f pd=0.74u as=56.25f ps=0.71u w=0.15u l=4u pre_layout=0
.ends

.subckt tgref VDD VSS WIN HOLD P3 P3B
X1 WIN P3 HOLD VSS sg13_hv_nmos ad=0.102p pd=1.28u as=56.25f ps=0.71u w=0.3u l=3u pre_layout=0
X2 HOLD P3B HOLD VSS sg13_hv_nmos ad=0 pd=0 as=0.1005p ps=1.34u w=0.15u l=3u pre_layout=0
X3 HOLD P3 HOLD VDD sg13_hv_pmos ad=0 pd=0 as=55.5f ps=0.74u w=0.15u l=2u pre_layout=0
X4 HOLD P3B WIN VDD sg13_hv_pmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=4u pre_layout=0
.ends
