.subckt sw3 VDD VSS WIN N1 N2 HOLD P1 P1B P2 P2B P3 P3B VG PG PGB

* STAGE 1, STANDARD GATE ON THE RAILS
XMN1 N1 P1 WIN VSS sg13_hv_nmos w=0.6u l=0.45u
XMP1 N1 P1B WIN VDD sg13_hv_pmos w=0.15u l=0.9u    ; minimum width, its GIDL pumps N1 in hold
XMN1D N1 P1B N1 N1 sg13_hv_nmos w=0.3u l=0.45u     ; half charge, in the N1 tub
XMP1D N1 P1 N1 N1 sg13_hv_pmos w=0.15u l=0.45u     ; half charge, in the N1 tub

* STAGE 2, TUB AT N1
* First-cut sizes, kept strong for tracking. N1 drifts by up to 0.11 V in
* hold, but stage 2 passes little of that to N2 next to the drift that the
* N2 tub causes on its own.
XMN2 N2 P2 N1 N1 sg13_hv_nmos w=0.6u l=0.45u
XMP2 N2 P2B N1 N1 sg13_hv_pmos w=0.3u l=0.9u
XMN2D N2 P2B N2 N2 sg13_hv_nmos w=0.3u l=0.45u     ; half charge, in the N2 tub
XMP2D N2 P2 N2 N2 sg13_hv_pmos w=0.3u l=0.45u      ; half charge, in the N2 tub

* STAGE 3, TUB AT N2
* The N2 tub leaks about 0.45 pA to the substrate at 70 C at every corner, so
* N2 falls by some 35 mV in 100 ms. Stage 3 carries that onto HOLD, so its
* devices are long and narrow (subthreshold and GIDL conductance). The cost
* is an on-resistance of up to 250 kOhm near VDD-0.4 V. Each switch shares its
* HOLD diffusion with its dummy, which cuts the junction on HOLD, so the
* junction values are given here.
XMN3 HOLD P3 N2 N2 sg13_hv_nmos w=0.3u l=3u as=0.102p ps=1.28u ad=0.057p pd=0.68u
XMP3 HOLD P3B N2 N2 sg13_hv_pmos w=0.15u l=4u as=0.051p ps=0.98u ad=0.0285p pd=0.53u
XMN3D HOLD P3B HOLD N2 sg13_hv_nmos w=0.15u l=3u ad=0.05625p pd=0.71u as=0.1005p ps=1.34u   ; half charge
XMP3D HOLD P3 HOLD N2 sg13_hv_pmos w=0.15u l=2u ad=0.0555p pd=0.74u as=0.1005p ps=1.34u    ; half charge

* GUARDS
* Open in passive hold. With PG high they tie N2 and N1 to VG, which washold
* ties to VOUT. Each sits in the tub of the node that it drives, so VG enters
* the N2 tub only. Each guard shares one diffusion with a neighbour in its row,
* so the junction values are given here. Each PMOS is long because its gate
* stands only 0.2 V beyond its source at the top of the range in passive hold,
* where a 0.45 um channel passed about 6 pS at ff_hot and 70 C.
XMNG2 VG PG N2 N2 sg13_hv_nmos w=0.3u l=0.45u ad=0.102p pd=1.28u as=0.057p ps=0.68u       ; SG2, the width of the dummy beside it
XMPG2 VG PGB N2 N2 sg13_hv_pmos w=0.15u l=1.28u ad=0.1005p pd=1.34u as=0.05625p ps=0.71u  ; SG2, minimum width for its GIDL
XMNG1 N2 PG N1 N1 sg13_hv_nmos w=0.3u l=0.45u ad=0.102p pd=1.28u as=0.057p ps=0.68u       ; SG1, as SG2
XMPG1 N2 PGB N1 N1 sg13_hv_pmos w=0.15u l=1.7u ad=0.05625p pd=0.71u as=0.1005p ps=1.34u   ; SG1, as long as the N1 tub's ring allows

* C0 AND CH
* N2 gets the larger C0 because its drift reaches HOLD through stage 3 alone.
* N1 is kept above 0.7 pF so that it stays within 0.2 V of N2 while stage 1
* pumps it at ff_hot.
XC01 N1 VSS cap_cmim w=22.31u l=22.31u             ; 0.75 pF
XC02 N2 VSS cap_cmim w=28.81u l=28.81u             ; 1.25 pF
XCH HOLD VSS cap_cmim w=36.46u l=36.46u            ; 2.0 pF with the edge term
.ends sw3
