.subckt drvinv VDD VSS A Y
XMP Y A VDD VDD sg13_hv_pmos w=1u l=0.45u      ; twice the NMOS, threshold near VDD/2
XMN Y A VSS VSS sg13_hv_nmos w=0.5u l=0.45u
.ends drvinv

.subckt drvdelay VDD VSS A Y
XI1 VDD VSS A RIN drvinv
XR1 RIN RM VSS rppd w=0.5u l=55u            ; 2 x 110 squares, 58 kOhm
XR2 RM RC VSS rppd w=0.5u l=55u
XC RC VSS cap_cmim w=18u l=18u              ; 0.5 pF, t_d = 20 ns at tt
XI2 VDD VSS RC RS drvinv
XI3 VDD VSS RS RSB drvinv                   ; sharpens the RC edge
XI4 VDD VSS RSB Y drvinv
.ends drvdelay

* The always-on transmission gate in the PB path matches the inverter in the P path,
* so both outputs see one inversion after the split and P and PB cross together.
.subckt drvphase VDD VSS D P PB
XIA VDD VSS D A drvinv
XTN D VDD B VSS sg13_hv_nmos w=1u l=0.45u      ; low enough resistance for the output gates
XTP D VSS B VDD sg13_hv_pmos w=2.5u l=0.45u
XMPP P A VDD VDD sg13_hv_pmos w=0.87u l=0.6u   ; 1.6 ns edges into XCP, PMOS matched to the NMOS
XMPN P A VSS VSS sg13_hv_nmos w=0.3u l=0.6u
XMBP PB B VDD VDD sg13_hv_pmos w=0.87u l=0.6u
XMBN PB B VSS VSS sg13_hv_nmos w=0.3u l=0.6u
XCP P VSS cap_cmim w=6u l=6u                ; 55 fF swamps the switch gates, edges do not follow sw3
XCB PB VSS cap_cmim w=6u l=6u
.ends drvphase

* Stage 1 closes on a linear ramp of about 18 us, set by a mirror of the bias current into
* 0.6 pF. The chain then moves slowly enough that the drop across each inner stage stays
* below 0.3 V, and the read buffer follows HOLD within 0.3 V of N2, when WIN has moved by up
* to VDD-0.4 V during hold. A small switch gates each mirror, and the mirror sits on the rail
* side, so its drain rests at the rail while the switch is off. Long starved devices in the
* mirrors' place dumped their channel charge on the phase nodes at the hold edge (P1B to
* -0.43 V at sf), and ngspice stopped there. The opening devices are as fast as those of
* the other stages.
.subckt drvphase1 VDD VSS NBIAS PBIAS D P PB
XIAP A D VDD VDD sg13_hv_pmos w=3u l=0.45u      ; three times drvinv, for the wide opening gates
XIAN A D VSS VSS sg13_hv_nmos w=1.5u l=0.45u
XTN D VDD B VSS sg13_hv_nmos w=2.5u l=0.45u     ; B drives twice the gate width of A
XTP D VSS B VDD sg13_hv_pmos w=6.25u l=0.45u
XMPS PS PBIAS VDD VDD sg13_hv_pmos w=1.4u l=4u  ; 0.35 IU, 88 nA into XCP at tt
XMPW P A PS VDD sg13_hv_pmos w=0.5u l=0.45u
XMPN P A VSS VSS sg13_hv_nmos w=2.2u l=0.45u    ; opening, 1.7 ns into XCP
XMBP PB B VDD VDD sg13_hv_pmos w=6.4u l=0.45u   ; opening, matched to XMPN
XMNW PB B NS VSS sg13_hv_nmos w=0.5u l=0.45u
XMNS NS NBIAS VSS VSS sg13_hv_nmos w=0.7u l=4u  ; 0.35 IU
XCP P VSS cap_cmim w=20u l=20u                  ; 0.6 pF
XCB PB VSS cap_cmim w=20u l=20u
.ends drvphase1

* G follows GD while both S0 and D0 are low, and is low otherwise. Pass gates
* and single pull devices make the selection. A three-input NOR in their place
* stopped the operating point of the drv bench at gmin 1e-18 S.
.subckt drvguard VDD VSS S0 SB D0 GD G

* H = S0 OR D0
XTHN D0 SB H VSS sg13_hv_nmos w=0.5u l=0.45u
XTHP D0 S0 H VDD sg13_hv_pmos w=1u l=0.45u
XMPH H SB VDD VDD sg13_hv_pmos w=1u l=0.45u
XIH VDD VSS H HB drvinv

* G = GD AND NOT H
XTGN GD HB G VSS sg13_hv_nmos w=0.5u l=0.45u
XTGP GD H G VDD sg13_hv_pmos w=1u l=0.45u
XMNG G H VSS VSS sg13_hv_nmos w=0.5u l=0.45u
.ends drvguard

.subckt drv VDD VSS NB PB SAMPLE GUARD P1 P1B P2 P2B P3 P3B PG PGB

* INPUT BUFFERS
XIN1 VDD VSS SAMPLE SB drvinv
XIN2 VDD VSS SB S0 drvinv
XING1 VDD VSS GUARD GB drvinv
XING2 VDD VSS GB GD drvinv

* STAGE DELAYS
* The chain starts one delay after SAMPLE, so that on the track edge the guard
* opens that long before stage 3 closes. D0 comes one delay after stage 1.
XD3 VDD VSS S0 D3 drvdelay
XD32 VDD VSS D3 D2 drvdelay
XD21 VDD VSS D2 D1 drvdelay
XD10 VDD VSS D1 D0 drvdelay

* GUARD PHASE
* PG is high in hold only, once D0 has fallen, and while GUARD is high. S0 opens
* the guard on the track edge at once.
XSEL VDD VSS S0 SB D0 GD G drvguard
XPHG VDD VSS G PG PGB drvphase

* PHASE PAIRS
XPH3 VDD VSS D3 P3 P3B drvphase
XPH2 VDD VSS D2 P2 P2B drvphase
XPH1 VDD VSS NB PB D1 P1 P1B drvphase1
.ends drv
