Design review
=============

This is the project's record of the findings of the plan's review (R1 to R10 from the first
reading, S1 to S4 from the second, T1 to T5 from the third, U1 to U5 from the fourth and V1 to V5
from the fifth) and of what answers each one. Keep it current: when a part is built, its row names the test or run that now
covers it in place of its pending keys.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - what covers it
   * - R1
     - Build paths carry no kit. Both kits build rect5 to build/gds/rect5.gds, so whichever kit is
       judged second reads the other kit's GDS and netlist, and ``make -j`` races.
     - high
     - Every built file lies under build/KIT/..., and each signoff configuration names only its
       own kit's folder.
     - SKY130: the Makefile builds into ``B := build/$(KIT)``, signoff/rect5_sky130.toml reads
       build/sky130/gds and build/sky130/netlist only, and
       tests/test_bad_input.py::test_good_record_builds checks that ``olarect layout`` writes
       exactly build/sky130/gds/tcd_n.gds and nothing else.

       SG13G2 the same: signoff/rect5_sg13g2.toml reads build/sg13g2 only (doc/cells-sg13g2.md), and
       the benches' decks and simulation netlists lie under benches/KIT and build/KIT/sim.
   * - R2
     - At the chain ends one stage steps only about 0.36 V into 180 kOhm, so MP_1, MN_5 and every
       own-stage branch cannot reach the SKY130 optimum bias. The sizing formula then gives
       R <= 0 without complaint, and ngspice accepts a negative resistor.
     - medium
     - Each branch has its own reachable target, VB_i = min(VB_opt, reachable), and the design
       record holds V_avail, VB_opt, VB_i and a capped flag. ``olarect size`` raises on R <= 0, on
       R outside the drawable range and on its round limit. The 30 mV proof is held against VB_i
       and prints the shortfall.
     - ``olarect size`` (olarect/size.py) sizes each branch by that rule and writes V_avail,
       VB_opt, VB_i, the capped flag and R_i per branch. tests/test_size.py holds R <= 0 and R just
       past each drawable bound, the 5 mV convergence and the 5-round limit (a case needing 6
       rounds fails), the worst-error pick in both orders and the 30 mV limit just past it, and
       refused records, results and kits. tests/test_release1.py runs the four-stage proof on both
       kits in CI, with a second simulation at twice the time steps and one resistor recomputed
       from ngspice operating points of its bias transistor.
       SG13G2 meets it (doc/release1-sg13g2.md). SKY130's ISC chain falls out of its operating
       state at the record's sizes and at two widened variants (doc/release1-sky130.md,
       doc/release1-attempts.md), so ``olarect size`` raises there; its three rows stay in
       signoff/pending: ``olarect:study:isc_sizing_sky130``,
       ``olarect:test:bias_tracking_sky130``, ``olarect:study:isc_vs_own_stage_sky130``.
   * - R3
     - Nothing judges a start from zero. The plan's SKY130 sketch at 500 mV reaches 19 mV after
       400 us and starts only from 0.8 V, yet a macro that never starts on a tag would pass every
       steady-state row.
     - high
     - The binding row cold_start: coldstart bench, zero state, load held off, VDD at 1.0 V within
       500 us at tt, ss_low and ss_high, at -40 and 27 C. The steady-state rows are figures of the
       operating branch. SKY130 cold start is a study of its own (a start-up aid, or three
       recorded attempts).
     - The row stands in the locked table signoff/rect5_sky130.limits.toml. Not built yet:
       ``rect5_sky130:spec:cold_start``, ``rect5_sg13g2:spec:cold_start``,
       ``olarect:bench:coldstart_sky130``, ``olarect:bench:coldstart_sg13g2``,
       ``olarect:study:cold_start_sky130``, ``olarect:study:cold_start_sg13g2``.
   * - R4
     - Settling is judged by slope only, every run starts from one tt state, and mc has no
       settling figure. A 20-cycle window with 0.5 % drift leaves about 5 % error when tau is
       200 cycles, runs at -40 and +60 C read toward 27 C (a 12 % deviation can read 7 %), and
       unsettled mc samples make sigma/mean read low.
     - high
     - Every measuring window is at least the slowest time constant measured at the worst corner,
       stated in the bench header. The drift rows settled_500k (vmin) and mc_settled (every mc
       sample) join settled_180k in the locked table.
     - The three drift rows stand in signoff/rect5_sky130.limits.toml. The load bench starts each
       temperature from the record's solved state and prints drift_pct and the largest well move
       over 200-cycle windows, and ``olarect bench`` fits its three windows to tell a slow settle
       from the dead state (``olarect bench load`` at 188fbea and 8398ff1, doc/benches-sky130.md,
       doc/benches-sg13g2.md). The slowest decay measured on an operating branch, 175 cycles at
       SG13G2 tt -40 C, is inside the window; a 3,000-cycle run of that case settled within 0.7 %
       of the fit. The benches are not in signoff until rect5 has a layout
       (``rect5_sky130:spec:settled_180k`` and the other drift rows stay listed), and mc is not
       built (``olarect:bench:mc_sky130``, ``olarect:bench:mc_sg13g2``).

       The release-1 half-wave sweep settles for 400 RF cycles and compares two windows of 100.
       A 1,000-cycle probe of the SKY130 p-TCD at VB = 0.66 V, run outside the tool before
       commit 29b6050 and not kept, showed its floating n-well and its output level after about
       400 cycles. A point that has not settled runs again four times longer or stops the sweep
       (doc/sweep-sky130.md, tests/test_sweep.py).
   * - R5
     - vmin measures hold-up without saying so, because a trial that starts high holds itself up.
       A search that never reaches 1.0 V returns its upper bound of 400 mV, which meets the limit
       of 400 mV.
     - high
     - vin_mv is defined as the least operating amplitude on the operating branch, given beside
       cold start as a datasheet gives both. The search proves its bracket first (500 mV reaches
       1.0 V and a low trial does not), uses at most 4 trials and prints drift_pct. Without a proved
       bracket it prints no vin_mv. S3 and T2 tighten the same search.
     - The vmin deck starts every trial from the record's state settled at 500 mV into 500 kOhm
       and prints no vin_mv unless a trial settled at 1.0 V or more; its bracket starts at 500 mV
       (the operating state) and 200 mV. ``olarect bench vmin`` checks the printed search against
       the rule apart from the deck. At SG13G2 tt and 27 C, 400 mV fell to 0.78 V and 412.5 mV
       held 1.17 V (doc/benches-sg13g2.md). Not in signoff until rect5 has a layout:
       ``rect5_sky130:spec:vin_1v_500k``, ``rect5_sg13g2:spec:vin_1v_500k``.
   * - R6
     - The planted fault stage1_bias_tenth may not fail spec:pce_180k. RBN_1 at a tenth raises
       VBN_1 by about 80 to 95 mV and costs an estimated 3 to 6 points of PCE against about
       12 points of margin, so the faults check would fail.
     - medium
     - The patched record is simulated at every corner before layout and both PCEs are recorded.
       Entry A stays as specified and is listed as a miss if it is not caught. Entry B catches the
       same patch with ``olarect verify`` on rect5, whose bias is then far off target. The design is
       never weakened to catch a fault.
     - Not entered yet: ``olarect:fault:stage1_bias_tenth_sky130``,
       ``olarect:fault:stage1_bias_tenth_sg13g2``.
   * - R7
     - Pending rows keyed to signoff for stretch rows or for faults not yet entered cover nothing,
       and signoff fails them as stale ("remove the row").
     - medium
     - Rows keyed to signoff stand only for items that fail now. Unbuilt items, stretch rows
       included, are ``olarect:WHAT:ITEM`` rows, which signoff leaves alone.
     - signoff/pending is laid out this way: ``rect5_sky130:spec:ROW`` for the binding rows that
       fail now, ``rect5_sg13g2:spec:ROW`` for the SG13G2 rows that no run judges yet, and
       ``olarect:`` rows for the rest, stretch rows as ``olarect:stretch:ROW_K``. ``make test`` runs
       ``signoff run signoff/rect5_sky130.toml``. The CI run recorded in doc/ci-budget.md at commit
       95bb86f (``bash .ci/run`` on 8 cores) ended SIGNOFF OPEN with all these rows standing, and
       ``.ci/run`` exited 0.
   * - R8
     - CI does not close on 2 cores. About 255 ngspice processes per kit come to 139 to 167
       core-minutes for both kits, plus serial DRC, LVS, PEX and fault extractions, which is about
       70 to 83 minutes on 2 cores.
     - medium
     - The budget is counted in processes and RF cycles per bench. Runs start from a seeded
       operating state, vmin uses at most 4 trials, MIM is drawn as few large plates (60 devices at
       most) and LVS faults run on the smallest cell, with a target of 45 core-minutes per kit. A
       part over budget gets a faster design or bench, never fewer corners, temperatures, samples
       or rows.
     - doc/ci-budget.md records whole CI runs on 8 and 2 cores for the central cells alone (43 to
       69 s). The per-bench budget is not measured yet, since no bench exists:
       ``olarect:ci:budget``.
   * - R9
     - The plan budgeted the bias time constant R_B C_B, but the pump's output RC sets the run
       length (tau about 51 RF cycles at 10 pF). Raising C for margin lengthens every one of about
       150 runs.
     - medium
     - The plan gives ``tau ~ (R_out || R_L) C_eff``, and ``olarect design`` counts settling
       cycles as a cost beside area.
     - Not built yet: ``olarect:study:design_sky130``, ``olarect:study:design_sg13g2``,
       ``olarect:ci:budget``.
   * - R10
     - The stretch start-up bench porstart is the longest run and had no budget. 200 us is
       2,712 RF cycles per run, from zero, at every corner, on every CI run.
     - medium
     - porstart is bounded at 250 us with a maxstep of T/40 and enters the budget table before
       release 3 lands.
     - Not built yet: ``olarect:bench:porstart_sky130``, ``olarect:bench:porstart_sg13g2``,
       ``olarect:ci:budget``.
   * - S1
     - No binding row shows that a cold-started rect5 takes up its 180 kOhm load. At SKY130 ss
       -40 C, coldstart reaches 1.0 V into 10 MOhm and passes. The reset then switches in
       180 kOhm (5.6 uA) while the ISC bias is still weak, VDD falls back and the tag never
       starts. The load row still passes from its seeded operating state, and only porstart joins
       the two, with stretch rows at 27 C in release 3.
     - high
     - The coldstart bench switches in 180 kOhm when VDD first reaches 1.0 V and runs on for a
       loaded segment. The locked row loaded_start (vout_loaded at least 1.5 V, at the corners and
       temperatures of cold_start) comes with the bench.
     - The row stands in signoff/rect5_sky130.limits.toml. Not built yet:
       ``rect5_sky130:spec:loaded_start``, ``rect5_sg13g2:spec:loaded_start``,
       ``olarect:check:loaded_start_sky130``, ``olarect:check:loaded_start_sg13g2``,
       ``olarect:bench:coldstart_sky130``, ``olarect:bench:coldstart_sg13g2``.
   * - S2
     - SKY130 cold start was to be solved after both macros were laid out. The plan's own sketch
       (tt, 27 C, thresholds 0.74 V and -0.91 V) reaches 19 mV after 400 us at 500 mV, and an aid
       added after layout changes PCE, vmin, mismatch, area and the layout of both kits.
     - low
     - Start-up is its own step before any macro layout (the plan, section 9, step 4). The aid is
       proved in schematic simulation at ss and -40 C, with its area and loading in the design
       record. The plan, section 2, now says which devices an aid may use: the native
       sky130_fd_pr__nfet_05v0_nvt, or thin-oxide devices behind a listed high-voltage device.
     - Not built yet: ``olarect:study:cold_start_sky130`` (its pending reason carries the rule),
       ``olarect:study:cold_start_sg13g2``.
   * - S3
     - The vmin secant can print an amplitude at which the rectifier has collapsed. The settled
       VDD jumps where the branch ends (405 mV). Trials at 500, 200, 336 and 411 mV give 2.2, 0, 0
       and 1.4 V, and interpolation to 1.0 V gives 390 mV, an amplitude that was never simulated,
       with the drift of another trial.
     - high
     - vin_mv comes only from a trial that itself settled at 1.0 V or more, with that trial's own
       drift. 400 mV is always a trial. The search bisects when the lower trial has collapsed and
       never interpolates.
     - The vmin decks (benches/K/vmin.spice): 400 mV first, bisection between the last pass and
       the last miss, no interpolation, vin_mv and drift_pct from one trial. tests/test_bench.py
       runs the committed control block in ngspice on a scripted stand-in for rect5: a collapsed
       lower trial makes it bisect, a trial at 1.5 V that still falls counts as collapsed, and a
       search that never reaches 1.0 V prints no vin_mv.
   * - S4
     - The Verilog-A model is compared only at a point it was fitted to (VDD at 180 kOhm, tt,
       27 C, within 5 %). A fixed 1.8 V source passes that comparison and hides the zero state, so
       a tag designed with the model leaves out the load hold-off.
     - high
     - The model has both the zero and the operating state. It is compared with extracted
       transistor runs at points not used in the fit: another load, another amplitude, and a
       500 mV start from zero with and without 180 kOhm.
     - Not built yet: ``olarect:view:verilog_a_sky130`` (its pending reason carries the rule),
       ``olarect:view:verilog_a_sg13g2``.
   * - T1
     - loaded_start judges only vout_loaded. A switch that closes at 470 us leaves about
       400 cycles, and a pump that reads 1.6 V in its last window while falling 1 % per window
       passes, then collapses to 8 mV on the tag.
     - high
     - The locked row loaded_settled (loaded_drift_pct at most 0.5 %) stands beside
       loaded_start. The coldstart run has a fixed length, the 6,800 cycles of the cold-start
       limit plus a loaded segment (the measured transient plus two windows), and is budgeted.
     - The row stands in signoff/rect5_sky130.limits.toml. Not built yet:
       ``rect5_sky130:spec:loaded_settled``, ``rect5_sg13g2:spec:loaded_settled``,
       ``olarect:bench:coldstart_sky130``, ``olarect:bench:coldstart_sg13g2``,
       ``olarect:ci:budget``.
   * - T2
     - vmin trials are too short to settle after the step down. A 100 mV step moves VDD by about
       1 V, and with tau about 51 cycles two windows ending at cycle 200 differ by about 58 mV.
       settled_500k then fails everywhere, and a trial on its way to collapse can be printed.
     - high
     - Each trial runs the step response measured at the worst corner plus two windows. A trial
       counts as reaching 1.0 V only when its own drift is 0.5 % or less, and an unsettled trial
       counts as collapsed when the search bisects.
     - Each trial runs 900 cycles at its amplitude and then two windows of 200, from the measured
       step response at SG13G2 tt and 27 C (500 to 425 mV: 0.23 % a window after 600 cycles, time
       constant 102 cycles, doc/benches-sg13g2.md). A trial reaches 1.0 V only with its own drift at
       0.5 % or less (tests/test_bench.py). The worst corner's step response is not measured yet
       (``olarect:test:vmin_step_response``), and signoff does not run the bench yet
       (``rect5_sky130:spec:settled_500k``, ``rect5_sg13g2:spec:settled_500k``).
   * - T3
     - A start-up aid on thin-oxide devices has its drain on VDD after hand-over: 2.86 V at 500 mV
       into 10 MOhm, and 3.96 V at 1.0 V amplitude on SG13G2, beyond ratings of 1.2 V or 1.8 V.
       Neither ngspice nor signoff flags it.
     - high
     - Aid devices are rated for the highest VDD (SKY130 nfet_05v0_nvt) or cut off from VDD by a
       listed high-voltage device. A project check prints every device's worst voltages over every
       bench at 500 mV and at the datasheet's maximum amplitude, which the datasheet states.
     - Not built yet: ``olarect:check:device_voltages_sky130``,
       ``olarect:check:device_voltages_sg13g2``, ``olarect:study:cold_start_sky130``,
       ``olarect:study:cold_start_sg13g2``, ``olarect:view:datasheet_sky130``,
       ``olarect:view:datasheet_sg13g2``.
   * - T4
     - The design search judged candidates at corners that signoff does not run, and never at one
       corner over two temperatures. MIM is 11 % lower at ss_low than at ss, so 50 mV of margin at
       ss -40 C can be a miss at ss_low -40 C, and tempdev goes unjudged.
     - medium
     - Every kept candidate is judged at the five locked corners with the load bench's three
       temperatures. A cheaper screen may only discard.
     - Not built yet: ``olarect:study:design_sky130``, ``olarect:study:design_sg13g2``.
   * - T5
     - Capacitors sized for the steady state can break the cold start. The native aid probe
       reached 1.0 V at 308 us at ss -40 C and settled at 1.13 V. Doubling Cs gives about 616 us,
       and a ceiling 0.1 V lower gives 504 us.
     - medium
     - The start charge is a cost in the search, and once the aid exists the final candidates are
       judged by the coldstart bench at ss -40 C. A design that cannot start goes back to the
       search with the start time as a constraint. The aid's ceiling at ss -40 C must sit well
       above 1.0 V.
     - Not built yet: ``olarect:study:design_sky130``, ``olarect:study:design_sg13g2``,
       ``olarect:study:cold_start_sky130``, ``olarect:study:cold_start_sg13g2``,
       ``rect5_sky130:spec:cold_start``, ``rect5_sg13g2:spec:cold_start``.
   * - U1
     - SG13G2's storage-referenced rails have a dead state of their own. At ss -40 C, 400 mV into
       500 kOhm from the settled 500 mV state, VY rises from -0.59 V to +0.19 V, MP_1's bias goes
       negative, and VDD read every 150 cycles falls from 2.11 V to 0.08 V.
     - medium
     - Both kits use clamps referenced to the flying node. Every bias network is screened at
       400 mV into 500 kOhm at tt and ss -40 C before it is adopted.
     - Not built yet: ``olarect:study:design_sg13g2``, ``olarect:study:design_sky130``,
       ``rect5_sg13g2:spec:vin_1v_500k``.
   * - U2
     - On SKY130 the rails are too shallow at 400 mV. Into 500 kOhm VY reaches only -0.41 V at tt,
       MP_1 and MP_2 are biased at 0.41 and 0.50 V against a VT of 0.86 V, and VDD is 0.99 V
       after 1,350 cycles at tt and still falling (0.28 V at ss -40 C).
     - medium
     - Deeper rails. Three times the capacitance moved VY by only 10 mV, while two stacked
       half-stages per side held 1.65 V (tt 27 C) and 1.81 V (ss -40 C) at 400 mV into 500 kOhm.
       Every network gets the same screen. If none holds, three attempts are recorded and the row
       stays listed.
     - Not built yet: ``olarect:study:design_sky130``, ``rect5_sky130:spec:vin_1v_500k``.
   * - U3
     - Flying-referenced clamps fail with extracted gate capacitance. With an assumed 50 fF on each
       SKY130 clamp gate, VDD falls from 1.83 V to 1.73 V at 500 mV, and the loaded start from
       1.0 V collapses to 22 mV instead of recovering.
     - medium
     - CB is at least ten times the gate node's capacitance, the bias resistor and transistor sit
       beside their TCD, and ``olarect design`` carries an estimated gate capacitance until
       extraction gives the real one.
     - Not built yet: ``olarect:study:design_sky130``, ``olarect:study:design_sg13g2``,
       ``olarect:cell:rect5_sky130``, ``olarect:cell:rect5_sg13g2``.
   * - U4
     - The loaded-start bench accepts a start that the reset would abort. With SKY130 railsF at
       tt 27 C, VDD dips to 0.20 V for about 600 cycles after the switch and then recovers to
       1.83 V, whereas a reset with 100 mV of hysteresis would have taken the load off again.
     - high
     - The coldstart bench prints vmin_loaded, the least VDD after the switch closed, and the
       locked row loaded_floor holds it at 0.9 V or more.
     - The row stands in signoff/rect5_sky130.limits.toml. Not built yet:
       ``rect5_sky130:spec:loaded_floor``, ``rect5_sg13g2:spec:loaded_floor``,
       ``olarect:bench:coldstart_sky130``, ``olarect:bench:coldstart_sg13g2``.
   * - U5
     - stage1_bias_tenth acts through the shared rail. RBN_1 at a tenth sags VX by 245 mV, yet
       VDD stays at 1.70 V and PCE at 20.9 % at tt 27 C, so entry A is not caught there. A sizing
       that assumes VX = VDD + 0.7 V already leaves MN_5 and MP_1 54 mV off target, so verify fails
       the clean macro too and entry B cannot tell a faulty design from a good one.
     - medium
     - ``olarect size`` solves VX and VY under their load. A clean ``olarect verify`` runs as the
       control beside entry B. Entry A is simulated at every corner and listed as a miss if no
       corner falls below 20 %.
     - Not built yet: ``olarect:fault:stage1_bias_tenth_sky130``,
       ``olarect:fault:stage1_bias_tenth_sg13g2``, ``olarect:study:isc_sizing_sky130``,
       ``olarect:study:isc_sizing_sg13g2``, ``olarect:test:bias_tracking_sky130``,
       ``olarect:test:bias_tracking_sg13g2``.
   * - V1
     - The kit's combined-library pw2dn card is wrong wherever it runs. One junction of
       567.6 um2 at tt 27 C gives 0 A at 0.4 V forward against 9.7 nA from its js and jsw, and a 0 to 0.4 V
       reverse swing at 13.56 MHz draws 7.6 uA mean against 3.6 nA, so a check against it would
       reject the right model.
     - high
     - Every SKY130 deck takes its well junctions from the parasitics folder: pw2dn in its
       rs = 0 form, ps2dn and ps2nw, whose combined-library twins have the same fault. The card is
       checked against the hand forward current and, on one sweep point, against a linear
       capacitor of its value.
     - ``olarect wells`` (olarect/wells.py) writes the three cards from
       libs.tech/ngspice/parasitics with the corner's multipliers, under olarect_ names so that
       no deck reaches the combined library's subcircuits of the kit's names.
       tests/test_wells.py holds the forward current at 0.4 V within 5 % of the hand value
       (9.750 nA both ways) and the n-TCD's optimum half-wave point with the junction against the
       same point with a linear capacitor of its value at its mean bias, PCE within 1 % (25.093
       and 25.096 %), while twice the capacitor must miss by more (24.465 %). Each card's sidewall
       is written as a bottom wall of its own, because ngspice 45 integrates the sidewall charge
       wrongly in forward bias. doc/wells.md gives the runs.
   * - V2
     - SKY130's switched wells have no DC level, and wider switches do not help. At ss -40 C,
       after 220 cycles, wells started 0.25 V off gave VDD 6.8 % low and 2.9 % high, both passing
       a VDD-only settle rule.
     - high
     - A high-resistance poly tie of about 10 MOhm from every SKY130 switched well to its storage
       terminal, the switches kept; the settle rule holds every well to 2 mV; the preset test in
       both directions on both kits, SKY130 also without its ties; SG13G2 ties only where its
       own test needs them.
     - The ties are drawn in tcd_n and tcd_p (doc/cells-sky130.md, doc/wells.md). olarect/presets.py
       and tests/test_release1.py run the preset test in CI on the release-1 multiplier at
       ss -40 C, 500 cycles from each start (``python -m pytest -s tests/test_release1.py -k presets``
       at a7d9782, doc/wells.md). SG13G2, ISC with its sized branches and no ties, with the drawn
       wells (the same test at 4e8f06c): 2.2539 V, worst start 0.002 % off. SKY130, ideal gate sources at the ISC targets because its ISC chain holds
       no state: 0.004 % with the ties; without them the solve does not settle in 2,400 cycles and
       the shifted starts end 9.4 % low and 20.9 % high. tests/test_presets.py holds the
       comparison to its limit. The loaded start from 1.0 V waits for the coldstart bench:
       ``olarect:check:loaded_start_sky130``.
   * - V3
     - The junction rule has no route into signoff's extracted runs. Magic extracts no well
       junctions, only 120 aF/um2 of linear well capacitance, diodes in a cell schematic fail LVS,
       signoff cannot extract SG13G2's isolbox, and a deck's own include of ps2nw is dropped.
     - high
     - The diodes stay out of the cell schematics. Every well net is labelled in the layout. The
       benches add the diodes on those nets from one generated model file that the signoff
       configuration names under ``[spice] include``, at tt, which the file says. One extracted
       tt run with and without the diodes shows the double count with Magic's capacitance.
     - The tcd_n and tcd_p schematics of both kits hold no junction. The layouts label PW, DNW and
       NW (doc/cells-sky130.md, doc/cells-sg13g2.md). ``make`` writes build/K/models/wells.spice
       for both kits, and each signoff configuration includes its kit's file; the SKY130 header
       says that the multipliers are tt's. On SG13G2 the p-well and the isolation body are placed
       as dpwdnw and ddnwpsub at the drawn sizes rather than as isolbox, whose built-in 1.05 um
       ring overstates the drawn p-well by 18 % (doc/wells.md). Every deck that ``olarect`` writes carries the junctions at the drawn sizes
       (tests/test_wells.py). Not run yet, because no extracted bench exists:
       ``olarect:study:well_double_count_sky130``, ``olarect:study:well_double_count_sg13g2``.
   * - V4
     - The n-TCD half-wave sweep drove the wrong terminal. Driven at its anode, the p-well cannot
       stay at the DC terminal, PCE is about half of the cathode-driven form's and VB_opt comes
       out 20 to 35 mV low, against the 30 mV of the release-1 proof.
     - high
     - ``olarect sweep`` drives the n-TCD at its cathode, with the negative output at its anode
       and its deep n-well on VSS, as the chain places it; the p-TCD keeps RF on its anode. The
       anode-driven form is run at tt 27 C and printed beside it for comparison only. The sweep
       also runs at ss -40 C and ff +60 C. Release 1 is run again from the new optimum.
     - ``make sweeps`` at 0dd7744 (doc/sweep-sky130.md, doc/sweep-sg13g2.md). SKY130's n-TCD
       peaks at 0.708 V and 49.9 % driven at its cathode, against 0.672 V and 25.1 % at its anode,
       where the p-well's mean sits 331 mV below the output. SG13G2's n-TCD peaks at 0.512 V both
       ways, at 61.2 % against 37.2 %, with the anode-driven p-well 499 mV below the output.
       tests/test_sweep.py reads the orientation from each netlist (RF on the cathode, the load on
       the anode). It holds the committed curves to their shape at each corner and the PCE of the
       optimum points to a numpy integration of the same run's waveforms, wells' junctions in.
       Release 1 from the new optimum: doc/release1-sky130.md, doc/release1-sg13g2.md,
       doc/release1-attempts.md. One curve misses its shape:
       ``olarect:test:sweep_shape_sg13g2_ss_m40``. The SKY130 chain still holds no ISC state:
       ``olarect:study:isc_sizing_sky130``.
   * - V5
     - The SG13G2 half of the implant check would repeat signoff's checks: its SG13G2 deck
       already holds Rhi.c (pSD and nSD enclosure 0.18 um), Rhi.d (SalBlock to Cont 0.20 um) and
       Rhi.e (EXTBlock enclosure 0.18 um). On SKY130 a random draw of layout faults found rbias
       with urpm's edge moved in by 0.13 um, 0.07 um round the body, passing signoff's drc.
     - high
     - The check covers SKY130 only: urpm 0.20 um (urpm.3, the value of rpm.3), psdm 0.11 um
       (rpm.4) and npc 0.095 um (rpm.5) round every res_xhigh_po body, with cases just past each
       limit and the draw's survivor; the SG13G2 document says which of signoff's rules cover
       rhigh.
     - ``olarect implants`` (olarect/implants.py), run by ``make checks`` on rbias, tcd_n and
       tcd_p, which pass at 0.200, 0.125 and 0.095 um (``make checks`` at b82f6a9,
       doc/isolation.md). tests/test_implants.py fails the survivor, rebuilt from the built rbias,
       with 0.070 um, and fails urpm 0.19, psdm 0.10 and npc 0.09 um while each limit passes.
       doc/isolation.md holds the SG13G2 note until an SG13G2 cells document exists. signoff's
       deck gap stays listed with this check standing in:
       ``olarect:tool:drc_resistor_implants_sky130``.

Severity is judged from the failing case. High means that a signed-off macro could fail on a tag
or a limit could pass falsely. Medium means that a run or check could be wrong or CI could miss its
budget, while sign-off would still catch the fault. Low means cost or tidiness only. A key in the
last column is a row of signoff/pending, and the finding stays open until that row is removed.

Checked and found sound
-----------------------

The review also checked the following parts of the plan and found them sound:

- Magic's SKY130 and SG13G2 tech files extract the p-well over deep n-well or nBuLay as a node of
  its own. A missing isolation well therefore merges the bulk into VSS and fails LVS. On SKY130 this
  is exercised by the fault entry missing_isolation_lvs in signoff/rect5_sky130.toml, which fails
  lvs on tcd_n, beside missing_isolation_check, which runs the isolation check. On SG13G2 it stays open as
  ``olarect:fault:missing_isolation_sg13g2``.
- A shorted flying capacitor halves VDD and fails vout_180k. The fault is not entered yet
  (``olarect:fault:shorted_flying_cap_sky130``, ``olarect:fault:shorted_flying_cap_sg13g2``).
- signoff accepts a bench that runs three temperatures inside one run, as the load bench does.
- The bias power (about 0.9 uW) and the SKY130 resistor area (below 5,000 um2) are within budget.
  Note that this bias power predates the bias rails. The plan's stacked SKY130 rails draw about
  6.2 uW.
- The SG13G2 area holds only with the MIM capacitors placed over the resistors
  (``rect5_sg13g2:spec:area``).

Not taken
---------

Two suggestions of the review were not taken.

Running the kit's KLayout LVS on SG13G2 as a make step
   The specification counts a check that the sign-off command makes as delivered by calling the
   command, and the project writes no runner for what the command checks. signoff's lvs (Magic
   extraction, netgen compare) is the LVS on both kits. On SKY130 it passed on tcd_n, tcd_p and
   rbias in the run recorded in doc/cells-sky130.md (commit 46b2000). The SG13G2 cells are not
   built yet, and the SG13G2 datasheet must say which tools ran and that the KLayout deck was not
   run (``olarect:view:datasheet_sg13g2``).

Running load, vmin and mc from the zero state
   On SKY130 the zero state does not start at 500 mV (R3), and from zero every run would take
   milliseconds of simulated time. The locked table defines the steady-state rows as figures of the
   operating branch: each run starts from a seeded operating state and proves by its drift row that
   it settled (R4). Cold start is judged by its own row, cold_start. The load and vmin benches start
   from the record's solved states (doc/benches-sky130.md, doc/benches-sg13g2.md); mc is not built
   yet (``olarect:bench:mc_sky130``, ``olarect:bench:mc_sg13g2``).
