Design notes
============

Each entry is a failure met while building washold, with its cause and the fix. Figures are from the schematic unless an entry says otherwise, and name the bench and corner that made them.

Switch
------

- **GIDL of stage 1 charged a small C0.** The first cut (C0 0.25 pF, stage 1 PMOS 0.3/0.9 um) drooped 2.9 mV at ff_hot and 70 C, and N1 ended 0.29 V from N2, in a development droop deck that drove sw3 from sources. Stage 1's PMOS, with gate and well on VDD and N1 near 0.2 V, pumps about 1.9 pA into N1 there. We narrowed that PMOS to 0.15 um, which halves its GIDL, and raised C0 to 0.75 pF on N1 and 1.25 pF on N2. The area of the C0 cells is now about that of CH, well above the 35 % first budget, which we gave up.
- **Tub leakage to the substrate was not in the budget.** The kit's deep n-well diode has an area recombination term of about 8 fA/um2 at 70 C, nearly the same at every corner, so the tubs draw about 0.30 pA (N1, 6 x 5 um) and 0.46 pA (N2, 11 x 5.5 um) in the leak bench. Through stage 3 this sets a droop floor that is shared by no TG and limits the ratio at ss_cold and fs. We lengthened stage 3 (NMOS 0.3/3 um, PMOS 0.15/4 um), moved more of C0 to N2, kept the tubs small and shared the HOLD diffusion of each stage 3 device with its dummy. A tub of 12 x 10 um would drop the ratio to 8.5 at ss_cold.
- **Round-off in the cmim model gave false droop.** The 55 mOhm resistor inside each cap_cmim is an 18 S conductance, so double-precision round-off on a 3 V node appears as several fA on HOLD. Droop moved by 40 % to 60 % when the tolerances were tightened. The droop decks raise that resistor to 1 kOhm with alter (an RC of 2 ns, which left the pedestal unchanged at 0.31 mV), and the leak bench raises it to 1 GOhm for its operating point. Tightening reltol and abstol tenfold then moved the droop by at most 1.7 %.
- **A longer, narrower stage 3 PMOS (0.15/8 um) was tried and dropped.** It gained little ratio, left 3.8 mV of residual on N2 and raised the inner drop while tracking above 1 V.
