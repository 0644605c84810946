.subckt wbuf VDD VSS NB PB NC PC IN FB OUT

* INPUT PAIRS
xmtp tail_p PB VDD VDD sg13_hv_pmos w=6u l=4u       ; 1.5 IU, sets slew with the 2 pF of compensation
xmp1 bot_r IN tail_p VDD sg13_hv_pmos w=40u l=4u    ; 160 um2 for flicker noise and offset, weak inversion
xmp2 bot_l FB tail_p VDD sg13_hv_pmos w=40u l=4u    ; matched to xmp1
xmtn tail_n NB VSS VSS sg13_hv_nmos w=3u l=4u       ; 1.5 IU
xmn1 top_r IN tail_n VSS sg13_hv_nmos w=24u l=4u    ; 96 um2 for offset, weak inversion
xmn2 top_l FB tail_n VSS sg13_hv_nmos w=24u l=4u    ; matched to xmn1

* SUMMING STAGE
xmp5 top_l PB VDD VDD sg13_hv_pmos w=24u l=12u      ; 2 IU, long for matching
xmp6 top_r PB VDD VDD sg13_hv_pmos w=24u l=12u      ; matched to xmp5
xmp7 mid_top PC top_l VDD sg13_hv_pmos w=8u l=1u    ; 2 IU at the PC unit density
xmp8 gate_p PC top_r VDD sg13_hv_pmos w=8u l=1u     ; as xmp7
xmn9 bot_l mid_bot VSS VSS sg13_hv_nmos w=8u l=16u  ; smaller than in rbuf, whose offset is the tighter row
xmn10 bot_r mid_bot VSS VSS sg13_hv_nmos w=8u l=16u ; matched to xmn9
xmn11 mid_bot NC bot_l VSS sg13_hv_nmos w=4u l=1u   ; 2 IU at the NC unit density
xmn12 gate_n NC bot_r VSS sg13_hv_nmos w=4u l=1u    ; as xmn11

* FLOATING SOURCE IN THE MIRROR BRANCH
xmpf mid_bot ab_p mid_top VDD sg13_hv_pmos w=8u l=1u ; copy of xmpa, keeps both branches at the same voltages
xmnf mid_top ab_n mid_bot VSS sg13_hv_nmos w=4u l=1u ; copy of xmna

* CLASS-AB CONTROL
xmpa gate_n ab_p gate_p VDD sg13_hv_pmos w=8u l=1u  ; twice the NMOS width for similar gm
xmna gate_p ab_n gate_n VSS sg13_hv_nmos w=4u l=1u  ; about 0.2 uA, weak inversion

* CLASS-AB BIAS STACKS
xmsn ab_n PB VDD VDD sg13_hv_pmos w=4u l=4u         ; one PB unit
xmsn2 ab_n ab_n stack_n VSS sg13_hv_nmos w=4u l=1u  ; replica of xmna
xmsn1 stack_n stack_n lim_sn VSS sg13_hv_nmos w=4u l=1u ; a third of xmno, quiescent current about 1 uA
xmsn0 lim_sn NB VSS VSS sg13_hv_nmos w=4u l=4u     ; a third of xmln, keeps the quiescent current
xmsp ab_p NB VSS VSS sg13_hv_nmos w=2u l=4u         ; one NB unit
xmsp2 ab_p ab_p stack_p VDD sg13_hv_pmos w=8u l=1u  ; replica of xmpa
xmsp1 stack_p stack_p lim_sp VDD sg13_hv_pmos w=12u l=1u ; a third of xmpo
xmsp0 lim_sp PB VDD VDD sg13_hv_pmos w=8u l=4u     ; a third of xmlp, keeps the quiescent current

* OUTPUT STAGE
xmpo OUT gate_p lim_p VDD sg13_hv_pmos w=36u l=1u   ; weak inversion at 1 uA, about 20 uS
xmno OUT gate_n lim_n VSS sg13_hv_nmos w=12u l=1u   ; weak inversion at 1 uA, about 20 uS

* OUTPUT CURRENT LIMIT
* After a large input move during hold, an unbounded output charges N1 and N2
* faster than HOLD follows through stage 3, and the inner nodes part by over a
* volt. Each output device is therefore fed through a mirror of 6 bias units.
* At the quiescent 1 uA the limiters run in triode at 40 mV to 60 mV. While
* slewing, about a third of the bound goes into the compensation capacitors, so
* the switch sees 0.7 uA to 1.3 uA over corners.
xmlp lim_p PB VDD VDD sg13_hv_pmos w=24u l=4u       ; 6 PB units, sources at most 1.5 uA at tt
xmln lim_n NB VSS VSS sg13_hv_nmos w=12u l=4u       ; 6 NB units, sinks at most 1.5 uA at tt

* COMPENSATION
* The capacitors go to the cascode sources, not to the output gates. Miller
* capacitors of the same size on the gates gave about 20 deg less margin.
xccp OUT top_r cap_cmim w=25.8u l=25.8u             ; 1 pF, unity gain near 350 kHz at the rails
xccn OUT bot_r cap_cmim w=25.8u l=25.8u             ; as xccp

.ends wbuf
