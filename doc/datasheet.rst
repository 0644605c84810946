washold datasheet
=================

washold is an analog sample-and-hold with long retention, for the baseline-restore path of a biopotential front end. It is built on IHP SG13G2 from sg13_hv MOS, cap_cmim and rppd, and runs from one supply. While SAMPLE is high, a write buffer drives the input onto a 2 pF hold capacitor CH through a three-stage passive switch. When SAMPLE falls, the switch opens in the order stage 3, stage 2, stage 1, and a read buffer copies the held voltage to VOUT. Stage 1 is a standard transmission gate. Stages 2 and 3 sit in isolated tubs tied to their input nodes N1 and N2, which carry 0.75 pF and 1.25 pF of C0. In hold the tubs follow N1 and N2, so the devices of stages 2 and 3 see almost no drain-to-source voltage and no junction bias, and HOLD leaks only through the small difference between N2 and HOLD. A beta multiplier biases both buffers, and a driver makes the three switch phases from SAMPLE, with a slow closing edge on stage 1 from a mirror of the bias current.

::

                 +--------------------- bias (beta multiplier, start-up) ------------+
                 |  NB PB NC PC                                                      |
                 v                                                                   v
    VIN ---[wbuf]--- WIN --[stage 1]-- N1 --[stage 2]-- N2 --[stage 3]-- HOLD ---[rbuf]--- VOUT
                             TG std     |     tub at N1  |     tub at N2  |
                                       C0 0.75 pF      C0 1.25 pF       CH 2 pF
                                        |                |
                                        +----[SG1]-------+----[SG2]---- VOUT
    SAMPLE GUARD --[drv]-- P1 P1B  P2 P2B  P3 P3B  PG PGB

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - port
     - direction
     - function
   * - VDD, VSS
     - supply
     - 3.0 V to 3.6 V
   * - VIN
     - input
     - signal to be sampled, from a source of up to 10 kOhm
   * - SAMPLE
     - input
     - CMOS levels. High tracks and low holds. A track pulse must last at least 50 us.
   * - GUARD
     - input
     - CMOS levels. Low holds passively, the mode that every figure of this datasheet describes. High joins N2 and N1 to VOUT through the guard switches during hold. A change while tracking takes effect at the next hold.
   * - VOUT
     - output
     - held voltage, into up to 5 pF

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - condition
     - range
     - reason
   * - supply
     - 3.0 V to 3.6 V
     - The corners ss_cold (3.0 V) and ff_hot (3.6 V) run at the two ends.
   * - temperature
     - 0 C to 70 C
     - Leakage sets the droop, so the droop rows are judged at 70 C at every corner. ss_cold runs at 0 C.
   * - input and stored level
     - 0.2 V to VDD-0.2 V
     - Both buffers reach this range at every corner. The function bench writes both ends and mid-supply, and the droop grid covers the same range for the stored level and for the input during hold.
   * - source resistance
     - up to 10 kOhm
     - The acquisition row drives a 2 V step through 10 kOhm.
   * - load on VOUT
     - up to 5 pF
     - The read buffer's phase margin is judged with 5 pF on its output.
   * - track time
     - at least 50 us
     - 50 us is the specification's acquisition time. Stage 1 closes on a ramp of about 18 us. A 30 us pulse writes a full-range step, which is all that the track_min row judges, but fails steps that end inside the range at ss_cold. A shorter pulse closes stages 3 and 2 alone, so HOLD shares charge with N1 and N2 and the new input is lost.
   * - hold time
     - up to 150 ms at 70 C
     - At ff_hot stage 1 pumps N1 up at a stored 0.2 V while the N2 tub pulls N2 down, and the two part by 200 mV after about 200 ms (a 400 ms droop deck on the schematic). That is our own limit on the inner nodes, which keeps every tub junction off.

Runs
----

Every figure in this datasheet names the run that made it, from this table.

.. list-table::
   :header-rows: 1
   :widths: 8 62 30

   * - run
     - command and netlists
     - when
   * - R1
     - One whole run of ``bash .ci/run`` (``make test``) on a clean clone of commit 6aca9df, with an empty HOME, in 27 minutes on 8 cores. Verdict SIGNOFF PASS for washold, sw3 and tgref. sw3 and tgref are simulated from their drawn layouts, extracted by Magic for capacitance only with layout/extract.tcl, and the tub junctions of sw3tubs sit beside sw3. Every other block is simulated from its schematic with estimated wire loads. The model bench of this run is the one that judges model_agreement, at 70 C at each corner.
     - CI run of 6aca9df, 22:32 to 22:58 UTC, 24 December 2026
   * - R2
     - ``make error-map`` on a clean checkout of commit ecb6cf1, which runs ``signoff sim signoff/washold.toml model --corner tt,ss_cold,ff_hot,sf,fs --at temp=37,70 --samples 0 -j 4`` and solves the model on each folder. Its netlists are those of R1, since 6aca9df adds only the record of this run. The record is doc/records/error_map.txt.
     - 22:25 to 22:31 UTC, 24 December 2026
   * - R3
     - ``signoff sim signoff/washold.toml BENCH`` for gdroop, gdroop1s, gtoggle, func and stability, one bench at a time and at most two runs at once, on commit cf4fd7d of the guarded hold, with the first guard layout (e40acd2), and func at fs with the nodeset of the next commit. sw3 and tgref come from that layout, extracted by ``make layout``. layout/extract.tcl at this commit still writes pre_layout=0 on every device, so pre_layout=0 was deleted by hand from every sg13_hv_pmos of both netlists in build/pex, which puts them on the kit's default overlap. The far ends of the shorted dummies are at zero area, as extracted. Every other block is simulated from its schematic.
     - 01:50 to 03:10 UTC, 25 December 2026
   * - R5
     - ``signoff sim signoff/washold.toml BENCH --corner ff_hot`` for gdroop, gtoggle (every corner), func, stability, gdroop1s (30 samples at 37 C and 70 C) and model (70 C and 37 C), on the merge 5eddfc6 with the final guard layout. Its extraction keeps the kit's default overlap on every device and measures both ends of each shorted dummy. At 37 C the model bench stopped after its tables, because no grid point droops by more than the 10 uV that rel_err needs, and the guarded figures at 37 C were solved by hand from those tables with guarded_figures of the bench.
     - 03:35 to 04:10 UTC, 25 December 2026
   * - R6
     - One whole run of ``bash .ci/run`` (``make test``) on a clean clone of commit 11f89af, with an empty HOME and a copy of the shared documents beside it, in 45 minutes on 8 cores. sw3 and tgref are simulated from the guard layout, extracted with the kit's default overlap on every device and both ends of each shorted dummy as drawn. Every other block is simulated from its schematic. Verdict SIGNOFF PASS for sw3 and tgref, and SIGNOFF FAIL for washold, because the acq and pedestal benches stopped at sf with "timestep too small" on PG. Every other row was judged, and all three planted faults of washold were caught.
     - 04:34 to 05:19 UTC, 25 December 2026
   * - R7
     - ``signoff sim signoff/washold.toml acq --corner sf`` and ``signoff sim signoff/washold.toml pedestal --corner sf`` after both benches were given chgtol = 1e-16, on the netlists of R6.
     - 05:18 to 05:25 UTC, 25 December 2026
   * - R8
     - One whole run of ``bash .ci/run`` on a clean clone of commit d5293c5, with an empty HOME, in 30.4 minutes on 8 cores while other simulations shared them. Stage 1's ramp comes from the bias mirrors. sw3 and tgref are simulated from their layouts and every other block from its schematic. Verdict SIGNOFF PASS for washold (32 of 32 items, faults 3 of 3), sw3 and tgref.
     - 07:59 to 08:30 UTC, 25 December 2026
   * - R9
     - One whole run of ``bash .ci/run`` on a clean clone of commit 0259340, with an empty HOME, in 30.9 minutes on 8 cores. Every block of washold and tgref is simulated from its drawn layout, extracted with the kit's default overlap on every device, both ends of each shorted dummy as drawn, the parallel pieces of each device merged and the resistor bodies moved onto their ends. washold.toml joins the blocks with the wiring estimates of cells/washold.spice and puts the tub junctions of sw3tubs beside sw3. washold_top.toml simulates the extracted top with the same tub junctions. Verdict SIGNOFF PASS for every configuration: washold (32 of 32 items, faults 3 of 3), washold_top, sw3, tgref, wbuf, rbuf, bias and drv. A whole run of 50989b6, which changes only the documents and the reasons in signoff/pending, gave the same verdicts in 26.8 minutes on idle cores.
     - 10:37 to 11:08 UTC, 25 December 2026
   * - R10
     - ``make top-droop``, which runs ``signoff sim signoff/washold_top.toml droop --corner ff_hot --samples 0`` on the extracted top of commit 0e5edb7, the netlists of R9 (the commit after it changes only the guarded decks and the documents). The record is doc/records/top_droop.txt.
     - 10:36 to 10:37 UTC, 25 December 2026

Figures
-------

In the column "from", layout means that the bench holds every block from its extracted layout, joined by the wiring estimates of cells/washold.spice, as in R9, and model means the droop model of the next section on tables that the model bench measured from the same netlists. Worst is over the five corners (tt, ss_cold, ff_hot, sf and fs), or over 30 fixed-seed mismatch samples where the row says so (at tt for the rows of the specification, at ff_hot for the guarded rows). Rows marked stretch gate nothing.

Rows of the specification:

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 20 12 6

   * - row
     - limit
     - worst
     - where
     - from
     - run
   * - droop after 100 ms, worst over the stored and hold-phase grid (droop)
     - at most 2 mV
     - 0.271 mV
     - ff_hot, 70 C
     - layout
     - R9
   * - droop, 30 mismatch samples (droop_mismatch)
     - at most 2 mV
     - 0.0953 mV
     - tt, 70 C
     - layout
     - R9
   * - worst TG reference droop over worst washold droop (tg_ratio)
     - at least 10
     - 15.1
     - fs, 70 C
     - layout
     - R9
   * - step on HOLD across the stored range (pedestal). Blocks joined by wiring estimates; the drawn top, whose wiring couples HOLD to the phase lines, reads higher.
     - at most 2 mV
     - 0.442 mV
     - ff_hot
     - layout
     - R9
   * - pedestal, 30 mismatch samples (pedestal_mismatch). Blocks joined by wiring estimates, as the row above.
     - at most 2 mV
     - 0.452 mV
     - tt
     - layout
     - R9
   * - acquisition of a 2 V step from 10 kOhm to 0.5 mV (settle)
     - at most 50 us
     - 30.3 us
     - ss_cold
     - layout
     - R9
   * - read-buffer offset sigma, no trim, 30 samples (offset_sigma)
     - at most 3 mV
     - 1.25 mV
     - tt, VDD-0.2 V
     - layout
     - R9
   * - supply current (supply_current)
     - at most 10 uA
     - 8.77 uA
     - tt
     - layout
     - R9
   * - model against transistors, 100 ms droop at k = 3 and k = 1 (model_agreement)
     - at most 1
     - 0.383
     - ff_hot, 70 C
     - model
     - R9
   * - written level against read level, typical corner (function_tt)
     - at most 5 mV
     - 0.351 mV
     - tt
     - layout
     - R9
   * - written level against read level (function)
     - at most 5 mV
     - 0.360 mV
     - fs
     - layout
     - R9
   * - write-buffer phase margin (wbuf_stability)
     - at least 45 deg
     - 53.8 deg
     - ff_hot
     - layout
     - R9
   * - read-buffer phase margin, 5 pF (rbuf_stability)
     - at least 45 deg
     - 53.5 deg
     - ff_hot
     - layout
     - R9
   * - bias start-up after the supply ramp (bias_startup)
     - at most 100 us
     - 22.1 us
     - ss_cold, 1 us ramp
     - layout
     - R9
   * - droop after 1 s at 37 C (droop_1s_37c, stretch)
     - at most 200 uV
     - 2054 uV, missed
     - ff_hot, 37 C
     - layout
     - R9
   * - read-path noise 0.5 Hz to 1 kHz, .noise estimate (read_noise, stretch)
     - at most 30 uVrms
     - 7.01 uVrms
     - ff_hot
     - layout
     - R9

Rows of our own:

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 20 12 6

   * - row
     - limit
     - worst
     - where
     - from
     - run
   * - largest neighbour difference of the inner nodes while tracking (inner_drop)
     - at most 300 mV
     - 192 mV
     - ff_hot
     - layout
     - R9
   * - largest neighbour difference of the inner nodes through a hold of 150 ms (inner_hold)
     - at most 200 mV
     - 147 mV
     - ff_hot, 70 C
     - layout
     - R9
   * - largest abs(N2 - VOUT) while tracking full-range steps, GUARD low (vout_drop)
     - at most 300 mV
     - 256 mV
     - fs
     - layout
     - R9
   * - delay between switch stages on the opening edge (drv_delay)
     - at least 5 ns
     - 18.7 ns
     - ff_hot
     - layout
     - R9
   * - P to PB crossing skew on the opening edges (drv_skew)
     - at most 1 ns
     - 0.291 ns
     - sf
     - layout
     - R9
   * - gap between the guard phase and the switch chain (guard_gap)
     - at least 5 ns
     - 19.2 ns
     - ff_hot
     - layout
     - R9
   * - final unit current of the bias, both ramps (bias_current)
     - 150 nA to 450 nA
     - 205 nA
     - ss_cold, 1 us ramp
     - layout
     - R9
   * - error after a 30 us track pulse, full-range step only (track_min)
     - at most 5 mV
     - 0.351 mV
     - fs
     - layout
     - R9
   * - model's k = 3 relative error at every grid point above 10 uV (model_relative)
     - at most 0.25
     - 0.152
     - fs, 70 C
     - model
     - R9
   * - TG over washold droop at each stored level, smallest level (tg_ratio_level, stretch)
     - at least 10
     - 4.29, missed
     - ff_hot, 70 C
     - layout
     - R9
   * - sw3 alone, HOLD within 0.5 mV of a 2 V step through the closed chain (signoff/sw3.toml)
     - at most 20 us
     - 6.39 us
     - ss_cold
     - layout
     - R9
   * - tgref alone, largest on-resistance over the stored range (signoff/tgref.toml)
     - at most 750 kOhm
     - 440 kOhm
     - ss_cold
     - layout
     - R9
   * - wbuf alone, HOLD within 0.5 mV of a 2 V step through 10 kOhm and the closed sw3 (signoff/wbuf.toml)
     - at most 25 us
     - 18.5 us
     - ss_cold
     - layout
     - R9
   * - rbuf alone, loop phase margin into 5 pF (signoff/rbuf.toml)
     - at least 45 deg
     - 53.6 deg
     - ff_hot
     - layout
     - R9
   * - bias alone, final unit current at both supply ramps (signoff/bias.toml)
     - 150 nA to 450 nA
     - 205 nA
     - ss_cold, 1 us ramp
     - layout
     - R9
   * - drv alone, P to PB crossing skew with lumped gate loads (signoff/drv.toml)
     - at most 1 ns
     - 0.123 ns
     - ff_hot
     - layout
     - R9
   * - whole extracted IP, written level against read level, with the tubs added (signoff/washold_top.toml, function_tt)
     - at most 5 mV
     - 0.489 mV
     - tt
     - layout
     - R9

Figures of the model, each the worst over the five corners at 70 C. The transistor droop of the same run stands beside the model's.

.. list-table::
   :header-rows: 1
   :widths: 36 14 14 18 12 6

   * - figure
     - model
     - transistors
     - where
     - from
     - run
   * - washold droop after 100 ms (k = 3)
     - 0.245 mV
     - 0.271 mV
     - ff_hot, 70 C
     - model, layout
     - R9
   * - TG reference droop after 100 ms (k = 1)
     - 24.6 mV
     - 24.6 mV
     - ff_hot, 70 C
     - model, layout
     - R9
   * - improvement over the TG, k = 2, 3 and 4
     - 24.5, 15.8 and 15.7
     - 15.1 at k = 3 (fs)
     - ss_cold, 70 C
     - model, layout
     - R9
   * - step on HOLD across the stored range (pedestal estimate)
     - 0.335 mV
     -
     - ff_hot, 70 C
     - model
     - R9
   * - kT/C on HOLD, a frozen error of each sample
     - 46.7 uVrms
     -
     - ff_hot, 70 C
     - model
     - R9
   * - read-path noise 0.5 Hz to 1 kHz (read noise estimate)
     - 7.31 uVrms
     -
     - ss_cold, 70 C
     - model
     - R9

Sections below that name R1 or R2 describe the netlists of those runs, before the default overlap, the measured dummy ends, the guards, the faster read buffer and the drawn buffers, bias and driver. Their figures are kept as records of those runs, and the rows above give the present design.

The droop model
---------------

The model treats the switch in hold as a ladder of k nodes from WIN to HOLD. Node j is fed by stage j from node j - 1 and drained by stage j + 1, and every inner node also carries its tub junction. WIN, node 0, sits at the hold-phase input. With the node voltages in a vector V and the Maxwell capacitance matrix C of the nodes, the model solves

.. math::

   C \frac{dV}{dt} = I(V), \qquad
   I_j = f_j(V_j,\ V_{j-1} - V_j) - f_{j+1}(V_{j+1},\ V_j - V_{j+1}) + I_{tub,j}(V_j)

Here f_j is the current that stage j delivers into its output node, against that node's level and the difference across the stage. HOLD also takes the read buffer's input current, and its diagonal entry takes the buffer's input capacitance at the stored level. Each node starts at the stored level plus its own opening step q_j / C_jj, where q_j is the charge that the opening edge leaves on it. At t = 0 the input moves from the stored level to the hold-phase level, which kicks the nodes by -C^-1 c_WIN (V_held - V_stored), where c_WIN holds each node's Maxwell entry to WIN. The droop is the change of HOLD from its start, so it counts the input step and leaves the pedestal out, as the droop bench does. An implicit Radau solver integrates the ladder with a relative tolerance of 1e-8 and an absolute tolerance of 2 nV.

For small differences the ladder shows where the droop of washold comes from. The N2 tub draws I_tub2 of about 0.38 pA at 70 C (R1), so N2 falls nearly linearly as I_tub2 t / C_N2, and HOLD follows through the conductance G3 of stage 3 as

.. math::

   \Delta V_{HOLD} \approx -\frac{G_3 \, I_{tub2} \, t^2}{2 \, C_{N2} \, C_{HOLD}}

This t^2 term is the floor of washold, while the TG droops linearly with t. Once the difference across stage 3 grows to a few Vt, its current and the droop bend below the t^2 line.

The parameters all come from the model bench (benches/model_bench.py), which runs ngspice at the run's corner and temperature on the same netlists as the other benches:

- the current of each stage in hold (stages 1, 2 and 3 of sw3 and the TG reference), from DC sweeps of the output node from -0.3 V to VDD+0.3 V in 50 mV steps and of the difference across the stage from 0 to 1 V both ways (to the rails for stage 1 and the TG)
- the current of each tub junction (sw3tubs) over the same levels, and the read buffer's input current and input capacitance from 0 to VDD
- the Maxwell capacitance matrix of sw3 with its tubs (WIN, N1, N2, HOLD) and of tgref (WIN, HOLD), from a small-signal run at mid-supply
- the charge that each stage's switch and dummies leave on its output node on the opening edge, on a 0.1 V grid of the stored level
- the output noise density of the read path from .noise, 0.5 Hz to 1 kHz

Every DC table is taken at a gmin of 1e-18 S with the series resistor of each cap_cmim raised to 1 GOhm, because its 18 S otherwise turns round-off on a 3 V node into fA. The ladder at k = 1 uses the tables of tgref, and the ladder at k = 3 those of sw3 with its measured matrix. k = 2 and k = 4 have no transistor circuit. Their ladders borrow the stage and tub tables of washold and spread its inner capacitance over k - 1 nodes, and the node next to HOLD keeps N2's tub and capacitance. At k = 2 that node carries all of N1 and N2.

The model leaves out:

- any dependence of the capacitance matrix on the node levels, since it is taken at one bias point
- the shape of the input ramp, which the model takes as a step at t = 0 while the bench ramps over 20 us
- charge that the opening edge shares other than with the stage's own output. The switch devices give that output half of their channel charge, and the dummies all of theirs.
- mismatch, since the tables come from one run without a seed
- everything that the simulation itself leaves out (see the limits below)

The agreement row divides the model's error at each point of the 3 x 3 grid by the larger of 25 % of the transistor droop and 50 uV, and takes the worst point at k = 3 and k = 1. In R1 it is 0.104 (ss_cold) to 0.205 (ff_hot), and washold sets it at every corner, since the TG's points alone give at most 0.018. For washold the model reads high by 1 % at ff_hot (0.135 mV against 0.134 mV) and by 8 % to 9 % at tt, ss_cold, sf and fs.

Stages from one to four
-----------------------

The improvement at k stages is the worst TG droop over the worst droop of the k-stage ladder, both after 100 ms at 70 C on the 3 x 3 grid, so k = 3 is the model's own tg_ratio.

.. list-table::
   :header-rows: 1
   :widths: 20 12 16 16 16 20

   * - corner
     - k = 1
     - k = 2, model only
     - k = 3, model
     - k = 4, model only
     - k = 3, transistors
   * - tt
     - 1
     - 29.0
     - 19.2
     - 19.1
     - 20.9
   * - ss_cold
     - 1
     - 26.3
     - 17.1
     - 17.1
     - 18.6
   * - ff_hot
     - 1
     - 97.4
     - 63.6
     - 56.7
     - 64.1
   * - sf
     - 1
     - 40.3
     - 26.8
     - 26.6
     - 29.3
   * - fs
     - 1
     - 24.9
     - 16.5
     - 16.4
     - 18.1

All figures are from R1. The transistor column divides the worst droop of tgref by the worst of washold in the same run.

In the model two stages beat three, by a factor of 1.50 to 1.53 at every corner, and a fourth stage gains nothing. The model shows why. The droop of HOLD is set by the node next to it, which its tub current pulls down and which then drives current through the last stage. At k = 2 that node carries both C0, 1.86 pF against the 1.17 pF of N2 at ff_hot in R1, and the same tub of about 0.38 pA, so it falls about 1.6 times more slowly than N2 does at k = 3. At the worst point of each ladder at ff_hot in R1, N2 falls 29.5 mV in 100 ms at k = 3 and HOLD 0.135 mV (stored and hold-phase 0.2 V), while the inner node at k = 2 falls 23.4 mV and HOLD 0.088 mV (stored 3.4 V, hold-phase 0.2 V). A third or fourth stage adds an N1 tub and splits N1's capacitance, but leaves the node next to HOLD as it is.

Three stages were chosen when stage 1's GIDL was taken as the source of the droop, and each added stage divides its effect. With N1 at 0.2 V and the input at VDD-0.2 V, stage 1 pumps 17 fA (ss_cold) to 77 fA (sf) into N1 at four corners and 0.33 pA at ff_hot, against the 0.38 pA of the N2 tub, so the tub is the larger source everywhere. We have not drawn or simulated a two-stage switch, so this prediction has not been checked against transistors.

Droop after 1 s
---------------

``make error-map`` solves the model at k = 3 for 1 s over the stored and hold-phase levels from 0.2 V to VDD-0.2 V in steps of about 0.2 V, at every corner at 37 C and 70 C, from a fresh run of the model bench. Its record, doc/records/error_map.txt, lists the worst point of each run, the map of the worst corner at each temperature and every run that failed. In R2 no run failed, and the worst points are:

.. list-table::
   :header-rows: 1
   :widths: 16 20 20 22 22

   * - corner
     - 37 C
     - where (stored, hold-phase)
     - 70 C
     - where (stored, hold-phase)
   * - tt
     - -12.4 uV
     - 3.1 V, 0.2 V
     - -27.5 mV
     - 3.1 V, 0.2 V
   * - ss_cold
     - -5.9 uV
     - 1.0 V, 0.2 V
     - -17.9 mV
     - 2.8 V, 0.2 V
   * - ff_hot
     - +58.9 uV
     - 0.2 V, 3.4 V
     - -40.8 mV
     - 3.4 V, 0.2 V
   * - sf
     - -14.7 uV
     - 3.1 V, 0.2 V
     - -28.6 mV
     - 3.1 V, 0.2 V
   * - fs
     - -10.9 uV
     - 3.1 V, 0.2 V
     - -26.6 mV
     - 3.1 V, 0.2 V

The locked row droop_1s_37c is judged on the transistors by the droop1s bench, 28.5 uV at ff_hot in R1, on its own 3 x 3 grid. The model's worst at 37 C, 58.9 uV at ff_hot, lies at a stored 0.2 V, where HOLD rises instead of falling, the direction in which stage 1 pumps N1 at 70 C. Above that row the map at 37 C changes by up to 18.7 uV from one stored level to the next at ff_hot (+2.2 uV at 3.2 V, -16.5 uV at 3.4 V) and by up to 7.2 uV at the other corners, while it moves by at most 2.6 uV with the hold-phase input. At 37 C the N2 tub draws about 6 fA, 54 to 64 times less than at 70 C, and stage 3 passes 0.08 fA to 0.8 fA at a difference of 20 mV (R2). We take the jumps to come from tables that do not resolve currents that small from one level to the next, but have not tested that. The same run checks the model at 37 C only loosely. After 100 ms the model's worst at k = 3 is 0.21 uV to 0.47 uV against 1.17 uV to 3.20 uV of the transistors, 2.5 to 15 times lower, and the agreement stays at 0.017 to 0.060 only because both lie far under its floor of 50 uV (R2). After 1 s the model's worst, 58.9 uV, is about twice the 28.5 uV of the droop1s bench. At 37 C the map therefore gives the order of the droop, and neither its shape nor a figure to sign off. The map at 70 C runs far beyond the longest hold of 150 ms, since the inner nodes part by more than our 200 mV after about 200 ms, and shows the trend only: the N2 tub pulls the whole chain down, least at a stored 0.2 V where stage 1 pumps against it.

Guarded hold
------------

With GUARD high the driver closes two guard switches in hold, once stage 1 has opened. SG2 joins VOUT to N2 and SG1 joins N2 to N1, so N1 and N2 sit at VOUT, which is HOLD plus the read buffer's offset Vos. Stage 3 and every junction on HOLD then see only Vos, and HOLD drifts linearly:

.. math::

   \Delta V_{HOLD} = \frac{(G_3 + G_j) \, V_{os} \, t}{C_{HOLD}}

Here G3 is the conductance of stage 3 near zero bias, Gj that of the junctions on HOLD in the N2 tub, and C_HOLD about 2.3 pF with the read buffer's input. The read buffer supplies stage 1's leakage and both tub currents. On the track edge the guard opens before stage 3 closes (guard_gap). GUARD low gives the passive hold of the specification, in which every locked row is judged.

The guarded droop follows Vos and G3, so the rows that depend on them run 30 mismatch samples at ff_hot, where stage 3 conducts most. A run without mismatch has only the systematic offset, 0.02 mV to 0.09 mV at ff_hot, and reads many times too small. Over the 30 samples at ff_hot and 70 C the droop after 100 ms is about 15 uV per mV of offset at a stored 0.2 V, 6 uV at VDD-0.2 V and 2 uV at mid-range (gdroop, R3). At 0.2 V that makes G3 + Gj about 0.35 pS. VOUT - HOLD in these samples has a sigma of about 1.0 mV at 0.2 V and reaches 2.93 mV, about twice the 1.49 mV sigma of the offset_sigma row, so three sigma of that row would give about 68 uV after 100 ms and 0.67 mV after 1 s.

Rows of our own for the guarded hold, from R9. Where the row names no seeds, worst is over the five corners without mismatch.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 20 12 6

   * - row
     - limit
     - worst
     - where
     - from
     - run
   * - guarded droop after 100 ms over stored 0.2 V, mid and VDD-0.2 V by hold-phase input at both ends (guard_droop)
     - at most 0.1 mV
     - 16.1 uV
     - fs, 70 C
     - layout
     - R9
   * - guard_droop over 30 samples at ff_hot (guard_droop_mismatch)
     - at most 0.1 mV
     - 36.8 uV
     - ff_hot, 70 C
     - layout
     - R9
   * - guarded droop after 1 s at the two points of the largest floor, 30 samples (guard_droop_1s)
     - at most 1 mV
     - 0.324 mV
     - ff_hot, 70 C
     - layout
     - R9
   * - the same at 37 C (guard_droop_1s_37c, stretch)
     - at most 0.2 mV
     - 0.143 mV
     - ff_hot, 37 C
     - layout
     - R9
   * - TG over guarded droop at each stored level, smallest level (guard_ratio_level)
     - at least 10
     - 68.9
     - ss_cold, 70 C
     - layout
     - R9
   * - guard_ratio_level over 30 samples at ff_hot (guard_ratio_level_mismatch)
     - at least 10
     - 28.6
     - ff_hot, 70 C
     - layout
     - R9
   * - step on HOLD when GUARD rises or falls after a passive hold of 150 ms (guard_toggle). Blocks joined by wiring estimates; on the drawn top the falling edge also moves HOLD, through the coupling of PGB, and the step is larger.
     - at most 50 uV
     - 36.5 uV
     - ff_hot, 70 C
     - layout
     - R9
   * - written level against read level with GUARD high (function_guard)
     - at most 5 mV
     - 0.359 mV
     - fs
     - layout
     - R9
   * - largest abs(N2 - VOUT) while tracking full-range steps, GUARD high (vout_drop_guard)
     - at most 300 mV
     - 256 mV
     - fs
     - layout
     - R9
   * - read-buffer phase margin with the guards closed (rbuf_guard_pm)
     - at least 45 deg
     - 51.1 deg
     - ff_hot
     - layout
     - R9

The rising edge of GUARD moves HOLD by 15.5 uV to 18.1 uV at a stored 0.2 V and 22.9 uV to 26.9 uV at VDD-0.2 V, after N2 has fallen 37 mV to 48 mV below VOUT in the passive hold. vout_drop reads 620 mV (ss_cold) to 663 mV in either mode, on the falling full-range steps (see Open rows). With GUARD high the function error is within 1 uV of the passive mode at every corner.

The final guard layout, with longer guard PMOS, changes these figures little except the toggle step (R5, ff_hot unless named). guard_droop reads 1.21 uV and guard_ratio_level 927. guard_droop_1s reads 0.431 mV and guard_droop_1s_37c 0.206 mV over the 30 samples, again at sample 30. guard_toggle reads 27.7 uV (ss_cold) to 37.2 uV (ff_hot), where N2 ends 51.8 mV below VOUT at VDD-0.2 V. function_guard reads 0.297 mV, vout_drop 663 mV and rbuf_guard_pm 57.2 deg. The mismatch runs of gdroop and the other corners of gdroop, func and stability were not repeated on this layout.

The model holds N1 and N2 at HOLD + Vos and integrates HOLD on stage 3's table at a difference of Vos, with the read buffer's input current. That table holds the stage 3 channels and every junction on HOLD in the N2 tub. HOLD's capacitance leaves out its couplings to N1 and N2, which move with it. The model bench prints the worst guarded droop over the stored range at three sigma of offset, 4.47 mV of either sign, as guard_100ms_uv and guard_1s_uv, with no row. In R5 it gives 70.1 uV after 100 ms and 702 uV after 1 s at 70 C, and 32.9 uV and 329 uV at 37 C. The slope of the transistors in R3 gives 68 uV after 100 ms at 70 C for the same offset, and gdroop1s in R3 gives 0.205 mV after 1 s at 37 C for 2.87 mV, which scales to 0.32 mV at 4.47 mV.

In R9 the model bench takes three sigma as 3.75 mV, three times the offset sigma of R6, and gives 57.7 uV after 100 ms and 578 uV after 1 s at ff_hot and 70 C. Over the 30 samples at ff_hot the transistors give 36.8 uV after 100 ms and 0.324 mV after 1 s at 70 C, and 0.143 mV after 1 s at 37 C. Without mismatch the guarded droop after 100 ms is largest at fs in R9 (16.1 uV), against 4.08 uV at ff_hot in R8, where the buffers came from their schematics.

The guarded droop grows as t and the passive one faster, so the guard pays after some hold time. ``make guard-record`` writes passive and guarded droop side by side at 0.1 s, 0.3 s, 1 s and 3 s at ff_hot, 37 C and 70 C, stored 0.2 V and VDD-0.2 V, for the two samples of largest offset of either sign, into doc/records/guard_hold.txt, with the hold time where the guard starts to pay. Its run at commit beb569a, on the final guard layout of R5, finds that the guard pays at or before 0.1 s at 70 C at both levels in both samples, and from about 0.33 s at 37 C. The latest case is a stored 0.2 V in the sample of positive offset (2.87 mV at 37 C), where the passive droop after 0.1 s is only 9.5 uV against 20.1 uV guarded. After 3 s at 70 C the guarded droop is at most 1.29 mV, against 9.3 mV to 227 mV passive. In R5 the model's curves cross near 17 ms at ff_hot and 70 C, with three sigma of offset.

.. figure:: plots/guard_time.png

   Droop against hold time at ff_hot and 70 C from the model, passive (k = 3), guarded at three sigma of offset and the TG reference, each at its worst point after 100 ms. Made from R5.

Pedestal
--------

The opening edge leaves charge on each node, and the step it makes on HOLD is the pedestal. The pedestal bench writes 0.2 V, 25 %, 50 % and 75 % of the stored range and VDD-0.2 V, and measures the step on HOLD 5 us after each hold edge. The worst is 0.438 mV at ff_hot in R1, and 0.468 mV over 30 mismatch samples at tt. The model divides the charge that stage 3 leaves on HOLD by HOLD's total capacitance with the read buffer's input. It estimates 0.309 mV at ff_hot in R1, 30 % below the bench. ff_hot is the only corner where the two share a temperature (70 C), because the model's tables are at 70 C and the pedestal bench runs at each corner's own temperature.

kT/C and read noise
-------------------

kT/C on HOLD is a frozen error of each sample. It does not change during the hold and lies outside the read_noise row by that row's definition. The model takes sqrt(kT / C) with HOLD's total from the measured matrix plus the median input capacitance of the read buffer, which gives 43.2 uVrms (ss_cold) to 47.2 uVrms (ff_hot) at 70 C in R1. The spread follows the cap_cmim corner.

The read noise is an estimate from .noise, because ngspice has no periodic noise analysis. The noise bench holds the switch open with HOLD as a static node, kept near mid-supply at DC by noiseless keepers, and integrates the output density of the read buffer from 0.5 Hz to 1 kHz. The read_noise row reads 7.26 uVrms at ff_hot in R1, at each corner's own temperature. The model integrates the density of its own .noise run as a power law between points and reads 7.23 uVrms (ff_hot) to 7.93 uVrms (ss_cold) at 70 C in R1.

Plots
-----

The plots of curves are made by ``make datasheet-plots`` (model/plots.py) from one run folder and from the table that ``make error-map`` leaves in build/error_map.csv, and each title names its run. The plot of the guarded hold is in the section of that name, and the pictures of the layouts are under Layout.

.. figure:: plots/droop_time.png

   Droop against hold time at 70 C at each corner. The lines are the model at k = 3 and k = 1, each at the grid point where the model droops most, and the markers are the transistors at 10 ms, 30 ms and 100 ms at the same point. Made from R1.

.. figure:: plots/error_map.png

   Model droop after 1 s over the stored and hold-phase levels at 37 C and 70 C, for the worst corner at each temperature, ff_hot at both. Made from R2. Each temperature has its own colour scale.

.. figure:: plots/improvement.png

   Improvement over the standard gate for k = 1 to 4 at each corner, from the model, with the transistors' ratio of k = 1 to k = 3 beside it. k = 2 and k = 4 are model only. Made from R1.

.. figure:: plots/pedestal.png

   Step on HOLD against the stored level at each corner, from the pedestal bench at each corner's own temperature, and the model's estimate from its tables at 70 C. On the bench HOLD falls at the opening edge at every level, and the pedestal rows judge the size of the step. Made from R1.

Layout
------

Every block is drawn by a short Magic script in layout/ with the kit's device generators, and layout/washold.tcl places the five blocks of washold and joins the top nets on fixed tracks inside a ring of VDD (Metal5, inside) and VSS (outside). The phases run on eight Metal4 tracks between the driver and the switch, and VOUT, HOLD and the guard drive stay clear of SAMPLE and the phases. The input pairs of both buffers are common-centroid (a 2 x 2 cross for the PMOS pair, ABBA for the NMOS pair), with dummies at the row ends, and tests/test_buffer_layout.py checks from the GDS that each matched set shares its centroid within 0.1 um and its orientation. The bias interleaves its K = 4 units around the unit device, and each phase pair of the driver is drawn side by side with its outputs on matching tracks.

layout/extract.tcl extracts each drawn cell and the whole top flat, for capacitance only, with the kit's default overlap on every transistor and both ends of each shorted dummy measured. It moves the capacitance of each rppd body onto the resistor's ends, less its part to VSS, which the kit's model carries, and it merges the parallel pieces of each drawn device into the multi-finger device they form (design notes, Layout). The tub junctions of sw3, which Magic does not extract, stay a schematic subcircuit (cells/sw3tubs.spice) beside the extracted switch, and benches/with_tubs.py adds them to the extracted top.

Areas are bounding boxes, and the wiring is the capacitance that signoff's pex reports for each cell, each from its own configuration (R9).

.. list-table::
   :header-rows: 1
   :widths: 22 26 18 18 16

   * - cell
     - size
     - area
     - wiring
     - share of the IP
   * - washold, the whole IP
     - 247.3 um x 268.2 um
     - 66,314 um2
     - 2346 fF
     - 100 %
   * - drv
     - 183.5 um x 88.1 um
     - 16,162 um2
     - 488 fF
     - 24.4 %
   * - rbuf
     - 116.8 um x 100.9 um
     - 11,789 um2
     - 702 fF
     - 17.8 %
   * - wbuf
     - 98.0 um x 104.1 um
     - 10,202 um2
     - 619 fF
     - 15.4 %
   * - sw3
     - 95.5 um x 41.0 um
     - 3,912 um2
     - 88.8 fF
     - 5.9 %
   * - bias
     - 76.2 um x 35.8 um
     - 2,724 um2
     - 104 fF
     - 4.1 %
   * - tgref (comparison only, not in washold)
     - 52.8 um x 64.1 um
     - 3,386 um2
     - 18.8 fF
     - not in the IP

The blocks take 67.5 % of the IP, and the rest is the top's tracks and ring. CH, a 36.46 um square cap_cmim of 1,329 um2, takes 34 % of sw3, and the whole switch with its C0 and CH is 5.9 % of the IP. The two buffers and the driver hold most of the area, the driver through its eight phase and four delay capacitors.

.. figure:: plots/washold_layout.png

   The whole washold, drawn by layout/washold.tcl from the blocks below: the driver at the bottom, the switch above its right half with the bias to its left, and the write and read buffers on top. Made by ``make plots``.

.. figure:: plots/sw3_layout.png

   sw3, the three-stage switch with its tubs and guards, drawn by layout/sw3.tcl. Made by ``make plots``.

.. figure:: plots/wbuf_layout.png

   wbuf, the write buffer, drawn by layout/wbuf.tcl. Made by ``make plots``.

.. figure:: plots/rbuf_layout.png

   rbuf, the read buffer, drawn by layout/rbuf.tcl. Made by ``make plots``.

.. figure:: plots/bias_layout.png

   bias, the beta multiplier with its two rppd resistors, drawn by layout/bias.tcl. Made by ``make plots``.

.. figure:: plots/drv_layout.png

   drv, the switch driver, drawn by layout/drv.tcl. Made by ``make plots``.

.. figure:: plots/tgref_layout.png

   tgref, the standard transmission gate of the reference, drawn by layout/tgref.tcl. Made by ``make plots``.

Limits of the simulation
------------------------

- The kit's HV NMOS card has GIDL switched off, so NMOS GIDL is not simulated. The PMOS GIDL of stage 1 is simulated and sized for.
- No bipolar action of the tubs is modelled. A tub junction that is forward biased would act as a vertical bipolar to the substrate, which the junction model does not show. The rows inner_drop and inner_hold keep every tub junction off, and the longest hold of 150 ms at 70 C keeps inner_hold under 200 mV.
- The droop of the TG reference includes a step of 0.12 mV to 0.17 mV across the hold-phase input ramp, which 0.22 fF between WIN and HOLD in its layout carries. washold's step is 3.7 uV to 8.9 uV (both R1).
- Every HV MOS runs on the kit's default overlap (pre_layout=1), extracted netlists included. pre_layout=0 would cut the GIDL of each HV PMOS about three times, and the 1 s row at ff_hot and 37 C was met only that way (28.5 uV in R1 against 2106 uV in R6).
- Each cap_cmim's series resistor is raised to 1 kOhm in the droop decks and to 1 GOhm in the DC tables of the model, to keep round-off out of the fA currents.

Open rows
---------

In R9 every configuration ends SIGNOFF PASS. Three items stand in signoff/pending, each with its reason:

- The rule rows are judged by tests/test_rules.py, because signoff voids a command bench that reads no netlist of its own and our rule script reads only the GDS. No drawn cell, the whole top included, has an LU.b or wide-line spacing violation in R9.
- tg_ratio_level, a stretch row of our own, misses at 4.29 (ff_hot) to 8.15 (ss_cold) in R9 at VDD-0.2 V, where the floor of washold is the N2 tub current through stage 3. The locked tg_ratio divides the worst droop of one circuit by the worst of the other and is met. One attempt has been made on the passive hold, and the guarded hold reaches 68.9.
- droop_1s_37c, a stretch row of the specification, misses at 2054 uV at ff_hot and 37 C on the kit's default overlap, where stage 1's GIDL pumps N1 at a stored 0.2 V. It read 28.5 uV in R1 only because the extraction then wrote pre_layout=0. In R9 every corner gave a value at 37 C, 21.3 uV to 50.5 uV away from ff_hot. The guarded hold gives 0.143 mV in the same case over 30 samples. This is the first attempt on the default overlap.

The pedestal bench at sf, which stopped in R6 on the driver's stage 1 ramp, runs through since the ramp comes from the bias mirrors (design notes, Driver). vout_drop, which read 620 mV to 663 mV in R3 and 284 mV in R6, reads 256 mV (fs) in R9, the stage 1 skew 0.291 ns (sf) and the read buffer's margin with the guards closed 51.1 deg (ff_hot), after the drawn read buffer's output stacks were sized at a quarter of the output devices (design notes, Buffers). guard_droop_1s_37c is met at 0.143 mV.

The acquisition goal of 15 us is not reached: settle reads 30.3 us at ss_cold in R9, and two recorded sizing attempts on the write buffer were not kept (design notes, Buffers). The goals of 1.0 mV for the offset sigma and 5 uVrms for the read noise were not attempted on the drawn read buffer, which reads an offset sigma of 1.25 mV and 7.01 uVrms at ff_hot.

The model bench now takes three sigma of offset as 3 x 1.25 mV, from the offset_sigma row of R6, and gives 57.7 uV after 100 ms and 577 uV after 1 s at 70 C for the guarded hold. It leaves rel_err out where no grid point droops by more than 10 uV, as at 37 C, so ``make error-map`` can run there again. It has not been rerun since R2, nor has ``make guard-record`` since commit beb569a.

The model predicts that two stages would beat three (see Stages from one to four). No two-stage switch has been drawn or simulated, so that prediction is unchecked.
