Design review
=============

The plan was reviewed twice before design work, by readers who took no part in it and had only the requirements and the plan. The first review worked cases by hand and from one operating point of the kit's devices at 70 C. The second worked cases from the plan's own figures and simulated nothing. Every case below held for the plan as written, and the plan was changed to fix it. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - With NMOS bodies on VSS, the stage 3 drain and its dummy put about 23 fA of sidewall trap-assisted tunnelling on HOLD at 70 C at every corner. That floor alone uses most of the droop limit and misses the 1 s row by a factor of 15 to 23.
     - high
     - Stages 2 and 3 sit in isolated tubs tied to N1 and N2, so no diffusion on N1, N2 or HOLD faces a rail. The kit's isolbox stands for the tub junctions in the top cell.
     - droop and droop_1s_37c rows; leak bench at tt and ff_hot, 70 C, with 0.2 V and VDD-0.2 V nodes (doc/records/review_runs.txt); the droop bench prints the net current seen on HOLD, N1 and N2
   * - DR-2
     - The same floor is shared by the TG reference, so the ratio falls to about 3 at ss_cold and 5 at fs against a limit of 10.
     - high
     - as DR-1
     - tg_ratio row at every corner
   * - DR-3
     - The plan had no GIDL line. Stage 1's PMOS pumps N1 with 0.5 pA at tt and 4 pA at ff_hot, and each inner PMOS acts as about 1 pS. HOLD moved about 7 mV in 100 ms at ff_hot with the first sizes.
     - high
     - Narrow, long PMOS in every stage (0.15 um wide in stages 1 and 3 of the first cut), a larger C0, and sizes set by droop = I1 G2 G3 t^3 / (6 C0^2 CH)
     - droop row at ff_hot; leak bench figures of stage 1 and the inner stages (doc/records/review_runs.txt)
   * - DR-4
     - Acquisition was budgeted as small-signal settling. Weak-inversion buffers of 100 kHz slew 2 V in about 45 us and settle in 52 us to 70 us.
     - high
     - Slewing plus settling is budgeted, with at least 0.15 V/us in both buffers at ss_cold from a small compensation capacitor
     - settle row at every corner; the acq bench prints the slewing and settling parts
   * - DR-5
     - When the input moved during hold and stage 1 closed first, N1 jumped by 1 V to 3 V while N2 and HOLD stayed, forward-biasing the tubs (a vertical bipolar that the junction model does not show).
     - high
     - Stages close in the order 3, 2, 1, the closing edge of stage 1 is slowed (about 7 us in the first cut), and the write buffer's output current is bounded at about 1.5 uA
     - own row inner_drop (func.inner_drop_mv at most 300 mV) at every corner; the func bench at ff_hot and ss_cold steps the input by 3.2 V and 2.6 V both ways (doc/records/review_runs.txt)
   * - SR-1
     - With the plan's ff_hot figures (I1 = 4 pA, G = 1 pS, C0 = 0.25 pF) the ladder gives 4 mV to 5 mV of droop, and 4 pA for 100 ms moves N1 by up to 1.6 V, which forward-biases stage 2's tub junction to N2. The 0.3 V inner-drop row looks only at tracking and misses it.
     - high
     - C0 and stage 1 resized with the nonlinear circuit at ff_hot, the area budget relaxed, and a limit on the neighbour difference throughout hold
     - droop row at ff_hot; own row inner_hold (droop.inner_hold_mv) at every corner
   * - SR-2
     - No row made the buffers reach the ends of the stored range. A read buffer that saturates at 2.65 V at ss_cold would pass a pattern of 0.5 V to 2.5 V, and the largest step in the pattern was 2 V against the hazard of VDD-0.4 V.
     - medium
     - The func pattern writes 0.2 V, VDD-0.2 V and VDD/2 at every corner, with full-range steps both ways after hold, and compares VOUT with the written input
     - function and function_tt rows; inner_drop row

Notes that changed nothing:

- The supply split, the switch area, the offset device areas, the pedestal with half-charge dummies, the read buffer's phase margin on 5 pF and the on-resistance at ss_cold were worked and found sound.
- kT/C on 2 pF is 46 uVrms at 27 C. It is a frozen error of each sample and lies outside the read_noise row by that row's definition.
- The kit's HV NMOS card has GIDL switched off, so NMOS GIDL is not simulated.

The first cut moved away from the reviewed plan in three places, each recorded in the design notes: C0 is 0.75 pF on N1 and 1.25 pF on N2, stage 3 is long and narrow (NMOS 0.3/3 um, PMOS 0.15/4 um), and the closing ramp of stage 1 is about 7 us rather than 1 us. 
Review of the first cut
-----------------------

The first cut was read by one reviewer who had no part in it, with the specification, every cell, bench and design note, and one run of the droop bench at ss_cold and 70 C with the TG reference's droop printed at each grid point. A second reading of the benches found two measurement faults, each checked with a short ngspice deck. No limit was eased. The figures in the last column are from the schematic, signoff sim with no mismatch, unless they name a CI run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - RV-1
     - The droop window opened at 40 us, after the hold-phase input had ramped (12 us to 32 us), so any step that WIN couples onto HOLD was never counted. At ff_hot about 1.1 fF of WIN-to-HOLD coupling would use the margin left above the droop.
     - high
     - The window opens 1 us after the hold edge, before the input moves, and lasts 100 ms from there. The step across the input ramp is printed for washold and the TG.
     - droop row; droop.feedthrough_mv and droop.tg_feedthrough_mv (washold 3.7 uV to 8.9 uV, the extracted TG 117 uV to 173 uV, CI run of 017642f); tests/test_droop_measure.py
   * - RV-2
     - tg_ratio divides the TG's worst droop (at 0.2 V) by washold's worst (at VDD-0.2 V). Level by level the TG droops only 3.8 to 5.8 times more at 2.8 V at ss_cold.
     - high
     - The locked tg_ratio keeps its definition. The droop bench prints the smallest ratio over the stored levels at 10 ms, 30 ms and 100 ms, and our own stretch row tg_ratio_level asks for at least 10. README states the ratio level by level.
     - tg_ratio_level, open at 4.37 (ff_hot) to 9.06 (ss_cold) with both gates extracted
   * - RV-3
     - A SAMPLE pulse of 1 us to 2 us closes stages 3 and 2 while the slow ramp has not closed stage 1, so HOLD shares charge with N1 and N2 and the new input is lost.
     - medium
     - A minimum track time in the ports table, and a short-pulse case in the function bench
     - func.track_min_us, func.short_moved_mv; own row track_min
   * - RV-4
     - inner_hold was judged at 100 ms only. At ff_hot N1 and N2 part by 200 mV after about 0.2 s.
     - medium
     - The longest hold is 150 ms at 70 C, and inner_hold is judged over that hold
     - longhold bench; inner_hold row (160.7 mV at ff_hot)
   * - RV-5
     - A control-mode meas keeps 7 significant digits, so a droop taken as the difference of two meas results on a 3 V node resolved 1 uV, and the tolerance record read 0.00 %.
     - medium
     - Each drift is taken on the node less its first vector value and printed with 4 significant digits
     - make droop-tol (doc/records/droop_tolerance.txt); tests/test_droop_measure.py
   * - RV-6
     - bias_startup divides the bias current by its own final value, so a bias that stays in its zero state reads 0 us and passes.
     - medium
     - Our own row bias_current on the final unit current at both ramps, and the signed start time printed beside start_us
     - bias_current row; a run with the start-up device removed read 0.027 nA or less

Review of the drawn switch and the model
----------------------------------------

The drawn switch, its extraction, the model and its bench were read by one reviewer who had no part in them. The reviewer measured the diffusions on HOLD from the GDS, ran one HV PMOS at both overlap settings, and ran the droop bench three times at ss_cold and 70 C. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - RV-7
     - layout/extract.tcl wrote pre_layout=0 on every device. On the HV PMOS that shortens the gate overlap from 34.7 nm to 10.7 nm, and PSP scales GIDL with it, so one PMOS of stage 1's size leaks 0.180 pA instead of 0.575 pA at 37 C (ff). The 1 s row at 37 C was met only this way, and inner_hold, the longest hold and the model's tables were about three times optimistic.
     - high
     - Every transistor of the extracted netlists keeps the kit's default overlap, as in the schematics. The longest hold at 70 C is restated, and the 1 s row at 37 C is back in the pending list with its figure.
     - tests/test_extracted.py fails on an sg13_hv_pmos with pre_layout=0 in any simulated netlist; droop, droop1s, longhold and the model bench rerun (the 1 s row at 37 C now reads over 1.6 mV at ff_hot and stands in signoff/pending); inner_hold through 150 ms at 70 C
   * - RV-8
     - The extraction wrote a zero area for the second terminal of each shorted dummy. On HOLD the far ends of the stage 3 dummies, 47 % of HOLD's junction, were dropped, and droop read about 15 % low at ss_cold.
     - medium
     - The extraction measures each dummy's second diffusion from the drawing and writes its area and perimeter. The schematics follow the drawing.
     - tests/test_extracted.py compares the N+ and P+ junction on HOLD in both extracted netlists with the diffusion on HOLD measured in the GDS within 5 %, and catches the old lines kept in tests/cases; droop row at every corner
   * - RV-9
     - model_agreement divides each error by the larger of 25 % and 50 uV. Every washold point lies below 200 uV, so a model that returned zero droop would score 0.87 at ss_cold and pass.
     - medium
     - The locked row stays. Our own row model_relative holds the k = 3 relative error at 25 % at every grid point above 10 uV, at every corner, and the bench prints each point's error.
     - model_relative row (model.rel_err at most 0.25 at 70 C, every corner); tests/test_model_bench.py feeds a zero-droop model with points in the ss_cold range and sees the figure reach 1.0

Review of the guarded hold
--------------------------

The guarded hold changes the architecture, so its plan was read before any design work by one reviewer who had no part in it, with the specification, the plan and the landed design. The reviewer worked by hand from the landed figures and the kit's HV PMOS card. The plan was fixed after the review, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - GR-1
     - The plan budgeted stage 3's conductance at 0.15 pS and the guarded droop after 1 s at 37 C at 50 uV. At low stored levels that conductance is mostly GIDL of the stage 3 PMOS, which keeps about 0.6 of its 70 C value at 37 C. On the kit's default overlap the guarded droop after 1 s at 37 C comes to about 0.5 mV at three sigma of offset.
     - high
     - G3 is budgeted at each temperature on the default overlap. The guarded 1 s figure at 37 C is a stretch of 0.2 mV, and the datasheet gives passive and guarded droop against hold time with the hold time where the guard starts to pay.
     - guard_droop_1s and guard_droop_1s_37c rows (gdroop1s, 30 samples at ff_hot); the leak bench's g3_ps at 37 C and 70 C; make guard-record (doc/records/guard_hold.txt) and the datasheet's plot of droop against hold time
   * - GR-2
     - The 30 mismatch seeds run at tt, where G3 is two to three times smaller than at ff_hot, and their largest offset is about 2.2 sigma. A factor of three in G3 could pass unseen.
     - medium
     - Every guarded row that depends on the offset runs its 30 seeds at ff_hot, and the datasheet adds the droop at three sigma from G3 and the offset's sigma.
     - guard_droop_mismatch, guard_droop_1s, guard_droop_1s_37c and guard_ratio_level_mismatch run 30 samples with corners = ["ff_hot"]; the model bench prints the guarded droop at three sigma of offset
   * - GR-3
     - With a guard from VOUT to N1, VOUT diffusions sit in both tubs. While tracking a full-range step N1 - VOUT and N2 - VOUT reach 0.4 V to 0.6 V and forward-bias VOUT's P+ in the ring, which inner_drop does not see.
     - low
     - SG1 joins N2 to N1, so VOUT enters the N2 tub only, and our own row holds N2 - VOUT to 300 mV while tracking.
     - vout_drop and vout_drop_guard rows (func.vout_drop_mv at most 300 mV at every corner in both modes). They first read 620 mV to 663 mV, and a faster read buffer with a slower stage 1 ramp brought them under the limit (design notes, Buffers)
   * - GR-4
     - The guards enlarge both tubs, and the N2 tub current sets the passive floor, so droop, tg_ratio and the longest hold move with them in the mode that the locked rows judge.
     - low
     - The tubs are sized with the guards before layout, and SG2 shares stage 3's N2 diffusion. The passive rows and the longest hold are rerun on the redrawn switch.
     - cells/sw3tubs.spice holds the drawn tubs with the guards (N1 +14.5 %, N2 +7.3 %) and tests/test_sw3_layout.py compares them with the GDS; droop, tg_ratio and longhold rerun on the redrawn switch
