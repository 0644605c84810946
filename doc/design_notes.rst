Design notes
============

Each entry is a failure met while building washold, with its cause and the fix. Figures are from the schematic unless an entry says otherwise, and name the bench and corner that made them.

Switch
------

- **GIDL of stage 1 charged a small C0.** The first cut (C0 0.25 pF, stage 1 PMOS 0.3/0.9 um) drooped 2.9 mV at ff_hot and 70 C, and N1 ended 0.29 V from N2, in a development droop deck that drove sw3 from sources. Stage 1's PMOS, with gate and well on VDD and N1 near 0.2 V, pumps about 1.9 pA into N1 there. We narrowed that PMOS to 0.15 um, which halves its GIDL, and raised C0 to 0.75 pF on N1 and 1.25 pF on N2. The area of the C0 cells is now about that of CH, well above the 35 % first budget, which we gave up.
- **Tub leakage to the substrate was not in the budget.** The kit's deep n-well diode has an area recombination term of about 8 fA/um2 at 70 C, nearly the same at every corner, so the tubs draw about 0.30 pA (N1, 6 x 5 um) and 0.46 pA (N2, 11 x 5.5 um) in the leak bench. Through stage 3 this sets a droop floor that is shared by no TG and limits the ratio at ss_cold and fs. We lengthened stage 3 (NMOS 0.3/3 um, PMOS 0.15/4 um), moved more of C0 to N2, kept the tubs small and shared the HOLD diffusion of each stage 3 device with its dummy. A tub of 12 x 10 um would drop the ratio to 8.5 at ss_cold.
- **Round-off in the cmim model gave false droop.** The 55 mOhm resistor inside each cap_cmim is an 18 S conductance, so double-precision round-off on a 3 V node appears as several fA on HOLD. Droop moved by 40 % to 60 % when the tolerances were tightened. The droop decks raise that resistor to 1 kOhm with alter (an RC of 2 ns, which left the pedestal unchanged at 0.31 mV), and the leak bench raises it to 1 GOhm for its operating point. Tightening reltol and abstol tenfold then moved the droop by at most 1.7 %.
- **A longer, narrower stage 3 PMOS (0.15/8 um) was tried and dropped.** It gained little ratio, left 3.8 mV of residual on N2 and raised the inner drop while tracking above 1 V.
- **A 1 us closing edge on stage 1 let the inner stages drop 1.2 V.** With the final switch (C0 near 1 pF, long stage 3) the func bench at tt gave inner_drop_mv = 1204 when the input had moved from 3.1 V to 0.2 V during hold. A gate ramp limits the current only while it passes the threshold, so the chain charged in a small part of the ramp. The P1 and P1B closing ramps are now about 6.8 us at tt, from starved devices into 0.6 pF, which brings the drop to 209 mV to 225 mV at tt, ss_cold and ff_hot and costs about 5 us of acquisition.

- **The write buffer's unbounded output current raised the inner drop.** With the slow stage 1 edge alone, the original class-AB write buffer still gave inner_drop_mv = 703 at tt. Six PB and six NB units in series with the output devices now bound the current at about 1.5 uA each way, of which 0.7 uA to 1.3 uA reaches the switch while the rest charges the compensation capacitors. Scaled replicas under the class-AB bias diodes keep the two control loops matched, because the limiters alone cut the idle current to about 0.5 uA. The drop is now 209 mV to 225 mV at every corner, at a cost of about 3.5 deg of write-buffer margin. Eight units gave 281 mV at ff_hot and were not kept.

- **The inner nodes part by 200 mV after about 200 ms at 70 C.** In a 400 ms washold-only droop deck at ff_hot, stage 1 pumps N1 at a stored 0.2 V while the N2 tub pulls N2 down. They part by 201.7 mV at 200 ms with the drawn tubs, while N2 stays above 0.12 V. We rate the hold at 150 ms at 70 C, and the longhold bench gives 160.7 mV there at ff_hot. On the extracted switch with the kit's default overlap (longhold bench, ff_hot, 70 C, signoff sim, pre_layout=1) the gap is 157.3 mV at 150 ms. The same deck generated for longer holds gives 182.5 mV at 180 ms, 197.8 mV at 200 ms and 211.8 mV at 220 ms, so the 150 ms rating stands.
- **A short track pulse writes part of the step.** Stages 3 and 2 close within 40 ns, but stage 1 takes about 7 us. A 2 us pulse in the func bench moved the output by 0.25 mV at ss_cold and by 139 mV of a 3.2 V step at ff_hot, where stage 1 begins to conduct early on its ramp. A full-range step needs at most 20.0 us (ss_cold), which the func bench checks with a 30 us pulse. A 30 us pulse fails steps that end inside the range at ss_cold, so the minimum track time is 50 us, the specification's acquisition time.
- **The TG ratio level by level stays under 10.** At VDD-0.2 V the TG droops only 3.1 (ff_hot) to 7.0 (ss_cold) times more than washold after 100 ms at 70 C, because the floor of washold there is the N2 tub current through stage 3. The ratio is above 16 at every corner at 10 ms. With both gates extracted (CI run of 017642f) the smallest ratio after 100 ms is 4.37 (ff_hot) to 9.06 (ss_cold). The stretch row tg_ratio_level is open after this one attempt.

Driver
------

- **Stacked starved devices stopped ngspice.** Four 85 um devices in series failed with "timestep too small" in the drv and func benches, because the stack's inner nodes float while it is off. One long device each side fixed it.
- **The stage 1 pair skewed by 0.64 ns.** The long starved gates loaded the inverter of the P path. A three-times inverter and a twice-size transmission gate in drvphase1 brought the skew back to 0.15 ns.
- **Opening edges came out at 0.5 ns and moved with the switch sizes.** Weak 0.6 um output devices into 55 fF of cmim now set them near 1.7 ns, independent of sw3.
- **The operating point failed in 2 of 30 mismatch samples at gmin = 1e-18.** The hold-side switch nodes float in hold. Every whole-circuit bench now starts in track, so the operating point has no floating node.
- **A three-input NOR for the guard phase stopped the operating point.** PG was first made as NOR(S0, D0, not GUARD), a static gate with three PMOS in series. The drv bench at tt (schematic, gmin 1e-18 S) then failed its operating point, the transient fallback included ("timestep too small"), while the same deck with an inverter in the NOR's place reached it by gmin stepping. The selection is now made by pass gates and single pull devices in drvguard, and guard_gap read 19.2 ns at tt.
- **The drv bench lost its operating point with the guards on its load.** On the extracted switch, gmin stepping and source stepping at 1e-18 S failed at tt and ff_hot, and at ff_hot the transient fallback stopped with "timestep too small". The deck now sets the driver's nodes to their track levels with .nodeset, and the operating point converges directly at tt, ss_cold and ff_hot, where guard_gap reads 15.8 ns to 23.8 ns.
- **Slow settling looked like static current.** The driver seemed to draw 155 nA because the slow ramp was still moving in the measured window. The windows were moved well after each edge.
- **Stage 1's starved devices kicked its phases past the rails.** The closing ramp of stage 1 came from a 0.3/240 um PMOS and a 0.3/638 um NMOS switched at their gates, 72 um2 and 191 um2 of gate. On the hold edge each one turned off and left its channel charge on its phase node, so P1 rose to 3.51 V and P1B fell to -0.43 V at sf, and ngspice stopped there with "timestep too small" 73 ns after the edge (pedestal at sf, CI netlists of d0b1601, found by dumping every driver node up to the stop). Channels that long also have transit times of several us, near the ramp itself, where a quasi-static model no longer holds. Each ramp now comes from a mirror of the bias current, 0.35 IU (1.4/4 um PMOS on PB, 0.7/4 um NMOS on NB), gated by a 0.5/0.45 um switch on the phase side. The mirror's drain rests at its rail while the switch is off, so nothing floats and only a few fF are shared on the closing edge. The driver now takes NB and PB. The closing ramp (10 % to 90 %, drv bench) is 17.7 us at tt, 13.8 us at ff_hot and 21.3 us at ss_cold. With the large gates gone the input devices of drvphase1 are three times drvinv, and the crossing skew fell from 0.98 ns to 0.19 ns at ff_hot (0.11 ns to 0.33 ns over the corners). The pedestal bench now runs through at sf with 0.353 mV, and vout_drop reads 254 mV to 263 mV at the five corners (func bench, signoff sim, schematic).

Buffers
-------

- **Miller capacitors on the output gates gave 57 to 60 deg on 5 pF.** The same capacitors moved to the sources of the summing-stage cascodes gave about 80 deg at the same bandwidth.
- **Tail current steering between the input pairs broke the operating point.** Steering for constant gm made the operating point fail at many levels and corners, and the silent fall-back to a transient operating point gave a false 58 uVrms of noise at ss_cold. The steering was removed. Mid-range now runs at twice the bandwidth, and 1.0 pF to 1.1 pF of compensation keeps the margin.
- **The bottom mirror set the offset.** Offset sigma was 1.8 mV at 0.2 V with the real bias, mostly from an 8/16 um mirror. The read buffer now uses a 10/20 um mirror with 32/16 um top sources. A 12/24 um mirror gave 1.34 mV but cost about 4 deg of margin.
- **A stray injection source corrupted the phase margin.** The read buffer's margin first read 10 deg, because the write buffer's current injection stayed on during the read-buffer runs and coupled in through the shared bias rails. Every injection source is now switched off after its own run.
- **Leakage set the noise bench's DC point near the rail.** With the switch in hold, leakage pulled N1, N2 and HOLD toward 0.2 V at DC. The noise bench holds them at mid-supply through noiseless 1 GOhm and 1 TOhm keepers.

- **The read buffer lagged HOLD on full-range steps while tracking.** vout_drop read 620 mV to 663 mV (see the entry under Benches). A signed rerun of the func deck at ff_hot and ss_cold (GUARD low, extracted switch, pre_layout=1) put the worst point 4 us after the track edge of the falling step, with N2 - HOLD = -61 mV and HOLD - VOUT = -602 mV at ff_hot (-46 mV and -573 mV at ss_cold). In the first microseconds stage 1 acts as a follower of its closing ramp: the chain dumps its charge into WIN, whose 2 pF of write-buffer compensation rises with the ramp, while the write buffer sinks its full bound. HOLD then falls at up to 0.74 V/us at ff_hot and 0.44 V/us at ss_cold, and the read buffer slews VOUT at 0.52 V/us and 0.30 V/us. Once the bound alone moves the chain, at about 0.37 V/us, VOUT catches up. N2 leads HOLD by up to 224 mV early on the step, so VOUT must stay within about 80 mV of HOLD there. We made three attempts, each on the func bench at ff_hot and ss_cold with GUARD low on the extracted switch, from a copy of the signoff deck with the cells edited.

  .. list-table::
     :header-rows: 1

     * - attempt
       - vout_drop ff_hot
       - vout_drop ss_cold
       - read-buffer margin, ff_hot (guards closed)
       - kept
     * - 1. compensation 0.75 pF (22.4 um square) in place of 1.1 pF
       - 385 mV
       - 441 mV
       - not run alone, 41.9 deg (37.4 deg) with the tails of attempt 2
       - no
     * - 2. tails 3 IU, summing stage 4 IU, every first-stage device and the class-AB control twice as wide, 1.1 pF
       - 338 mV
       - 370 mV
       - 48.7 deg (45.3 deg)
       - yes, with attempt 3
     * - 3. attempt 2 with the stage 1 starved devices 2.5 times as long (XMPP 0.3/240 um, XMBN 0.3/638 um)
       - 269 mV
       - 284 mV
       - as attempt 2
       - yes

  With the read buffer of attempt 2 the worst point moves to the first microsecond of the falling step, where N2 - HOLD is -224 mV and HOLD - VOUT only -114 mV, so only a slower chain helps further. A 0.75 pF compensation on the same tails gave 291 mV at ff_hot, and with a 1.5 times longer ramp 267 mV at ff_hot and 268 mV at ss_cold, but its read-buffer margin fell to 41.9 deg. Tails and summing stage at 1.5 times the first sizes with a three times longer ramp gave 53.1 deg (50.2 deg with the guards closed) but 330 mV at ss_cold, where the read buffer is slowest. The mid-range of the read buffer, where both pairs run, sets its margin at ff_hot (UGF 1.12 MHz against 388 kHz before), and the other four corners keep 59.3 deg to 60.7 deg.

  The longer starved gates loaded nodes A and B of drvphase1 and raised the stage 1 skew to 1.14 ns at ff_hot (drv bench). XIAP and XIAN are now 7.5 times drvinv and the transmission gate five times drvphase, which brought it to 0.98 ns. A ten times XIAP gave 0.33 ns at ff_hot but stopped the drv bench at ss_cold with "timestep too small" on PG, and was not kept. The closing ramps are 18.4 us (P1) and 17.7 us (P1B) at tt, 21.5 us and 20.8 us at ss_cold.

  The kept change, each figure from signoff sim on the extracted switch (pre_layout=1) unless marked schematic:

  .. list-table::
     :header-rows: 1

     * - row
       - figure
       - where
     * - vout_drop, GUARD low and high
       - 267.3 mV to 284.0 mV
       - ss_cold, GUARD high
     * - inner_drop
       - 167.2 mV to 194.0 mV
       - ff_hot
     * - function and function_guard (err_mv)
       - 0.285 mV to 0.364 mV
       - fs, GUARD low
     * - track_min (err_mv), time to 5 mV
       - 0.352 mV at most, 22.9 us
       - ss_cold
     * - wbuf_pm_deg
       - 58.4 deg to 67.7 deg
       - ff_hot
     * - rbuf_pm_deg
       - 48.7 deg to 60.7 deg
       - ff_hot
     * - rbuf_guard_pm_deg
       - 45.3 deg to 59.4 deg
       - ff_hot
     * - settle_us
       - 23.1 us (tt), 27.3 us (ss_cold)
       - ss_cold
     * - idd_ua (schematic)
       - 8.40 uA
       - tt
     * - offset sigma, 30 samples (schematic)
       - 1.25 mV at 0.2 V, 0.71 mV at 1.65 V, 1.10 mV at 3.1 V
       - tt
     * - vn_uvrms (schematic)
       - 6.49 uVrms (tt), 6.34 uVrms (ss_cold)
       - tt
     * - drv_delay, drv_skew, guard_gap (schematic)
       - 16.4 ns, 0.98 ns, 15.3 ns at worst
       - ff_hot

  The offset sigma fell from 1.49 mV to 1.25 mV, so the guarded droop rows, which follow it, were not rerun. The read-buffer margin at ff_hot is 45.3 deg with the guards closed, well under the 55 deg we would like before the buffers are drawn. The stage 1 skew of 0.98 ns is close to its limit, and it is the figure to watch when the driver is drawn.

- **The extracted write buffer lengthened acquisition by 2.7 us, and its recovery from the current bound sets much of the rest.** On the acq bench with wbuf, sw3 and tgref extracted, settle_us is 26.5 us at tt and 21.5 us at ff_hot, against 23.9 us and 19.5 us with every block from its schematic (signoff sim, falling step the slower). Deleting every wiring capacitor of the buffer from its extracted netlist gives 24.9 us at tt, and deleting only those of gate_p and gate_n gives 25.2 us. A dump of the falling step at tt shows where the time goes. WIN reaches its new level 6 us after the edge, while stage 1 is still closing. From 270 us to 277 us the chain discharges into WIN at the buffer's 1.5 uA bound, with both output gates and top_r at VDD and bot_r pumped from 0.37 V to 1.84 V through the compensation capacitor. When the chain's charge is gone WIN undershoots to 0.13 V, and the buffer rings until 286 us. The acquisition goal of 15 us is not reached. We made two sizing attempts on the schematic (acq, func and iq at tt, acq and func at ff_hot, stability at ff_hot, signoff sim --schematic, every block from its schematic).

  .. list-table::
     :header-rows: 1

     * - attempt
       - settle_us tt, ff_hot
       - wbuf_pm_deg ff_hot
       - inner_drop tt, ff_hot
       - vout_drop tt, ff_hot
       - idd_ua tt
       - kept
     * - schematic as drawn
       - 23.9 us, 19.5 us
       - 58.9 deg
       - 168 mV, 197 mV
       - 260 mV, 266 mV
       - 8.34 uA
       - drawn
     * - 1. current limit of 9 units (xmlp 36/4 um, xmln 18/4 um) with the replicas at a third (xmsp0 12/4 um, xmsn0 6/4 um)
       - 21.8 us, 16.5 us
       - 60.8 deg
       - 235 mV, 255 mV
       - 405 mV, 382 mV
       - 8.42 uA
       - no, vout_drop missed
     * - 2. summing stage at 3 IU: xmp5 and xmp6 36/12 um, xmn9 and xmn10 12/16 um, cascodes, floating source and class-AB devices 1.5 times as wide
       - 22.7 us, 16.3 us
       - 58.8 deg
       - 171 mV, 196 mV
       - 266 mV, 269 mV
       - 8.76 uA
       - no

  A faster chain makes the read buffer lag HOLD, so the bound cannot rise while vout_drop stays under 300 mV. Attempt 2 meets every row but gains only 1.2 us at tt for 0.42 uA, and it would redraw twelve devices, so the drawn sizes stand. The remaining levers are a clamp that keeps the output gates and bot_r off the rails while the bound holds, and a faster closing ramp of stage 1, both circuit changes that were not tried. In attempt 2 signoff judged no value of track_min at ff_hot (0.154 mV), because it took the figure for one printed without its unit's prefix.

- **The drawn read buffer needed a larger output current for its guard margin.** With the layout of the entry on the read buffer's margin under Layout, rbuf_guard_pm read 44.82 deg at ff_hot. Taking each group of capacitors out of the extracted netlist in turn showed the output pole to be closer to the loop's unity gain than any wiring pole: with half of the stack's width the read-buffer loop bench at ff_hot gained 9.4 deg. We sized xmsn1 and xmsp1 at a quarter of the output devices instead of a third (3/1 um and 9/1 um), which raises the quiescent output current by a third, to about 1.3 uA. Each output device is drawn as four pieces around its single stack piece. Half the width would have added about 1.6 uA of supply current at ff_hot, close to the supply_current limit at tt.

  .. list-table::
     :header-rows: 1

     * - figure (signoff sim)
       - schematic, stack a third
       - schematic, stack a quarter
       - extracted, stack a quarter
     * - rbuf_guard_pm_deg, ff_hot
       - 45.56 deg
       - 51.15 deg
       - 50.70 deg
     * - rbuf_pm_deg, ff_hot
       - 48.88 deg
       - 53.57 deg
       - 53.18 deg
     * - rbuf_loop_pm (rbuf alone), ff_hot
       - 49.01 deg
       - 53.91 deg
       - 53.54 deg
     * - idd_ua, tt
       - 8.40 uA (with wire loads)
       - 8.72 uA
       - 8.86 uA

  The schematic columns have no wire loads, which the drawn cell no longer carries. The read-buffer offset and noise follow the input stage and did not move (offset sigma 1.25 mV, 0.71 mV and 1.10 mV at 0.2 V, 1.65 V and 3.1 V on the schematic, 30 samples at tt). vout_drop reads 263.8 mV to 267.8 mV at tt and ff_hot on the extracted cell.

Bias
----

- **The unit current moves with the corner.** IU is 252 nA at tt, 205 nA at ss_cold and 327 nA at ff_hot (-19 % to +30 %), and sigma is about 11 % over 30 mismatch samples at tt. The buffers' bandwidth and slew follow it, so the corner benches include it.

- **A dead bias could pass the start-up row.** The start-up figure divides the current by its own final value, so a bias left in its zero state can settle early on its leakage. With the start-up device removed, the final current read 0.00013 nA to 0.027 nA (startup bench, tt and ff_hot). The bias_current row now asks for 150 nA to 450 nA at both ramps, and the bench prints the signed start time.

Benches
-------

- **The first droop bench ran for over 8 CPU minutes a corner.** All 18 circuits of the grid shared one matrix, which cost 28 times a single circuit for each time point, and ngspice took its maximum step from the 1 us print step. The bench now runs one washold and one tghold a grid point, with alterparam and reset, and sets the maximum step to 1 % of the hold time. Both measured instants are breakpoints. A corner takes about 100 s.
- **The droop bench stopped with "timestep too small" in 1 of 30 mismatch samples.** It stopped in the write buffer of tghold while it slewed to the hold-phase input. The input now ramps over 20 us, and reltol is 1e-5 with abstol 1e-15, which passed every corner and all 30 samples. The tolerance options sit on the dot line, because a reset drops those set in the control block.
- **The droop window opened after the input ramp.** The first sample was taken at 40 us, so any step coupled from WIN during the ramp from 12 us to 32 us was not counted. The window now opens 1 us after the hold edge, and the step is printed on its own (3.7 uV to 8.9 uV on the schematic, droop bench at 70 C).
- **Droop from two meas results resolved only 1 uV.** A meas result keeps 7 digits, which on a 3 V node is 1 uV, so the first tolerance record read 0.00 %. Each drift is now taken on the node less its first vector value, and the record reads 0.129 % at tt and 0.0128 % at ff_hot.
- **A brace expression in a B source is pasted without parentheses.** In the stand-in cells of the droop measurement test, `0.02m*{1-held}` became `0.02m*1-held` and moved the node by 0.5 V. Every brace term in a product is now placed in parentheses.
- **The function bench stopped under the planted fast stage 1 edge.** With the switch extracted with its measured dummy areas, the faulted washold kicked N1 below ground, and ngspice stopped with "timestep too small" on the tub diode of N1 at tt and ss_cold. The fault then went uncaught, although inner_drop read 821 mV to 918 mV at the other three corners. The bench now runs with chgtol = 1e-16, and the faulted run reads 824 mV at tt and 730 mV at ss_cold (signoff sim on a patched copy). At tt the figures of the real design moved by at most 3 uV.
- **The acquisition and pedestal benches stopped at sf on the guard phase.** In the CI run of 11f89af, with the guard driver and the wider stage 1 drivers, both benches stopped at sf with "timestep too small" on PG, about 70 ns after a hold edge (40.07 us in acq, 195.07 us in pedestal), while stage 1 opens. washold ended SIGNOFF FAIL on those two items alone. Both benches now run with chgtol = 1e-16, as the function bench does, and signoff sim at sf reads settle_us = 22.95 and pedestal_mv = 0.353 with no error. The tighter tolerance did not cure it, because the cause was in the driver's stage 1 ramp (see the entry under Driver). A whole CI run of d0b1601 stopped the pedestal bench again at sf, 265 us in, until the starved devices were replaced.
- **The 1 s row at ff_hot and 37 C passed only on a shortened gate overlap.** The first cut read 1680 uV there, on the schematic. The extracted switch then read 28.5 uV (CI run of 6aca9df), because the extraction wrote pre_layout=0 on every device, which cuts the GIDL of the HV PMOS about 3 times (see the overlap entry under Layout). With the kit's default overlap the droop1s bench at 37 C (signoff sim, extracted switch, pre_layout=1) reads 1672 uV at ff_hot and 17.8 uV at tt. The worst is at a stored 0.2 V, where stage 1's PMOS pumps N1 up by 0.40 V in 1 s and HOLD follows upward. Nothing is fixed yet, and the stretch row droop_1s_37c is missed on this first attempt on the default overlap.
- **The guarded droop of an offset bench seed belongs to another read buffer.** The kit draws mismatch in the order of the instances, so one seed gives a different read buffer in each netlist. Seed 29 gives +3.54 mV in the offset bench at 0.2 V and +0.33 mV as VOUT - HOLD of washold in track, at ff_hot and 70 C (one operating point of washold with seed 29's header from the offset bench, the extracted switch). The guard record therefore chooses its two samples by the offset measured in its own netlist, and the gdroop deck prints the offset of each grid point beside its droop.
- **The hold edge sets the cost of a droop run.** In one guarded washold point at ff_hot and 70 C (gdroop deck, washold alone), about 2,900 of 3,050 time points and 6.3 s of 6.5 s fall within 0.6 us of the hold edge, at reltol 1e-5 and chgtol 1e-17, and the 100 ms of hold cost under 0.3 s. The droop bench at ff_hot took 76 s before the guards (pre_layout=0) and 140 s with the guard driver's two more delay cells and guard phase (default overlap on the HV PMOS), each a signoff sim of one run. reltol 1e-4 halves the edge, but the droop bench needed 1e-5 to pass all 30 samples. Looser tolerances for the edge alone, switched back with stop and resume, stopped with "Too many iterations without convergence", so the guarded decks keep the options of the droop decks. Most of the cost at the edge is the charge tolerance, which limits the step wherever a small device charge moves. At the default of 1e-14 C the passive droop deck takes half the time of 1e-17 C and its figure moves by 0.4 % (0.2626 mV to 0.2616 mV at ff_hot, stored and held 0.2 V), but the guarded figure of a few uV moves by about 1 uV. The passive decks now run at 1e-14 C. The guarded ones first ran at 1e-16 C, where the guarded figure moved by at most 0.1 uV in three points checked (tt, ff_hot, and ff_hot sample 7). With every block drawn a whole CI run then took 30.4 minutes (run of 0e5edb7), and the guarded decks now run at 1e-15 C, about a quarter cheaper, where the same three points moved by up to 0.5 uV (4.08 uV to 4.59 uV at ff_hot), against their limit of 100 uV.
- **Every step was held to the print step.** ngspice takes the print step as the largest step when none is given, so the pedestal bench (10 ns over 355 us) took 46,000 points and the function bench 45,000. On the CI netlists of d0b1601 at tt, a largest step of 500 ns moved settle_us by 0.014 us and idd_ua by 0.4 nA, left pedestal_mv unchanged, and cut the points four to six times. These three benches now run at 200 ns. The function bench at ff_hot stopped at 500 ns with "timestep too small" on the N1 tub diode, while WIN slewed by 3.2 V in hold. At 100 ns vout_drop read within 1.1 mV of the 20 ns run, but in the CI run of 4d04297 the planted fast stage 1 edge stopped the bench at tt on the same diode, 215 us in, and the fault went uncaught although the other four corners read 730 mV to 877 mV. At 50 ns the faulted run at tt goes through and reads 808 mV, so the function bench runs at 50 ns. The drv bench ran at 0.2 ns (175,000 points). At ff_hot 1 ns moved its crossings by under 5 ps, and it runs at 1 ns.
- **The driver's planted faults patched a netlist that no bench simulates any more.** Both faults changed cells/drv.spice alone, and with the drawn driver in every washold bench they would have gone uncaught. A fault that changed layout/drv.tcl alone was refused before any simulation, because signoff found the extracted driver no longer an extraction of its schematic (signoff run --only faults). Each fault now changes the schematic and the layout alike and rebuilds with make layout. Rail-tied gates for the ramp mirrors left the PB and NB risers with no track, so the script stopped, and ten times wider mirrors overlapped their neighbours and shorted VDD to VSS. The stage 1 fault therefore draws the mirrors at 0.45 um in place of 4 um, which read inner_drop 431 mV and vout_drop 809 mV at tt (signoff sim on a patched copy).
- **VOUT and N2 part by 663 mV while tracking.** The func bench at ff_hot reads vout_drop_mv = 662.6 with GUARD low and 662.6 with GUARD high (signoff sim, extracted switch). The largest difference comes on the falling full-range step of the third cycle, 0.55 V (GUARD low) and 0.60 V (GUARD high) on the falling step of the 30 us pulse, and 0.43 V on the rising full-range step. While tracking, N2 leads HOLD and the read buffer slews VOUT after it, and VOUT's diffusions sit in the N2 tub in either mode, so one of them is forward biased by this much. On the falling step VOUT stood 0.66 V above N2, which forward-biases VOUT's P+ in the N2 ring, and on the rising step N2 stood 0.43 V above VOUT (signed rerun of the same deck at ff_hot, GUARD low). A faster read buffer and a slower stage 1 ramp brought it under the limit (see the entry on the read buffer's lag under Buffers).
- **The function bench lost its operating point at fs with GUARD low.** With every sg13_hv_pmos of the extracted sw3 on the kit's default overlap, gmin and source stepping failed on the N1 tub diode and the transient fallback stopped with "timestep too small" (signoff sim at fs, and again with pre_layout removed from every device). The same deck on the netlist with pre_layout=0 converged, and with GUARD high it reached a point only through the transient fallback, which gave err_mv 0.3778 against 0.3656 from a settled point. A nodeset of 0.2 V on N1, N2, HOLD and VOUT, the input's level at the start, now lets gmin stepping converge at fs in both modes. At tt every figure stayed within 2 uV. Once stage 1's ramp came from the bias, the function bench at fs (signoff sim) and the acquisition bench at fs (CI run of 4d04297) failed their operating points again, with the bias in its zero state. Both now also start Newton from the driver's track levels, and both converge by gmin stepping at fs.

Model
-----

- **The model drooped 18 % to 30 % more than the transistors.** The first cut of the model (model bench, five corners at 70 C, no mismatch) read 0.533 to 0.719 against the agreement limit of 1, always on the high side, and the TG alone 8 % high at every corner. The capacitance matrix was taken on sw3 and its tubs alone, which leaves out the read buffer's input pair on HOLD, about 0.30 pF. The read-buffer table now carries its input capacitance as a follower into 5 pF, and the model adds it to HOLD. The TG then agrees within 0.2 % and washold within 1 % to 15 %.
- **Table rows with WIN on a rail broke the model at ss_cold.** Rows with WIN at 0 V or VDD put an off device at VGS = 0, where it leaks the other way (-3.7 fA against +7.8 fA 50 mV inside the rail), and the interpolation blended them into the grid points 0.2 V from the rail. The agreement read 4.56 at ss_cold. The stage 1 and TG tables now leave out the rail rows and have dv columns every 0.1 V, and the figure is 0.104 there.
- **Stage 1 columns that ended short of the vnode range stopped the solver.** The first interpolation dropped such a column, so the current jumped as N1 crossed its end, and the Radau solver stopped on its minimum step at tt and sf for a stored 1.44 V after 1 s. A missing row now takes the current of the nearest column in dv, which keeps the surface continuous, and a test covers the edge.
- **Two stages beat three in the model.** With equal total capacitance the model gives k = 2 about 1.5 times the improvement of k = 3 at every corner (model bench at 70 C). The floor of both ladders is the tub current of the last inner node carried onto HOLD by the last stage, and at k = 2 that node holds all 2 pF of inner capacitance instead of the 1.25 pF of N2. A third stage pays off only where stage 1 dominates, at a stored 0.2 V. The design keeps three stages, and the datasheet states the prediction as it is.
- **The inner nodes' start offsets are smaller in the model.** The transistor N2 steps by -1.39 mV on the opening edge at ff_hot, the model by -0.14 mV, because each stage's input-side charge is shared through the stages that are still closed, which the model leaves out. This is the most likely cause of the remaining +8.6 % at a stored VDD-0.2 V (ff_hot).
- **The sw3 tables lost points near the ends of the range once the guards were drawn.** The model bench at 70 C stopped on "Transient op started" at every corner in the stage 1 table, at points with N1 near VDD and WIN far below it, and at tt in the stage 3 table on sweeps to -0.3 V. The same sweeps converged with the two guard PMOS left out of the deck, and neither a finer step, itl2 nor gminsteps cured them. The stage tables now run with abstol 1e-17 A, which moved the converged currents of the stage 1 table at tt by at most 0.09 fA (4.2 %), and PG and PGB come from sources of their own, as the other phases do. The model bench then passes at all five corners (agreement 0.082 to 0.208, rel_err 0.056 to 0.103).
- **The error map at 37 C jumps between stored levels.** At ff_hot the model's droop after 1 s moves by up to 18.7 uV from one stored level to the next while the hold-phase input moves it by 2.6 uV at most (make error-map at ecb6cf1). At 37 C the N2 tub draws about 6 fA and stage 3 passes well under 1 fA, and we suspect that the bench tables do not resolve currents that small from one level to the next. The same run shows the model 2.5 to 15 times below the transistors after 100 ms at 37 C (0.21 uV to 0.47 uV against 1.17 uV to 3.20 uV), which the 50 uV floor of the agreement row hides. Neither cause has been tested, nothing is fixed, and the datasheet gives the 37 C map for the order of the droop only.
- **The agreement row could not see a model of zero droop.** model_agreement divides each error by the larger of 25 % and 50 uV, and every washold point lies under 200 uV at 70 C, so at ss_cold, with nine points between 34.2 uV and 43.6 uV on the earlier extraction, a model that returned zero droop would have passed. The model bench now prints rel_err, the largest \|model - transistors\| / transistors of the k = 3 droop after 100 ms over the grid points where the transistors droop by more than 10 uV, with each point's error on its own line, and our own row model_relative holds it to 0.25. A grid with no such point fails the bench. The model bench at 70 C (signoff sim, extracted switch, pre_layout=1) reads 0.082 at ff_hot, at a stored VDD-0.2 V where the model is 8 % high, and 0.117 at ss_cold, at a stored 0.2 V where it is 12 % high.
- **The model bench stops at 37 C.** rel_err takes the worst relative error over the grid points whose transistor droop exceeds 10 uV, and at ff_hot and 37 C after 100 ms there is none, so the bench exits with "no grid point droops by more than 10 uV" after writing its tables (signoff sim at 5eddfc6). The guarded figures at 37 C in the datasheet were solved by hand from those tables. The bench now leaves rel_err out and prints the reason on a line of its own when no point passes the floor, and goes on to its other figures. model_relative is judged at 70 C, where every corner has points above the floor, so a missing rel_err there still fails the row (signoff sim of the model bench at tt and 37 C after the change: every other figure printed, rel_err not judged).

Layout
------

- **The kit's deep n-well procedure drew a tub larger than its isolbox.** Its 1.55 um ring straddles the nBuLay edge, 0.805 um outside and 0.745 um inside, so the N2 tub would carry 11.59 x 3.03 um of nBuLay but 13.2 x 4.64 um of NWell. The NWell outside the nBuLay is junction that an isolbox sized to the nBuLay leaves out. The script now draws each tub as an nBuLay rectangle with its NWell ring flush inside, 0.62 um wide on three sides (nmosi.d) and widened at the top for the PMOS row and the ring tap. The isolated p-well actives sit 1.24 um inside the nBuLay (nmosi.b), which also keeps 0.62 um to the ring (NW.d1).

  .. list-table::
     :header-rows: 1

     * - size
       - N1 tub (stage 2, stage 1 dummies)
       - N2 tub (stage 3, stage 2 dummies)
     * - height
       - 1.24 + 0.60 + 0.62 + 0.62 + 0.30 + 0.62 = 4.00 um
       - 1.24 + 0.30 + 0.62 + 0.62 + 0.30 + 0.62 = 3.70 um
     * - width
       - 1.24 + 0.44 (tap) + 0.26 + 1.13 + 0.30 + 1.13 + 1.24 = 5.74 um
       - 1.24 + 0.70 (tap) + 0.21 + 7.95 (one NMOS diffusion) + 1.24 = 11.34 um

  The tubs fell from 6 x 5 um and 11 x 5.5 um to 5.74 x 4.00 um and 11.34 x 3.70 um, and cells/sw3tubs.spice holds these sizes once. tg_ratio on the schematic moved from 16.76 to 16.48 at ss_cold and from 18.78 to 18.29 at fs (droop bench, 70 C), so the design was kept.
- **Magic gave a stage 3 dummy a false junction on HOLD.** The first clean layout gave tg_ratio = 6.28 at ss_cold on the extracted switch (droop 0.116 mV, droop bench at 70 C). Magic extracts a dummy whose source is its drain with one terminal, and ext2spice sizes the other from the node's whole diffusion and metal1, so XMP3D carried as = 1.445 um2 of HOLD in the N2 well, about six times the drawn diffusion. HOLD now leaves each contact in Metal2 at once, which brought the false area to 0.418 um2 and the ratio to 8.91. The remainder costs about 0.016 mV, an estimate from hand-edited netlists.
- **The top plates of C0 on N2 and CH coupled by 1.83 fF.** HOLD followed the 27 mV sag of N2 by about 24 uV. A grounded TopMetal1 strip now lies between the two plates, with CH moved by 2.32 um. The coupling is 0.27 fF, and tg_ratio on the extracted switch is 11.24 at ss_cold (droop 0.0647 mV).
- **The extracted tgref carried the same false junction, 40 times its N+ on HOLD.** Magic gave the NMOS dummy of tgref as = 6.42 um2 of HOLD to the substrate, taken from the Metal1 of HOLD, where the devices' own records hold 0.16 um2 of N+. This would have overstated the TG droop and flattered tg_ratio, so the benches simulated tgref's schematic. layout/extract.tcl now extracts both drawn cells with the sign-off settings (flat, capacitance only, every coupling kept). In the record of each shorted dummy it puts the measured terminal first and gives its empty twin an explicit zero, because the kit's models replace both areas with their own estimate when as is zero. It also wrote pre_layout=0 on every transistor, as signoff does for its own extraction, which was later dropped (see the overlap entry below). signoff matches these netlists against the schematics and simulates them through its extracted key. This also removed the 0.418 um2 left on XMP3D in sw3. With both cells extracted this way, the droop bench at 70 C (signoff sim, no mismatch) reads washold 0.0436 mV and tg_ratio 18.6 at ss_cold, against 0.0647 mV and 11.24 before. Of the TG's 0.811 mV, 0.117 mV is the step across the input ramp, carried by 0.22 fF between WIN and HOLD in its layout. tests/test_extracted.py holds every junction of both netlists under its width times 1 um.
- **pre_layout=0 cut the GIDL of every drawn HV PMOS about 3 times.** In the kit's HV PMOS card pre_layout=0 shortens the gate overlap from 34.7 nm to 10.7 nm, and PSP scales GIDL with the overlap. One PMOS of stage 1's size (0.15/0.9 um, ff, 37 C, gate and well at 3.6 V, terminals at 3.4 V and 0.2 V) leaks 0.575 pA on the default and 0.180 pA on pre_layout=0 (ngspice operating point, gmin 1e-18 S). Silicon keeps its GIDL when a netlist is extracted, so every leakage figure of the drawn switch was about 3 times optimistic. layout/extract.tcl now writes pre_layout=1 on every device. The HV NMOS keeps the default too, because its card has GIDL off and the overlap and fringe that the default adds are counted twice by less than 0.1 fF on each side of a device (an AC run at tt gave 0.05 fF to 0.19 fF more gate capacitance a device over the NMOS sizes of sw3). tests/test_extracted.py fails on an sg13_hv_pmos with pre_layout=0 in any netlist that a bench simulates. With this and the next entry, the droop bench at 70 C (signoff sim, no mismatch) reads 0.252 mV at ff_hot and 0.0513 mV at ss_cold, tg_ratio 98.7 and 17.5, and tg_ratio_level 4.60 and 9.12.
- **The far end of each shorted dummy was written as zero.** Magic measures one diffusion of a dummy whose source is its drain, and the extraction gave the other an explicit zero. On HOLD that dropped the far ends of XMN3D and XMP3D (0.1005 um2 each), 47 % of HOLD's junction, and in tgref 0.056 um2 of N+ and 0.1005 um2 of P+. The schematics gave those ends half the drawn area. layout/extract.tcl now also extracts a copy of each cell with Metal1 and Via1 erased, where every diffusion is a node of its own, and writes the second end of each such dummy from that copy. It stops when the measured end matches neither diffusion of the copy or a terminal is left with no area. The stage 3 dummies of sw3 and both dummies of tgref carry the drawn values in the schematics as well. tests/test_extracted.py compares the N+ and P+ junction on HOLD in both netlists with the diffusion on HOLD measured in the GDS (0.213 um2 and 0.2115 um2 in each cell) within 5 %, and catches the old lines.
- **The guards widened both tubs.** SG1 and SG2 each add a gate and a contact column to the NMOS row of their tub. SG2 ends the N2 tub's rows on the side away from HOLD and shares an N2 contact with the stage 2 dummies. SG1's NMOS shares an N1 contact with the stage 1 dummy and stays off stage 2's N2 diffusion, whose 0.6 um contact would crowd its gate contact as it would the dummy's. SG1's PMOS ends the PMOS row after stage 2's PMOS, with which it shares N2. The PMOS rows fit in the widths that the NMOS rows set, and the heights are unchanged.

  .. list-table::
     :header-rows: 1

     * - width
       - before the guards
       - with the guards
     * - N1 tub
       - 1.24 + 0.44 (tap) + 0.26 + 1.13 + 0.30 + 1.13 + 1.24 = 5.74 um
       - 1.24 + 0.44 (tap) + 0.26 + 1.96 (SG1 and dummy) + 0.30 + 1.13 + 1.24 = 6.57 um
     * - N2 tub
       - 1.24 + 0.70 (tap) + 0.21 + 7.95 + 1.24 = 11.34 um
       - 1.24 + 0.70 (tap) + 0.21 + 8.78 (one NMOS diffusion) + 1.24 = 12.17 um

  The N1 tub grew by 14.5 % and the N2 tub by 7.3 %, and cells/sw3tubs.spice holds the new sizes. In the droop bench at ff_hot and 70 C (extracted switch, default overlap, passive hold) the droop rose from 0.252 mV to 0.263 mV at a stored 0.2 V and from 0.130 mV to 0.140 mV at VDD-0.2 V, and tg_ratio_level fell from 4.61 to 4.29. The leak bench there reads 289 fA and 420 fA for the two tubs, against 268 fA and 399 fA. SG1 adds about half of stage 2's paths between N1 and N2, its PMOS's GIDL and its NMOS's N2 diffusion in the N1 tub. The longhold bench at ff_hot and 70 C gives 146.8 mV between the inner nodes at 150 ms, against 157.3 mV, and the droop1s bench at ff_hot and 37 C gives 2110 uV against 1672 uV, at a stored 0.2 V, where stage 1 pumps N1 up by 0.38 V in 1 s. Left out of that deck for one grid point, SG1's NMOS accounts for 55 uV of the rise (2062 uV against 2007 uV). The stretch row droop_1s_37c was missed by the passive hold before the guards too.
- **A short guard PMOS leaked 6 pS at the top of the range.** The first guards had PMOS of 0.15/0.45 um. In passive hold their gates sit at VDD, only 0.2 V beyond a source at VDD-0.2 V, and the leak bench on the extracted switch (ff_hot, 70 C, default overlap, VG on HOLD) read g3 = 6.18 pS and g2 = 6.62 pS against 0.332 pS and 1.60 pS without the guards. With VG on HOLD, the model's stage 3 table would also have put that current onto HOLD, where washold takes it from VOUT. The PMOS of SG2 is now 1.28 um long and that of SG1 1.7 um, as far as the rings allow without a wider tub (a lone device of 0.15 um at 0.45, 0.9 and 1.5 um passed 6.6, 1.1 and 0.42 pS in an operating point at ff and 70 C). The stage 3 rows of the leak bench and the model's stage 3 and capacitance tables drive VG from a source of its own, so g3 reads 0.332 pS again and g2 1.87 pS, the rise being the GIDL of SG1's PMOS.
- **The thick oxide of SG1's PMOS left a notch.** Each 0.15 um PMOS raises the generated ThickGateOx around its contacts. With SG1 beside stage 2's PMOS, the raised parts of SG1 and of the stage 1 dummy stood 0.42 um apart, and DRC found one TGO.e error (signoff run signoff/sw3.toml). A MASKHINTS_THKOX rectangle over the gap fills it.
- **VG's Metal2 pad left a notch.** The pad under VG's via stack was drawn 0.28 um tall, 10 nm less than the pads of the kit's via procedure, and DRC found two M2.b errors (signoff run signoff/sw3.toml). The pad is now 0.30 um tall.
- **Via stacks drawn by the kit's procedures came out empty.** The via procedures read the box in internal units, so a 0.2 um box in microns was refused and the cmim plates of tgref were left unconnected (LVS failed on both plates). The script now switches to internal units around each call and staggers the vias, because Magic keeps one type a tile.
- **A device with gate contacts on one side only is not centred on its origin.** Two such cells overlapped at the shared HOLD contact of tgref gave a contact bar and a GatPoly-to-Activ error (CntB.a1, Gat.d). Every device now has contacts on both sides.
- **The pieces of the matched devices tripled the cost of a droop run.** The drawn buffers split each matched device into equal pieces and end each row with dummies, so the extracted wbuf held 102 devices and rbuf 81 against 32 and 26 in their schematics. With every block extracted the droop bench at tt took 195 s for one run, against 73 s with only sw3 and tgref drawn, and the buffers alone made up most of it (168 s with bias and drv from their schematics, signoff sim on local configurations). A whole CI run was on course for over an hour. layout/extract.tcl now merges the pieces of one model and length on the same four nets into one device with their widths, fingers and diffusions summed, the multi-finger device they form, and drops devices whose four terminals are one net. The kit scales mismatch with the total area of a device, so the merged device draws the same spread. The droop run with every block extracted then took 67 s and read 0.0869 mV against 0.0886 mV before the merge, and every block configuration still matches LVS (signoff run on each).
- **The TopMetal1 joint of the read buffer's compensation plates failed DRC.** The first cut joined the two top plates with a 2 um TopMetal1 strip in the 3.8 um gap between them, 0.4 um from the MIM edge of xccn and 0.6 um and 1.2 um from the two plates, and DRC found one MIM.e and two TM1.b errors (signoff run signoff/rbuf.toml). One TopMetal1 rectangle now fills the gap and overlaps both plates.
- **A gate_n track of the read buffer stopped short of its column.** After the class-AB NMOS moved to N1, the gate_n track ended at x = 66.0 um, before the drain column of xmna_2 at 66.65 um. LVS then counted 14 NMOS against 13 and left gate_p and ab_n unmatched (signoff run signoff/rbuf.toml). The track now reaches 67.2 um.
- **The extracted read buffer missed rbuf_guard_pm.** The first clean layout read 44.31 deg at ff_hot against 45.56 deg on the schematic without wire loads, and rbuf_pm_deg 47.76 deg against 48.88 deg (stability bench, signoff sim, rbuf extracted, pre_layout=1). The read-buffer loop bench at ff_hot lost 1.9 deg to the extracted capacitance (47.91 deg, and 49.84 deg with every capacitor taken out of the netlist). Taking each net's capacitors out in turn put the loss on gate_p (0.69 deg, 28 fF), gate_n (0.52 deg, 27 fF) and the two PMOS summing nodes (about 0.5 deg each), which ran on neighbouring tracks in three rows and coupled by 16.6 fF. The class-AB control pair now sits across the well edge in N1 and PL, the output NMOS in N3, and the summing nodes of each side never run on neighbouring tracks. Their coupling fell to 1.45 fF and the gate_p and gate_n risers to about half their length, which brought rbuf_guard_pm to 44.82 deg at ff_hot. The rest of the loss is spread over many nets. Part of it is the kit's Magic extraction counting the gate area of every transistor once more as poly over the substrate or well (87 aF/um2), which puts 7 fF of xmpo's gate on gate_p, 101 fF on mid_bot and 224 fF between PB and VDD. The margin was then recovered in the circuit (see the entry on the output current under Buffers).
- **The class-AB rows of the write buffer lay more than 20 um from a well tie.** The first wbuf layout with a matching LVS had n-taps only above the PMOS mirror and below the PMOS input pair, and DRC found 17 LU.a errors on the class-AB rows between them (signoff run signoff/wbuf.toml). A third tap row now lies between the PMOS mirror and the input pair.
- **A dummy's tie left a Metal1 notch over its rail via.** In the PMOS output row the VDD track lay 0.14 um below the Metal1 that ties each dummy's gate, source and drain, and DRC found two M1.b errors (signoff run signoff/wbuf.toml). The tie now reaches down over the via wherever the rail's track lies that close.
- **Long output-gate wiring cost the write buffer 11 deg of margin.** The first floorplan kept the class-AB control in the bands of the input pairs, two bands from the output devices, and ran every net to one column of risers at the right. On the extracted buffer wbuf_pm_deg read 47.4 deg at ff_hot and 53.7 deg at tt, against 58.9 deg and 65.1 deg with every block from its schematic and the buffer's wire-load estimates deleted (stability bench, signoff sim). With every wiring capacitor of the buffer deleted from the extracted netlist the margin at ff_hot came back to 58.3 deg, and with those of gate_p and gate_n alone deleted (82 fF and 64 fF, much of it coupling to mid_top and mid_bot on neighbouring tracks and risers) to 56.0 deg. Each floorplan below was run on the stability bench, extracted buffer, signoff sim.

  .. list-table::
     :header-rows: 1

     * - floorplan
       - gate_p, gate_n
       - buffer wiring (pex)
       - wbuf_pm_deg ff_hot
       - wbuf_pm_deg tt
     * - 1. class-AB control in the input-pair bands, every riser at the right
       - 82 fF, 64 fF
       - 877 fF
       - 47.4 deg
       - 53.7 deg
     * - 2. class-AB control and cascodes beside the output rows, every riser at the right
       - 45 fF, 41 fF
       - 772 fF
       - 49.8 deg
       - not run
     * - 3. as 2, with the risers of the output and class-AB nets beside their rows, and the output gates a free track away from the mirror branch
       - 25 fF, 23 fF
       - 626 fF
       - 53.2 deg
       - 60.0 deg
     * - 4. as 3, with the output-gate risers moved away from stack_p, stack_n and ab_p, minimum-width tracks on the output gates and their gate tracks clear of the stack gates
       - 22 fF, 18 fF
       - 619 fF
       - 53.7 deg
       - 60.5 deg

  Floorplan 4 is kept. The cell is 98.0 x 104.1 um (10202 um2). Of the 5.2 deg still lost at ff_hot, the output gates account for about 3 deg.
- **Magic counts every gate area as wiring capacitance.** The kit's extraction rules give poly 87.4 aF/um2 to the substrate or well over every poly type, the transistor gates included, so each channel is counted again beside the model's own gate capacitance. A lone 4/16 um NMOS extracts with 8.6 fF from gate to substrate. Over the write buffer's 1720 um2 of gate this is about 150 fF of the 626 fF that pex reports, 65 fF of it between PB and VDD and 22 fF each on IN, FB and mid_bot. The extracted buffer is therefore somewhat slower than the silicon. We keep Magic's figures, and layout/extract.tcl is unchanged.
- **The generated rppd came back from the GDS as no resistor.** A lone snake rppd of 25 fingers, written to GDS and extracted flat as layout/extract.tcl does, gave no resistor at all, only its two contact nodes. Magic writes no EXTBlock (111/0), and its GDS reader forms the resistor body from EXTBlock and the body layers within one cell, so a mask hint in the top cell did not help. With the hint inside the resistor's cell the body was read, but as a short of each end onto itself, because the generator leaves the poly between the last finger and its contact undrawn (0.13 um). layout/bias.tcl now adds both, the poly and an EXTBlock hint 0.18 um around the poly, to the generated cell. Magic then extracts each resistor as l = 254.92 um and w = 0.5 um, against 255 um in the schematic and in the generator's count of one square a bend.
- **A second rppd with the same parameters was drawn into the first.** In the first cut of layout/bias.tcl, xr2 was generated with the parameters of xr1, and the generator drew it into the cell of xr1 again, so the extracted bias held three resistors and each of the two instances carried both (make layout). Both resistors are now instances of the one generated cell.
- **The far gate contact of xms4 was short of the Metal1 area rule.** The contact Metal1 of the 0.45 um start-up PMOS is 0.41 x 0.16 um, and DRC found one M1.d error (signoff run signoff/bias.toml). Its Metal1 is lengthened to 0.36 um.
- **The resistor bodies floated in the operating point.** Magic writes each rppd body as a node of its own with about 23 fF to the substrate, and no device terminal reaches it. The block bench (signoff run signoff/bias.toml) and the startup bench at tt on the extracted bias reported a singular matrix at the body node, and ngspice reached its operating point only by the transient fallback. The kit's rppd model carries the body capacitance itself, so layout/extract.tcl now drops every capacitor from an rppd body node to VSS (and moves the body's couplings onto the resistor's ends, see the driver's entry below). The pex figure of the bias fell from 150.0 fF to 103.4 fF, and the block bench converges directly. The fallback had also moved the function bench: err_mv at tt read 0.626 mV with the floating bodies and 0.3485 mV after the fix, against 0.348 mV with the bias from its schematic (signoff sim, the other drawn blocks extracted).
- **The kit's model counts a bend as two squares, Magic and the sign-off as one.** The rppd model takes 2 w / kappa + ps of length for each bend (1.03 um here), and the generator and Magic count about 0.5 um. Drawn to the model's count (fingers of 9.215 um), the resistors extracted as 248.2 um each and LVS failed against 255 um, because signoff holds the series length within 1 % (signoff run signoff/bias.toml). The fingers are 9.72 um again, and Magic's 254.92 um is simulated. If the model's count holds for this bend, each resistor is about 267.6 um, 5 % more, and IU about 5 % lower than simulated (near 240 nA at tt). This is not resolved.
- **The driver's resistors were missing from its extraction.** Magic writes rppd without EXTBlock, and its GDS reader finds a poly resistor only under EXTBlock, so the first extraction of drv held the capacitors and transistors but no rppd (make layout). A mask hint on the top cell, one rectangle for each of the eight resistors, came out as a single rectangle over the first one. The hint now sits on the resistors' own cell, 0.18 um around the poly, and all eight resistors are extracted and match LVS.
- **Risers drawn before the devices of their slice left gates open.** Each riser of layout/drv.tcl joins the tracks of its net that exist when it is drawn. In the phase slices the risers of VDD, VSS, the transmission-gate node B and the input D stood before the devices that they serve, and pex found the gates of XTN, XTP, XMBN and XMBP on nets of their own ("port VDD lacks 3 sg13_hv_nmos gate", signoff run signoff/drv.toml). The script now plans every riser and draws them all once every device is placed.
- **The first driver layout had three kinds of DRC error.** The NWell reached only 0.53 um past the ends of the n-tap strip (two NW.e1), risers on a single track were shorter than the Metal3 minimum area (nine M3.d), and the VSS riser of the resistors stood 0.13 um from a rail riser on the tap track (one V2.b), all in signoff run signoff/drv.toml. The NWell now reaches 0.8 um past the taps, every riser is at least 0.5 um long, and the resistors' VSS riser takes the line of the nearest rail riser.
- **The resistor bodies were floating nodes.** Magic gives the body of each rppd a node of its own, which only capacitors reach (8 fF each to VSS). On the extracted driver the drv bench at tt found a singular matrix there, dynamic gmin stepping failed, and open_edge_min read -30798 ns (signoff sim on a local configuration with drv extracted). layout/extract.tcl first split every capacitor on a body in halves onto the resistor's two ends. Merged with the bias's repair above, it now drops the body's capacitors to VSS, which the rppd model carries, splits any other one onto the two ends, and stops when a body node is left. The cells without a resistor keep their netlists.
- **Stage 1's B node carried the long track to XTN.** XTN first stood at the left of the stage 1 pair, under XIAP, and its source track ran 12 um to the B riser, so B carried 9.9 fF of wiring against 7.3 fF on A. The driver alone skewed by 0.54 ns at ss_cold against 0.07 ns on the schematic (drv alone bench, signoff sim, extracted), because the transmission gate that drives B is weakest there. XTN now sits under the last XTP piece beside the B riser, the long track is on D1 ahead of the split, and B carries 8.8 fF. The skew of the driver alone is 0.096 ns to 0.123 ns over tt, ss_cold and ff_hot (signoff run signoff/drv.toml, which also had the resistor bodies split by then).
- **A Metal5 column of the top shorted PB to the bias capacitor's top plate.** The first cut of layout/washold.tcl dropped the write buffer's PB straight down in Metal5 at x = 53.62 um, across a small Metal5 pad of the bias under its TopVia1 to the capacitor's top plate (SU). LVS found 95 nets against 96, with PB and xbias/su as one (signoff run signoff/washold_top.toml --only drc,lvs). The column now steps 1.4 um left in Metal4 before it drops.
- **The first WIN drop left a Metal2 notch in the switch.** Its via2 stood at x = 6.6 um in sw3, and its pad ended 15 nm past the start of the pad of WIN's via1 at 6.885 um, so DRC found two M2.b errors (same run). The via2 now stands at 6.3 um, clear of the via1 pad.
