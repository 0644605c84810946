.subckt washold VDD VSS VIN SAMPLE VOUT

* BIAS AND PHASES
Xbias VDD VSS NB PB NC PC bias
Xdrv VDD VSS SAMPLE P1 P1B P2 P2B P3 P3B drv

* WRITE PATH
Xwbuf VDD VSS NB PB NC PC VIN WIN WIN wbuf
Xsw VDD VSS WIN N1 N2 HOLD P1 P1B P2 P2B P3 P3B sw3

* Tub junctions to the substrate, sized as the tubs are drawn. Magic extracts none, so they live here.
Xtubs N1 N2 VSS sw3tubs

* READ PATH
Xrbuf VDD VSS NB PB NC PC HOLD VOUT VOUT rbuf

* ROUTING LOADS
XCwin WIN VSS cparasitic c=15f
XCvout VOUT VSS cparasitic c=10f
XCnb NB VSS cparasitic c=10f
.ends washold
