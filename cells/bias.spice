.subckt bias VDD VSS NB PB NC PC

* BETA MULTIPLIER CORE
XMP1 PB PB VDD VDD sg13_hv_pmos w=4u l=4u     ; PB unit, so users copy IU one to one
XMP2 NB PB VDD VDD sg13_hv_pmos w=4u l=4u     ; PB unit
XMN1 NB NB VSS VSS sg13_hv_nmos w=2u l=4u     ; NB unit
XMN2A PB NB RS VSS sg13_hv_nmos w=2u l=4u     ; K = 4 as four units, each with its own mismatch draw
XMN2B PB NB RS VSS sg13_hv_nmos w=2u l=4u
XMN2C PB NB RS VSS sg13_hv_nmos w=2u l=4u
XMN2D PB NB RS VSS sg13_hv_nmos w=2u l=4u
XR1 RS RM VSS rppd w=0.5u l=255u              ; 2 x 510 squares set IU = 250 nA at tt
XR2 RM VSS VSS rppd w=0.5u l=255u

* NC RAIL
* A self-cascode at IU/2 and the cascode unit's current density. The long device works
* in triode and lifts the replica source to about 0.38 V, where a unit mirror drain sits.
XMP3 NC PB VDD VDD sg13_hv_pmos w=2u l=4u     ; half PB unit, IU/2
XMN3 NC NC NX VSS sg13_hv_nmos w=1u l=1u      ; half NC unit, tracks the cascode's Vgs
XMN4 NX NC VSS VSS sg13_hv_nmos w=0.45u l=30u ; sets 0.2 V to 0.26 V of mirror margin over corners

* PC RAIL
XMN5 PC NB VSS VSS sg13_hv_nmos w=1u l=4u     ; half NB unit, IU/2
XMP5 PC PC PX VDD sg13_hv_pmos w=2u l=1u      ; half PC unit
XMP6 PX PC VDD VDD sg13_hv_pmos w=0.45u l=16u ; sets 0.2 V to 0.3 V of mirror margin over corners

* START-UP
* SU follows VDD up through XCS and is held there only by the leakage of XMS4, so XMS1
* pulls PB down until the core conducts. The running core then holds SU at VSS through
* the sense pair, and the branch draws leakage only.
XMS1 PB SU VSS VSS sg13_hv_nmos w=0.45u l=1u  ; kick, far stronger than the PMOS diode
XMS2 SU NB SM VSS sg13_hv_nmos w=0.45u l=4u   ; sense, stacked to cut its leakage in the zero state
XMS3 SM NB VSS VSS sg13_hv_nmos w=0.45u l=4u
XMS4 SU VDD VDD VDD sg13_hv_pmos w=4u l=0.45u ; off, wide and short so its leakage wins in the zero state
XCS SU VDD cap_cmim w=8u l=8u                 ; 0.1 pF, holds SU up during a 1 us ramp
.ends bias
