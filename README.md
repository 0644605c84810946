# washold

washold is a long-retention analog sample-and-hold for the baseline-restore path of a biopotential front end in a wearable patch. It is built on IHP SG13G2 with sg13_hv MOS, cap_cmim and the kit's rppd resistor, and runs from one supply of 3.0 V to 3.6 V over 0 C to 70 C. Its main figure is droop: at most 2 mV after 100 ms on a 2 pF hold capacitor at 70 C.

A write buffer drives a three-stage passive switch onto the hold capacitor, and a read buffer copies the held voltage out. Stage 1 is a standard transmission gate. Stages 2 and 3 sit in isolated tubs tied to their input nodes N1 and N2, each node carrying a small cmim C0, so in hold the inner devices see almost no drain-to-source voltage and no junction bias. This follows the multi-stage low-leakage switch letter (section "Low-leakage switch architecture"). A beta multiplier biases both buffers, and a driver turns the SAMPLE clock into the three switch phases, closing stage 1 on a slow ramp from a mirror of the bias current. Every block is drawn by a short Magic script, and a top script places them into the whole IP.

Beyond the specification, GUARD selects a guarded hold. Two small guard switches, SG1 in the N1 tub and SG2 in the N2 tub, then join N2 and N1 to VOUT during hold, so that stage 3 and the junctions on HOLD see only the read buffer's offset. With GUARD low the guards stay open, and every locked row is judged in that passive mode.

```
              +--------------------- bias (beta multiplier, start-up) ------------+
              |  NB PB NC PC                                                      |
              v                                                                   v
 VIN ---[wbuf]--- WIN --[stage 1]-- N1 --[stage 2]-- N2 --[stage 3]-- HOLD ---[rbuf]--- VOUT
                          TG std     |     tub at N1  |     tub at N2  |
                                    C0 0.75 pF      C0 1.25 pF       CH 2 pF
                                     |                |
                                     +----[SG1]-------+----[SG2]---- VOUT
 SAMPLE GUARD --[drv]-- P1 P1B  P2 P2B  P3 P3B  PG PGB
```

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 3.0 V to 3.6 V |
| VIN | input | signal to be sampled, from a source of up to 10 kOhm |
| SAMPLE | input | high tracks, low holds; CMOS levels. A track pulse must last at least 50 us, the specification's acquisition time. A 30 us pulse writes a full-range step (track_min) but fails steps that end inside the range at ss_cold. A shorter pulse closes stages 3 and 2 alone, so the new input is lost and the held level moves |
| GUARD | input | low for the passive hold of the specification, which every locked row judges. High selects the guarded hold, in which the guard switches join N2 and N1 to VOUT during hold. CMOS levels. A change while tracking takes effect at the next hold |
| VOUT | output | held voltage, drives up to 5 pF |

## Modes

| mode | GUARD | N1 and N2 in hold | droop of HOLD | rows |
|---|---|---|---|---|
| passive, the specification's | low | float on their C0, leaking through the tubs | grows as t^2 at 70 C (N2 tub current carried through stage 3) and faster at 37 C (stage 1 GIDL on N1) | every locked row |
| guarded | high | held at VOUT by SG2 and SG1 | (G3 + Gj) Vos t / C_HOLD, linear in time and in the read buffer's offset Vos | our own guard rows |

The passive hold is rated up to 150 ms at 70 C. The guarded hold costs nothing in current and pays once the passive floor has grown past the offset term, at or before 0.1 s at 70 C and from about 0.33 s at 37 C for the samples of largest offset (doc/records/guard_hold.txt, `make guard-record` on the guard layout before the read buffer was made faster).

## Results

Every figure below comes from one whole run of .ci/run (`make test`) on a clean clone of commit 0259340 with an empty HOME, in 31 minutes on 8 cores, while short runs of our own shared the cores at its end. The next run, on 50989b6, which changes only these documents and signoff/pending, took 26.8 minutes on idle cores with the same verdicts. Every configuration ended SIGNOFF PASS: washold, the drawn top washold_top, and each drawn block alone (sw3, tgref, wbuf, rbuf, bias, drv). Every block of washold (bias, drv, wbuf, sw3 and rbuf) and the TG reference tgref are simulated from their drawn layouts, extracted by Magic for capacitance only (layout/extract.tcl) with the kit's default overlap (pre_layout=1) on every transistor and both ends of each shorted dummy as drawn. In signoff/washold.toml the blocks are joined by the wiring estimates of cells/washold.spice, and the tub junctions of cells/sw3tubs.spice sit beside sw3. signoff/washold_top.toml simulates the drawn top, extracted whole, with the same tub junctions added by benches/with_tubs.py. Leakage runs at gmin 1e-18 S. Worst is over the five corners (tt, ss_cold, ff_hot, sf, fs), or over 30 fixed-seed mismatch samples where the row says so. The droop rows run at 70 C at every corner, and the 1 s row at 37 C.

| figure | limit | worst | where | status |
|---|---|---|---|---|
| droop after 100 ms, worst over the stored and hold-phase grid | at most 2 mV | 0.271 mV | ff_hot, 70 C | met |
| droop, 30 mismatch samples | at most 2 mV | 0.0953 mV | tt, 70 C | met |
| TG reference droop over washold droop | at least 10 | 15.1 | fs, 70 C | met |
| pedestal on HOLD across the stored range (blocks joined by wiring estimates; the drawn top, whose wiring couples HOLD to the phase lines, reads higher) | at most 2 mV | 0.442 mV | ff_hot | met |
| pedestal, 30 mismatch samples (blocks joined by wiring estimates, as the row above) | at most 2 mV | 0.452 mV | tt | met |
| acquisition of a 2 V step from 10 kOhm to 0.5 mV | at most 50 us | 30.3 us | ss_cold | met |
| read-buffer offset sigma, no trim, 30 samples | at most 3 mV | 1.25 mV | tt, VDD-0.2 V | met |
| supply current | at most 10 uA | 8.77 uA | tt | met |
| function, written level against read level | at most 5 mV | 0.360 mV | fs | met |
| write-buffer phase margin | at least 45 deg | 53.8 deg | ff_hot | met |
| read-buffer phase margin | at least 45 deg | 53.5 deg | ff_hot | met |
| bias start-up after the supply ramp | at most 100 us | 22.1 us | ss_cold, 1 us ramp | met |
| model against transistors, 100 ms droop at k = 3 and k = 1 | at most 1 | 0.383 | ff_hot, 70 C | met |
| droop after 1 s (stretch) | at most 200 uV | 2054 uV | ff_hot, 37 C | missed |
| read-path noise 0.5 Hz to 1 kHz, .noise estimate (stretch) | at most 30 uVrms | 7.01 uVrms | ff_hot | met |

Rows of our own, in the same run:

| figure | limit | worst | where | status |
|---|---|---|---|---|
| largest neighbour difference of the inner nodes while tracking | at most 300 mV | 192 mV | ff_hot | met |
| largest neighbour difference of the inner nodes through the longest hold of 150 ms | at most 200 mV | 147 mV | ff_hot, 70 C | met |
| largest abs(N2 - VOUT) while tracking, GUARD low | at most 300 mV | 256 mV | fs | met |
| delay between switch stages on the opening edge | at least 5 ns | 18.7 ns | ff_hot | met |
| P to PB crossing skew on the opening edges | at most 1 ns | 0.291 ns | sf | met |
| gap between the guard phase and the switch chain | at least 5 ns | 19.2 ns | ff_hot | met |
| final unit current of the bias, both ramps | 150 nA to 450 nA | 205 nA | ss_cold, 1 us ramp | met |
| error after a track pulse of 30 us, full-range step only | at most 5 mV | 0.351 mV | fs | met |
| model's k = 3 relative error at every grid point above 10 uV | at most 0.25 | 0.152 | fs, 70 C | met |
| TG over washold droop at each stored level, smallest level (stretch) | at least 10 | 4.29 | ff_hot, 70 C | missed |

Guarded hold, rows of our own in the same run:

| figure | limit | worst | where | status |
|---|---|---|---|---|
| guarded droop after 100 ms over the grid | at most 0.1 mV | 16.1 uV | fs, 70 C | met |
| the same, 30 mismatch samples | at most 0.1 mV | 36.8 uV | ff_hot, 70 C | met |
| guarded droop after 1 s, 30 mismatch samples | at most 1 mV | 0.324 mV | ff_hot, 70 C | met |
| guarded droop after 1 s at 37 C, 30 mismatch samples (stretch) | at most 0.2 mV | 0.143 mV | ff_hot, 37 C | met |
| TG over guarded droop level by level | at least 10 | 68.9 | ss_cold, 70 C | met |
| the same, 30 mismatch samples | at least 10 | 28.6 | ff_hot, 70 C | met |
| HOLD step when GUARD toggles in hold after a passive hold of 150 ms (blocks joined by wiring estimates; on the drawn top the falling edge also moves HOLD, through the coupling of PGB, and the step is larger) | at most 50 uV | 36.5 uV | ff_hot, 70 C | met |
| function with GUARD high | at most 5 mV | 0.359 mV | fs | met |
| largest abs(N2 - VOUT) while tracking, GUARD high | at most 300 mV | 256 mV | fs | met |
| read-buffer phase margin with the guards closed | at least 45 deg | 51.1 deg | ff_hot | met |

Each drawn block alone, in its own configuration, and the drawn top, in the same run:

| figure | limit | worst | where | status |
|---|---|---|---|---|
| sw3 alone: HOLD settles within 0.5 mV of a 2 V step through the closed chain (signoff/sw3.toml) | at most 20 us | 6.39 us | ss_cold | met |
| tgref alone: largest on-resistance over the stored range (signoff/tgref.toml) | at most 750 kOhm | 440 kOhm | ss_cold | met |
| wbuf alone: HOLD within 0.5 mV of a 2 V step through 10 kOhm and the closed sw3 (signoff/wbuf.toml) | at most 25 us | 18.5 us | ss_cold | met |
| rbuf alone: loop phase margin into 5 pF (signoff/rbuf.toml) | at least 45 deg | 53.6 deg | ff_hot | met |
| bias alone: final unit current at both ramps (signoff/bias.toml) | 150 nA to 450 nA | 205 nA | ss_cold, 1 us ramp | met |
| drv alone: P to PB crossing skew with lumped gate loads (signoff/drv.toml) | at most 1 ns | 0.123 ns | ff_hot | met |
| washold_top: function bench on the whole extracted IP (signoff/washold_top.toml) | at most 5 mV | 0.489 mV | tt | met |

The guarded rows that follow the read buffer's offset run their samples at ff_hot, where stage 3 conducts most. A corner run without mismatch has only the systematic offset and reads many times too small, which the guard_droop row shows. With an offset sigma of 1.25 mV and 0.35 pS across stage 3 and the HOLD junctions at a stored 0.2 V (gdroop over 30 samples at ff_hot and 70 C on the first guard layout), three sigma gives about 56 uV after 100 ms and 0.56 mV after 1 s.

The locked ratio divides the worst droop of the TG (at a stored 0.2 V) by the worst of washold (at VDD-0.2 V). Level by level the advantage is smaller, 4.29 to 8.15 after 100 ms over the corners, because the floor of washold near the top of the range is the N2 tub current carried through stage 3, which grows as t^2 while the TG droops as t. We claim the tenfold improvement only as the locked row defines it. In the guarded hold the level-by-level ratio is 68.9 or more at every corner.

The 1 s row at 37 C was met only while the extraction wrote pre_layout=0, which cut the GIDL of every HV PMOS about three times. On the kit's default overlap, stage 1's GIDL pumps N1 at a stored 0.2 V and the passive droop after 1 s at ff_hot and 37 C is 2054 uV. The guarded hold holds that case to 0.143 mV over 30 samples. The longest passive hold stays 150 ms at 70 C, where inner_hold reads 147 mV at ff_hot.

The droop model (model/washold_model.py) integrates the switch in hold as a ladder of nodes, on current and capacitance tables that its command bench measures at each corner from the same netlists. In the same run model_agreement is 0.152 to 0.383 and our own relative row 0.0958 to 0.152. The model also solves the guarded hold with N1 and N2 held at HOLD plus the offset. doc/datasheet.rst gives the model's figures, the error map after 1 s and the plots.

Every block is drawn by a short Magic script in layout/, and layout/washold.tcl places the five blocks of washold and joins the top nets on fixed tracks inside a ring of VDD and VSS. The whole IP measures 247.3 um by 268.2 um (66,314 um2): the driver takes 24.4 %, the read buffer 17.8 %, the write buffer 15.4 %, the switch with its C0 and CH 5.9 % and the bias 4.1 %, and the top's tracks and ring the rest. CH alone takes 34 % of the switch. Each drawn cell passes DRC with no error and matches LVS in its own configuration, and our own LU.b and wide-line spacing script finds no violation on any of them (tests/test_rules.py). The pieces of the buffers' matched devices share their centroids within 0.1 um (tests/test_buffer_layout.py). Pictures of every layout, generated by `make plots`, are in doc/plots. The droop of the whole extracted IP at ff_hot and 70 C, stored and hold-phase input at 0.2 V, is 0.289 mV after 100 ms (`make top-droop`, doc/records/top_droop.txt, on the netlists of the run above), against 0.271 mV for the blocks joined by wiring estimates at the same point in the droop bench. Most of the difference is a step while VOUT settles in the first 23 us after the hold edge, which the top's extra loads on NB, VOUT and the guard phases lengthen (design notes, Layout).

The open items, with their reasons, are listed in signoff/pending.

## Using it

The project needs these tools on the machine: ngspice and Magic with the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, GNU make, Python 3 with venv and pip, and `signoff`, the project's sign-off command. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

On a fresh clone two commands set everything up. `make sim` draws and extracts every block and the whole washold, then runs the function bench at tt. `make test` creates build/venv with pytest, klayout, numpy, scipy and matplotlib when it is missing, then runs pytest and the whole sign-off.

| command | what it does |
|---|---|
| `make sim` | draws the layouts if needed, then the function bench at the typical corner, printing its figures |
| `make test` | creates build/venv if needed, pytest on the project's scripts, then `signoff run` whole on each configuration in signoff/ (the test command that CI calls) |
| `make layout` | draws sw3, tgref, wbuf, rbuf, bias and drv with Magic from layout/sw3.tcl, layout/tgref.tcl, layout/wbuf.tcl, layout/rbuf.tcl, layout/bias.tcl and layout/drv.tcl into build/gds, assembles the whole washold from their GDS with layout/washold.tcl, and extracts each into build/pex with layout/extract.tcl; the benches simulate these netlists |
| `make plots` | writes doc/plots/CELL_layout.png for sw3, tgref, wbuf, rbuf, bias, drv and the whole washold from the drawn cells with layout/plot_layout.py (Python with the klayout module) |
| `make decks` | writes benches/droop.sp, benches/droop1s.sp, benches/longhold.sp and the guarded benches/gdroop.sp and benches/gdroop1s.sp from benches/gen_droop.py |
| `make crossings` | runs each block's shortest bench at the crossings of the ranges from benches/crossings.toml, outside CI, and records every figure in doc/records/crossings.txt |
| `make droop-tol` | reruns the droop bench with reltol, abstol and chgtol ten times tighter at tt and ff_hot and records the change in doc/records/droop_tolerance.txt |
| `make top-droop` | runs the droop after 100 ms of the extracted whole washold with the tubs of sw3 at ff_hot and 70 C at the stored and hold-phase input of 0.2 V, outside CI, and records it in doc/records/top_droop.txt (failed runs too) |
| `make guard-record` | runs passive and guarded droop side by side up to 3 s at ff_hot, 37 C and 70 C, outside CI, on the two mismatch samples of largest read-buffer offset, and records them with the hold time where the guard starts to pay in doc/records/guard_hold.txt (failed runs too) |
| `make error-map` | solves the model's droop after 1 s over the stored and hold-phase grid at 37 C and 70 C at every corner, outside CI, from a fresh run of the model bench, and records the worst of each run and the worst corner's map in doc/records/error_map.txt (failed runs too) and every point in build/error_map.csv |
| `make datasheet-plots RUN=... LABEL=...` | writes the plots of doc/datasheet.rst into doc/plots with model/plots.py from the run folder RUN (default build/signoff/washold) and build/error_map.csv, with LABEL naming the run in each title |

`bash .ci/run` installs the same packages into build/venv itself and runs `make test`, which draws the layouts first.

## Layout of the repository

| folder | contains |
|---|---|
| cells | one hand-written subcircuit a file: bias, wbuf, rbuf, sw3, sw3tubs (the tub junctions), drv, the top cell washold and its drawn twin washold_drawn (no tubs and no wiring estimates, for LVS of the drawn top), and the comparison cells tgref and tghold |
| layout | the Magic scripts that draw sw3, tgref, wbuf, rbuf, bias and drv, that assemble the whole washold from them and that extract them, and our own rule script for LU.b and the wide-line spacing |
| benches | plain ngspice decks, one a bench, the scripts that write or rerun some of them, and the model's command bench (model_bench.py) with its block decks in benches/model |
| model | the Python droop model of the switch (washold_model.py), the 1 s error map and the datasheet's plots |
| signoff | the locked limits, the configuration of the whole IP on its blocks (washold.toml), that of the drawn top (washold_top.toml), one configuration for each drawn block (sw3.toml, tgref.toml, wbuf.toml, rbuf.toml, bias.toml, drv.toml) and the pending list |
| tests | pytest for the project's scripts, tests/cases for inputs we write, tests/faults for the planted faults |
| doc | the datasheet, design review, design notes, recorded runs and plots |
