.subckt sw3tubs N1 N2 VSS

* Sizes are the drawn nBuLay outlines. The NWell ring lies inside that outline,
* so w and l cover the whole tub-to-substrate junction.
Xtub1 N1 N1 VSS isolbox w=6.57u l=4u
Xtub2 N2 N2 VSS isolbox w=12.17u l=3.7u
.ends sw3tubs
