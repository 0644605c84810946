# washold

washold is a long-retention analog sample-and-hold for the baseline-restore path of a biopotential front end in a wearable patch. It is built on IHP SG13G2 with sg13_hv MOS, cap_cmim and the kit's rppd resistor, and runs from one supply of 3.0 V to 3.6 V over 0 C to 70 C. Its main figure is droop: at most 2 mV after 100 ms on a 2 pF hold capacitor at 70 C.

A write buffer drives a three-stage passive switch onto the hold capacitor, and a read buffer copies the held voltage out. Stage 1 is a standard transmission gate. Stages 2 and 3 sit in isolated tubs tied to their input nodes N1 and N2, each node carrying a small cmim C0, so in hold the inner devices see almost no drain-to-source voltage and no junction bias. This follows the multi-stage low-leakage switch letter (section "Low-leakage switch architecture"). A beta multiplier biases both buffers, and a driver turns the SAMPLE clock into the three switch phases.

```
              +--------------------- bias (beta multiplier, start-up) ------------+
              |  NB PB NC PC                                                      |
              v                                                                   v
 VIN ---[wbuf]--- WIN --[stage 1]-- N1 --[stage 2]-- N2 --[stage 3]-- HOLD ---[rbuf]--- VOUT
                          TG std     |     tub at N1  |     tub at N2  |
                                    C0 0.75 pF      C0 1.25 pF       CH 2 pF
 SAMPLE --[drv]-- P1 P1B  P2 P2B  P3 P3B
```

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 3.0 V to 3.6 V |
| VIN | input | signal to be sampled, from a source of up to 10 kOhm |
| SAMPLE | input | high tracks, low holds; CMOS levels |
| VOUT | output | held voltage, drives up to 5 pF |

## Results

Every figure below comes from the schematic (no layout is drawn yet) and from one whole run of `signoff run signoff/washold.toml`, whose verdict was SIGNOFF OPEN because the model's row is not built. Worst is the worst over the five corners (tt, ss_cold, ff_hot, sf, fs), or over 30 fixed-seed mismatch samples at tt where the row says so. The droop rows run at 70 C at every corner, and the 1 s row at 37 C.

| figure | limit | worst | where | status |
|---|---|---|---|---|
| droop after 100 ms, worst over the stored and hold-phase grid | at most 2 mV | 0.281 mV | ff_hot, 70 C | met |
| droop, 30 mismatch samples | at most 2 mV | 0.086 mV | tt, 70 C | met |
| TG reference droop over washold droop | at least 10 | 14.0 | ss_cold, 70 C | met |
| pedestal on HOLD across the stored range | at most 2 mV | 0.345 mV | ff_hot | met |
| pedestal, 30 mismatch samples | at most 2 mV | 0.389 mV | tt | met |
| acquisition of a 2 V step from 10 kOhm to 0.5 mV | at most 50 us | 22.6 us | ss_cold | met |
| read-buffer offset sigma, no trim, 30 samples | at most 3 mV | 1.49 mV | tt, 0.2 V | met |
| supply current | at most 10 uA | 6.98 uA | tt | met |
| function, written level against read level | at most 5 mV | 0.275 mV | fs (0.268 mV at tt) | met |
| write-buffer phase margin | at least 45 deg | 60.3 deg | ff_hot | met |
| read-buffer phase margin | at least 45 deg | 59.4 deg | ff_hot | met |
| bias start-up after the supply ramp | at most 100 us | 13.6 us | ss_cold, 1 us ramp | met |
| model against transistors | at most 1 | none | | open, the model is not built |
| droop after 1 s (stretch) | at most 200 uV | 1680 uV | ff_hot, 37 C | missed, 9 uV to 34 uV at the other corners |
| read-path noise 0.5 Hz to 1 kHz, .noise estimate (stretch) | at most 30 uVrms | 7.33 uVrms | ff_hot | met |

Rows of our own, in the same run:

| figure | limit | worst | where |
|---|---|---|---|
| largest neighbour difference of the inner nodes while tracking | at most 300 mV | 225 mV | ff_hot |
| largest neighbour difference of the inner nodes through the 100 ms hold | at most 200 mV | 110 mV | ff_hot, 70 C |
| delay between switch stages on the opening edge | at least 5 ns | 16.5 ns | ff_hot |
| P to PB crossing skew on the opening edges | at most 1 ns | 0.26 ns | sf |

The open items, with their reasons, are listed in signoff/pending.

## Using it

The project needs these tools on the machine: ngspice with the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, GNU make, Python 3 with pytest, and `signoff`, the project's sign-off command. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

| command | what it does |
|---|---|
| `make sim` | the function bench at the typical corner, printing its figures |
| `make test` | pytest on the project's scripts, then `signoff run` whole on each configuration in signoff/ (the test command that CI calls) |
| `make decks` | writes benches/droop.sp and benches/droop1s.sp from benches/gen_droop.py |
| `make droop-tol` | reruns the droop bench with reltol and abstol ten times tighter at tt and ff_hot and records the change in doc/records/droop_tolerance.txt |

`bash .ci/run` installs the Python packages into build/venv and runs `make test`.

## Layout of the repository

| folder | contains |
|---|---|
| cells | one hand-written subcircuit a file: bias, wbuf, rbuf, sw3, drv, the top cell washold, and the comparison cells tgref and tghold |
| benches | plain ngspice decks, one a bench, and the scripts that write or rerun some of them |
| signoff | the locked limits, the configuration and the pending list |
| tests | pytest for the project's scripts, tests/cases for inputs we write, tests/fixtures for files taken from elsewhere |
| doc | design review, design notes and recorded runs |
