.subckt sw3tubs N1 N2 VSS

* Sizes are the drawn nBuLay outlines. The NWell ring lies inside that outline,
* so w and l cover the whole tub-to-substrate junction.
Xtub1 N1 N1 VSS isolbox w=5.74u l=4u
Xtub2 N2 N2 VSS isolbox w=11.34u l=3.7u
.ends sw3tubs
