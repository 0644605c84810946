* A stand-in for the extracted top: two stages of the switch and one hold capacitor.
.subckt washold VDD VSS VIN SAMPLE GUARD VOUT
X0 N1 P2 N2 VSS sg13_hv_nmos w=0.6u l=0.45u pre_layout=1
X1 N2 P3 HOLD VSS sg13_hv_nmos w=0.3u l=3u pre_layout=1
X2 HOLD VSS cap_cmim l=36.46u w=36.46u
C0 N1 VSS 1.2f
.ends
