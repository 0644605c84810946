.subckt washold VDD VSS VIN SAMPLE GUARD VOUT

* BIAS AND PHASES
Xbias VDD VSS NB PB NC PC bias
Xdrv VDD VSS NB PB SAMPLE GUARD P1 P1B P2 P2B P3 P3B PG PGB drv

* WRITE PATH
Xwbuf VDD VSS NB PB NC PC VIN WIN WIN wbuf
* VG is VOUT, so with GUARD high the read buffer holds N1 and N2 in hold.
Xsw VDD VSS WIN N1 N2 HOLD P1 P1B P2 P2B P3 P3B VOUT PG PGB sw3

* Tub junctions to the substrate, sized as the tubs are drawn. Magic extracts none, so they live here.
Xtubs N1 N2 VSS sw3tubs

* READ PATH
Xrbuf VDD VSS NB PB NC PC HOLD VOUT VOUT rbuf

* ROUTING LOADS
XCwin WIN VSS cparasitic c=15f
XCvout VOUT VSS cparasitic c=10f
XCnb NB VSS cparasitic c=10f
XCpg PG VSS cparasitic c=5f                   ; guard phases, to both tubs
XCpgb PGB VSS cparasitic c=5f
.ends washold
