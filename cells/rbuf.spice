.subckt rbuf VDD VSS NB PB NC PC IN FB OUT

* INPUT PAIRS
xmtp tail_p PB VDD VDD sg13_hv_pmos w=12u l=4u      ; 3 IU, sets slew with the 2.2 pF of compensation
xmp1 bot_r IN tail_p VDD sg13_hv_pmos w=40u l=4u    ; 160 um2 for flicker noise and offset, weak inversion
xmp2 bot_l FB tail_p VDD sg13_hv_pmos w=40u l=4u    ; matched to xmp1
xmtn tail_n NB VSS VSS sg13_hv_nmos w=6u l=4u       ; 3 IU
xmn1 top_r IN tail_n VSS sg13_hv_nmos w=24u l=4u    ; 96 um2 for offset, weak inversion
xmn2 top_l FB tail_n VSS sg13_hv_nmos w=24u l=4u    ; matched to xmn1

* SUMMING STAGE
xmp5 top_l PB VDD VDD sg13_hv_pmos w=64u l=16u      ; 4 IU, long so its offset share stays near 0.3 mV
xmp6 top_r PB VDD VDD sg13_hv_pmos w=64u l=16u      ; matched to xmp5
xmp7 mid_top PC top_l VDD sg13_hv_pmos w=16u l=1u    ; 4 IU at the PC unit density
xmp8 gate_p PC top_r VDD sg13_hv_pmos w=16u l=1u     ; as xmp7
xmn9 bot_l mid_bot VSS VSS sg13_hv_nmos w=20u l=20u ; largest offset share, area traded against the mirror pole
xmn10 bot_r mid_bot VSS VSS sg13_hv_nmos w=20u l=20u ; matched to xmn9
xmn11 mid_bot NC bot_l VSS sg13_hv_nmos w=8u l=1u   ; 4 IU at the NC unit density
xmn12 gate_n NC bot_r VSS sg13_hv_nmos w=8u l=1u    ; as xmn11

* FLOATING SOURCE IN THE MIRROR BRANCH
xmpf mid_bot ab_p mid_top VDD sg13_hv_pmos w=16u l=1u ; copy of xmpa, keeps both branches at the same voltages
xmnf mid_top ab_n mid_bot VSS sg13_hv_nmos w=8u l=1u ; copy of xmna

* CLASS-AB CONTROL
xmpa gate_n ab_p gate_p VDD sg13_hv_pmos w=16u l=1u  ; twice the NMOS width for similar gm
xmna gate_p ab_n gate_n VSS sg13_hv_nmos w=8u l=1u  ; about 0.4 uA, weak inversion

* CLASS-AB BIAS STACKS
xmsn ab_n PB VDD VDD sg13_hv_pmos w=4u l=4u         ; one PB unit
xmsn2 ab_n ab_n stack_n VSS sg13_hv_nmos w=4u l=1u  ; replica of xmna
xmsn1 stack_n stack_n VSS VSS sg13_hv_nmos w=3u l=1u ; a quarter of xmno, quiescent current about 1.3 uA
xmsp ab_p NB VSS VSS sg13_hv_nmos w=2u l=4u         ; one NB unit
xmsp2 ab_p ab_p stack_p VDD sg13_hv_pmos w=8u l=1u  ; replica of xmpa
xmsp1 stack_p stack_p VDD VDD sg13_hv_pmos w=9u l=1u ; a quarter of xmpo

* OUTPUT STAGE
xmpo OUT gate_p VDD VDD sg13_hv_pmos w=36u l=1u     ; weak inversion at 1 uA, about 20 uS
xmno OUT gate_n VSS VSS sg13_hv_nmos w=12u l=1u     ; weak inversion at 1 uA, about 20 uS

* COMPENSATION
* The capacitors go to the cascode sources, not to the output gates. Miller
* capacitors of the same size on the gates gave about 20 deg less margin.
xccp OUT top_r cap_cmim w=27.1u l=27.1u             ; 1.1 pF, unity gain near 300 kHz at the rails
xccn OUT bot_r cap_cmim w=27.1u l=27.1u             ; as xccp

.ends rbuf
