* The drawn top as layout/washold.tcl places it. The tub junctions of sw3 are added by the
* benches, because Magic extracts none, and the routing loads of washold.spice give way to
* the extracted wiring.
.subckt washold VDD VSS VIN SAMPLE GUARD VOUT

* BIAS AND PHASES
Xbias VDD VSS NB PB NC PC bias
Xdrv VDD VSS NB PB SAMPLE GUARD P1 P1B P2 P2B P3 P3B PG PGB drv

* WRITE PATH
Xwbuf VDD VSS NB PB NC PC VIN WIN WIN wbuf
Xsw VDD VSS WIN N1 N2 HOLD P1 P1B P2 P2B P3 P3B VOUT PG PGB sw3

* READ PATH
Xrbuf VDD VSS NB PB NC PC HOLD VOUT VOUT rbuf
.ends washold
