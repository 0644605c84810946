.subckt tgref VDD VSS WIN HOLD P3 P3B

* SWITCH AND DUMMY, SIZES OF SW3 STAGE 3
* The HOLD diffusion is shared with the dummy as in sw3.
XMN HOLD P3 WIN VSS sg13_hv_nmos w=0.3u l=3u as=0.102p ps=1.28u ad=0.057p pd=0.68u
XMP HOLD P3B WIN VDD sg13_hv_pmos w=0.15u l=4u as=0.051p ps=0.98u ad=0.0285p pd=0.53u
XMND HOLD P3B HOLD VSS sg13_hv_nmos w=0.15u l=3u ad=0.05625p pd=0.71u as=0.1005p ps=1.34u   ; half charge
XMPD HOLD P3 HOLD VDD sg13_hv_pmos w=0.15u l=2u ad=0.0555p pd=0.74u as=0.1005p ps=1.34u    ; half charge

* HOLD CAPACITOR, CH PLUS BOTH C0 OF SW3
XCH HOLD VSS cap_cmim w=51.59u l=51.59u            ; 4.0 pF

.ends tgref
