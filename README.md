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

RESULTS_TABLE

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
