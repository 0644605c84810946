.subckt tghold VDD VSS VIN SAMPLE VOUT

* BIAS AND PHASES
Xbias VDD VSS NB PB NC PC bias
Xdrv VDD VSS NB PB SAMPLE VSS P1 P1B P2 P2B P3 P3B PG PGB drv

* Only stage 3's phases drive the reference gate. P1 and P2 are left open, so the driver sees a lighter load than in washold.
* The driver's GUARD is tied to VSS, so the guard phases stay low.
Xwbuf VDD VSS NB PB NC PC VIN WIN WIN wbuf
Xsw VDD VSS WIN HOLD P3 P3B tgref

* READ PATH
Xrbuf VDD VSS NB PB NC PC HOLD VOUT VOUT rbuf

* ROUTING LOADS
* tgref's own wiring comes with its extracted layout; these are the wires between blocks.
XCwin WIN VSS cparasitic c=15f
XCvout VOUT VSS cparasitic c=10f
XCnb NB VSS cparasitic c=10f
XCpg PG VSS cparasitic c=5f                   ; guard phases, as routed in washold
XCpgb PGB VSS cparasitic c=5f
.ends tghold
