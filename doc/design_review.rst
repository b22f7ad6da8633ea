Design review findings
======================

The plan was read by three reviewers before any design work, and a second review of the plan followed. This table keeps each finding with the fix taken and the test or run that covers it. Where that test does not exist yet, the row names the part that will add it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - The first step rule moved every variable by the same large step, so the search clamped to grid corners, and a flipped gradient sign passed the proof test about as often as the right one.
     - Each iteration evaluates one random variable one grid step either side and moves it max(1, round(s/n)) steps against the sign. The proof uses a test function of at least 2500 points with 10 % budget, and random search must do worse.
     - ``tests/optimise.test`` judges the descent against random search with the same budget by hit rates over seeds 1 to 200 (see R24). On the 4096-point test function with 10 % budget it hits for 0.510 of the seeds against 0.305, a lead of 6.30 sigmas of random search's rate (optimise-proof-function, ``make bench-optimiser`` at commit 1c1b4c1). The planted gradient_sign fault brings the test function to 0.330 against 0.305 (+0.77 sigmas), and signoff's faults check sees optimise-proof-function fail.
   * - R2
     - high
     - With the ring stopped, a floating TSPC node leaks at ff and 100 C (47 nA into 3 fF, 0.9 V in about 0.06 us), corrupts bit 0 and clocks bit 1. A bench with one short gap never shows it.
     - The stopped ring leaves the TSPC in its driven phase and the other node gets a weak keeper. The sensor bench loads at the minimum and the maximum (1 us) gap, and measures standby after a clear.
     - The stopped ring holds ``ring_out`` low, where the TSPC's first two stages are static, and its one dynamic node qb has a weak keeper (Sensor ring design notes, First counter bit). The counter bench loads the register 12 ns and 1 us after the last edge with the clock held low, once with bit 0 low and once high, and the rows ``counter_hot`` and ``counter_hot_loads`` (ff, 100 C) hold both loads equal and within one count: all four loads read exactly in ``signoff run signoff/sensor.toml``. The sensor bench does the same on the whole sensor at every corner at 0 and 100 C (rows ``sensor_loads`` and ``sensor_hold_states``, met in the signoff run at fc53216), and measures the standby current after a clear (1.5 to 244 nA).
   * - R3
     - high
     - The plan's CI reached 59 minutes before the ring grid, and over 90 with it.
     - The ring grid is swept once outside CI and one point is simulated again in CI. starved_tspc aims at the single row edges_counted_fast.
     - The ring grid is recorded in ``tests/cases/ring_grid.csv`` and the proof, over 200 seeds and five cases, takes about 8 s of one core with the rest of ``tests/optimise.test``. CI simulates one of its points again (``tests/evaluate.test``, evaluate-grid-current, about 25 s), and the two optimiser faults rerun only ``make test-optimiser``. CI time from a clean clone on two cores is given in the closing note of each part. The row edges_counted_fast shares its run with edges_counted, and starved_tspc reruns only that row.
   * - R4
     - medium
     - tcltest exits 0 when a test fails, so a failing unit test or a caught optimiser fault would pass.
     - ``tests/all.tcl`` reads each file's results, prints the known misses, ends with "N passed, M failed" and exits 1 on a failure that is not listed.
     - ``tests/runner.test``: a clean folder, an unlisted failure, a listed miss, a file that stops early, a skipped test and an empty folder. The optimiser faults rely on it, since ``make test-optimiser`` must exit non-zero and print the failing test's name (``optimise-proof-function failed``).
   * - R5
     - medium
     - A TSPC sized for the fastest grid ring counts the chosen ring with a margin of five, so a starved device still counts every edge.
     - Size the TSPC for 1.5 GHz at ff and 0 C, and set the starving of the fault by simulation at the chosen point.
     - The TSPC toggles at 1.5 GHz at ff and 0 C after extraction (row ``counter_fast``). The drawn ring runs at 413 MHz there, so the margin is still wide: lengthening the output stage's clock device xn4 to the 20 um model limit left the cell counting on schematics. The planted fault first lengthened the stage 2 precharge device xp3 to 5.75 um, which counted 5 too high at the plain ring and escaped at the split ring. It now shortens the keeper on qb to 0.3 um, so that stage 3's pull-up stalls against it: at the split ring after RC extraction the sensor bench reads -2.73 at ff and 0 C (edges missed) and +0.26 at tt and 27 C (signoff run at commit 1b05bcd and a copy with the patch). The fault must be chosen again at the sizing study's point.
   * - R6
     - medium
     - A 50 ns window never toggles bits 6 to 12, so a broken upper bit or a short LOAD gap passes.
     - The counter and sensor benches preset the counter just below a carry through every bit and load at the minimum gap as well as the maximum.
     - ``benches/counter.sp`` presets 4092 so that the last of four edges carries through every bit into bit 12, and loads at the minimum gap and after 1 us (rows ``counter_fast``, ``counter_hot``, ``counter_slow``, ``counter_settling``). Its first 6 ns gap read 3968 for 4096 at ss and 100 C after extraction, and the gap is now 12 ns against a full carry of 9.48 ns on RC netlists (10.41 ns with the earlier time step). ``benches/sensor.sp`` does the same on the whole sensor, with the preset set from the counted edges so that the last one makes the full carry, and loads 15 ns and 1 us after EN falls (rows ``edges_counted`` and ``sensor_loads``, met at every corner in the signoff run at commit 1b05bcd). The presets reach every piece of their nets after RC extraction (``benches/preset_post.tcl``, ``tests/preset_post.test``).
   * - R7
     - medium
     - An objective of ring power alone scores S 5 and S 9 nearly alike, while the counter takes about as much again.
     - F is ring power plus E_tail x f, with E_tail measured once on the transistor-level counter.
     - ``lib/evaluate.tcl`` scores F as the ring power plus ``etail_fj`` x f(25 C), checked by hand in ``tests/evaluate.test`` (evaluate-score-power: 100 uW plus 64 fJ x 480 MHz is 130.72 uW). The value of ``etail_fj`` (139.4 fJ after extraction, 69.1 fJ on the kit's schematics) and the runs that measured it are given in Sensor ring design notes, Counter energy. At the drawn plain ring F was 182.9 uW against the sensor bench's 186.4 uW at tt and 27 C, 1.9 % apart. At the split ring on RC netlists, with E_tail now holding the TSPC (201.7 fJ), F is 95.08 uW against 92.23 uW, 3.0 % apart, and the steps between the two are measured (Sensor ring design notes, Power against the optimiser's estimate).
   * - R8
     - medium
     - The constrained optimum sits on the binding limit, so about half of the mismatch samples fail.
     - Each constraint carries a guard band of three mismatch sigmas, and candidates run at all five corners and after extraction.
     - The guard bands are the point's ``guard_*`` keys, three sigmas of the 30 samples of the RC-extracted split ring (signoff run on the tree of commit 591376f, read by ``benches/guard.tcl``), and ``tests/evaluate.test`` (``evaluate-guard-*``, evaluate-guard-edges) shows that a figure inside the specification but inside the band is infeasible. Every evaluation runs the whole ring bench at all five corners and judges each row at its worst corner (Sensor ring design notes, Optimiser). Running the candidates after extraction and over mismatch comes with the sizing study.
   * - R9
     - medium
     - The TSPC target and the counter width were set for rings that the power limit excludes, and 12 bits could overflow.
     - The grid starts at Ln 0.5 um, the optimiser rejects f(ff, 0 C) over 1.5 GHz, and W = 13.
     - The row ``count_fits`` (count at 0 C below 6553, which is 2^13 with 25 % to spare) in ``signoff/sensor.toml`` is met: the ring bench's post script gives 1651 counts at ff and 0 C after extraction, and at most 1427 over the 30 samples. The optimiser rejects f(ff, 0 C) over 1.3796 GHz (``tests/evaluate.test``, evaluate-guard-speed). The extracted counter counts a 1.5 GHz clock at ff and 0 C without error (row ``counter_fast``), and bit 1's flip-flop has at least twice the liberty's minimum pulse width at 750 MHz.
   * - R10
     - medium
     - Each mismatch sample's own slope is a full fit, not a one-point trim, and under-reports the spread.
     - The characterisation run writes the typical slope into ``design/sensor.point``, and the ring bench prints the slope it used.
     - ``benches/ring_post.tcl`` reads ``trim_slope`` from ``design/sensor.point`` and prints it beside ``trim_error_c``, and signoff's 30 samples give trim errors of 4.85 to 7.27 C (stretch row trim_spread). ``tests/ring_post.test`` (ring-post-trim-typical, ring-post-trim-steep, ring-post-no-slope, ring-post-rising-slope) and ``tests/calibrate.test`` (``calibrate-trim-*``) check the trim by hand. The slope is the tt fit after extraction until the long-form characterisation writes it (``dawnring:long_form`` in ``signoff/pending``).
   * - R11
     - low
     - A lone maximum on count_error lets a counter that drops 30 edges pass.
     - edges_counted and edges_counted_fast hold count_error between -1 and 1.
     - Both bounds are in the locked rows, and ``benches/sensor.sp`` prints ``count_error`` with its sign, the larger in size of its four loads. In ``signoff run signoff/sensor.toml`` at fc53216 it lay between -0.17 and +0.49 at every corner at 0 and 100 C.
   * - R12
     - low
     - A transient sized for typical points ends before its window at the slow corners, and a failed point stored with its power alone looks cheapest.
     - Transients run for a count of periods, and a failed evaluation is stored as infeasible.
     - ``benches/ring.sp`` sizes every transient from the measured period and stops with an error when ``ring_out`` gives too few edges. ``tests/ring_bench.test`` (ring-bench-dead) and ``tests/drain_bench.test`` (drain-dead) show that a ring that never starts gives no figures. The post script turns a cut-short, empty, garbled or missing log, a failed measure and a flat count into exit 1 (``tests/ring_post.test``, ring-post-truncated, ring-post-empty, ring-post-garbled, ring-post-nan, ring-post-missing, ring-post-failed-measure, ring-post-twice, ring-post-flat), and the calibration routines refuse short, flat and non-numeric input (``tests/calibrate.test``). A failed evaluation is stored as infeasible with F = Inf (``tests/optimise.test``, optimise-failed-stored and optimise-compare-failed, and ``tests/evaluate.test``, evaluate-batch-failed and evaluate-score-failed). A failed point in a paired evaluation is the worse of the pair and two failed points are a tie, so the step stays defined (optimise-gradient-failed, optimise-failed-pair, optimise-descent-moves).
   * - R13
     - medium
     - A TSPC device narrowed in the layout alone fails LVS before any simulation, so it never shows that the bench catches missed edges.
     - starved_tspc changes the TSPC size in ``design/sensor.point``, which the schematic and the layout both read.
     - ``tests/faults/starved_tspc.patch`` sets ``tspc_lk`` 0.3 in ``design/tspc.point`` (the keeper on qb, 1.0 um long in the design), and its build (``make build netlists``) redraws the TSPC and rewrites its schematic, so DRC and LVS pass and only ``spec:edges_counted_fast`` can catch it. The earlier setting, ``tspc_lp3`` 5.75 um, counted 5 too high at the plain ring and escaped at the split ring (Sensor ring design notes, Planted faults).
   * - R14
     - high
     - Frequency ratio and fit residual pull against each other. No point of 378 reached ratio 1.15 with a residual under 1.90 C.
     - The finger counts are separate variables and the residual is a constraint from the start. The study finds a point that meets both rows after extraction, or records three attempts that show none exists.
     - The drawn point misses both after extraction, with residuals of 3.01 to 4.14 C and ratios of 1.113 to 1.157 (Sensor ring design notes, Figures after extraction). See case 2 of the second review below.

Second review
-------------

The second review read the plan and the specification and simulated nothing. Each case below was checked with the shortest run that would show it.

**Case 1. The minimum LOAD gap leaves out the ring drain and the register set-up.** The case holds, and the counter bench showed it. After EN falls, an edge already in the loop still runs through the remaining stages and the buffer, and only then does the ripple through the 13 bits start. ``bin/dawnring drain --corner ss`` (``benches/ring_drain.sp`` on the extracted ring, 100 C, worst of eight phases) gave a last ``ring_out`` edge 1.69 ns after EN falls, against a period of 3.89 ns (with the TSPC as load, at 086d9e6), and 3.20 ns on the split ring after RC extraction (period 6.80 ns, at d2a5350). The counter bench (``benches/counter.sp``) chooses its preset so that the last edge makes the full carry. With a load 6 ns after that edge, chosen from a schematic ripple of 4.2 ns, the extracted counter and register at ss and 100 C read 3968 for 4096, since the full carry took 9.6 ns. The gap after the last edge is 12 ns, held by the row ``counter_settling``. On the split ring after RC extraction it holds the full carry to 11.8 ns, the gap less the register set-up of 0.18 ns measured by ``benches/setup.sp``, and 9.48 ns is measured. The minimum gap from EN low is the drain, the carry and the set-up with a margin of 1 ns, 15 ns. The sensor bench now loads 15 ns after EN falls, after a preset that makes the last counted edge carry through every bit, and its rows ``edges_counted`` and ``sensor_loads`` are met at every corner.

**Case 2. The plain ring cannot meet the ratio and the residual together.** The case holds, with one correction. A counter reads frequency, so it is the frequency that must fall linearly with temperature, and the period must then rise faster than linearly, not slower. A ring whose period rises exactly linearly at a ratio of 1.15 leaves 1.85 C in a five-point fit of the 4 us counts (1.79 C without the counter's rounding), as the case says. Schematic runs bear out the rest. Of 288 plain five-stage rings on the plan's grid, none with a ratio of 1.15 or more has a residual under 3.06 C, and three, five and nine stages do no better. Wider NMOS, series resistors and a split-bias current-starved ring were then tried (Sensor ring: topology study). A seven-stage ring whose pull-up current copies an NMOS (falling with temperature) and whose pull-down current copies a PMOS (rising with temperature) meets the ratio, the residual and the resolution at all five corners and in all 30 mismatch samples on schematics, with a worst residual of 1.48 C at fs and so without margin. The drawn ring is still the plain one, and its rows stay open after extraction. The case stays open under ``dawnring:study:sizing`` in ``signoff/pending``: the sizing study must draw the split ring and close the rows after extraction with margin.

**Case 3. Nothing shows that CLR clears the counter.** The case held for the plan and is fixed. A tied-off reset in the netlist generator would go into the layout too, so LVS passes, and no row read the count after a clear. The sensor bench's second pass now presets every bit high, clears, waits, measures the standby current, and counts a window from zero; both of its loads go into ``count_error`` with a preset of zero. In the signoff run at fc53216 every such load was within 0.5 of a count at all corners at 0 and 100 C.

**Case 4. A flip of bit 0 during the 1 us hold can hide inside the one-count limit.** The case holds for the plan. A leakage flip adds one count whichever way it goes, so an error of -0.6 can become +0.4, and each run holds only one bit-0 state. The counter bench now fails unless both loads of a pass read the same count (``loads_differ``), and it runs two passes whose presets differ by one, so bit 0 is held for 1 us at ff and 100 C in both states. Both pass on the extracted counter. The sensor bench does the same on the whole sensor (rows ``sensor_loads`` at 0 and 100 C and ``sensor_hold_states`` at 100 C), and both are met at every corner.

Revision 2
----------

The plan was revised for the split-bias starved ring, and one more reviewer read the revision. Its findings and what now covers them:

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R15
     - high
     - Every binding row comes from the ring bench's ``.measure`` frequency, which no counter checks. Timing a rising edge to the next falling edge would double f, resolution would read 0.17 instead of 0.34 C per count, and every row would pass on a wrong figure.
     - The ring bench also counts bit 0 of its TSPC load over the span of the frequency measurement and prints ``edge_gap_pct``, the largest gap between f and twice the bit-0 edge rate over the five temperatures. The project's rows ``ring_edges_agree`` and ``ring_edges_agree_mc`` hold it at 1 % or less at every corner and in every sample.
     - ``benches/ring.sp`` counts bit 0's mid-supply crossings in both directions over the 21 ring periods of the span and halves them, since an odd span holds 10 or 11 rising edges by bit 0's phase. ``tests/ring_post.test`` (``ring-post-edges-*``) has a case just past 1 % and one just inside, the worst gap at 0 C and at 100 C, and a missing and a garbled bit-0 figure. ``tests/ring_bench.test`` runs the deck on a stand-in that divides by two (0 %) and one that does not (100 %), and ring-bench-edges-schematic counts bit 0's rises again in Tcl from the written waveform of a run on the schematic cells and holds the two counts within one edge. Both rows are met in ``signoff run signoff/sensor.toml`` at commit a3969b0, at every corner and in all 30 samples.
   * - R16
     - high
     - The step max(1, round(s / n)) with s a quarter of the index range is one index for every n on grids of six values or fewer, so the descent never settles on either ring grid.
     - A real-valued position in index space that moves by (s / n) x g with s the whole index range, rounded only to evaluate.
     - ``lib/optimise.tcl`` takes this step. ``tests/optimise.test`` checks it on La's eight values (optimise-step-la: 7, 3.5, 2.333 and 1.75 index at g = 1, exactly 0.5 at n = 14 and 0.467 at n = 15) and shows a descent that ends when its rounded point stops moving (optimise-descent-still). A restart draws its point at random, so the 1,920,000-point full space starts at once (optimise-full-space). Issue 19 made n count only the iterations that simulated a point, so that iterations which read the table no longer shrink the step (optimise-step-count-table, optimise-step-count-new). The proof by hit rates (R24) holds on the test function and on the split grid, judged against the specification's limits, at half and at a quarter of the grid. On the ring grid the descent leads random search by 2.97 sigmas at half (0.615 against 0.510) and 1.63 at a quarter, under the 3 it asks for, and optimise-proof-ring and optimise-proof-ring-quarter are listed in ``tests/known_misses`` (Sensor ring design notes, Optimiser, Proof).
   * - R17
     - high
     - starved_tspc and the crossings are set at one ring frequency, and redrawing the ring or choosing a new point moves it. A patch of ``design/sensor.point`` stops applying once the optimiser rewrites the file.
     - The TSPC sizes live in ``design/tspc.point``, which the optimiser never writes. The fault is set again at each new ring, and the crossings run with the short benches before the long form.
     - ``design/tspc.point`` holds the five TSPC sizes, read by ``layout/netlist.tcl`` and ``layout/build.tcl`` through ``point::read_tspc`` (``tests/point.test``, point-tspc-*, and ``tests/netlist.test``, netlist-tspc-*). ``bin/dawnring optimise --write`` rewrites only the variables' lines of ``design/sensor.point``. The starved_tspc patch edits ``design/tspc.point`` and was set again at the split ring (the keeper 0.3 um long), where signoff's faults check reports it caught at -2.73 counts at ff and 0 C in the run at commit 1b05bcd, with tt and 27 C at +0.26 in a copy with the patch. It sits in a narrow window of keeper lengths (Sensor ring design notes, Planted faults). The crossings are not built yet.
   * - R18
     - high
     - A process monitor on the sensor's EN would draw over 400 uW per conversion and overflow 13 bits.
     - The monitor gets its own enable, counter and power row, with enough stages to stay under 1.5 GHz.
     - Not built yet (``dawnring:block:process_monitor``).
   * - R19
     - medium
     - The supply-compensated variant and the monitor add about 22 minutes of CI, the run times predate RC extraction, and signing off only the default configuration leaves the variant's supply row ungated.
     - Run times measured on RC netlists, one budget for every configuration, and CI signs off every configuration.
     - ``.ci/run`` on a fresh clone on two cores, each group timed (Sensor ring design notes, CI run time). At commit 1b05bcd it took 40.6 minutes, with the sensor 11 minutes over its 28-minute share, mostly in the ring bench's 30 samples. The ring bench then took its frequency over an even span of 10 periods (closer to a long reference than the old 21) and left the raised-supply pass out of the samples, and at commit 54b168f CI took 30.1 minutes. Three later runs of the same benches took 32.1 to 33.5 minutes, one of them with nothing else on the machine, so runs spread by about 11 % with the machine itself. The sensor and counter benches then let their step grow to 10 ns through the idle gap, with the same figures, and at commit 1d821f7 CI took 24.2 minutes: unit tests 100 s, the spec check 1265 s with 38 core-minutes of benches, faults 82 s. The sensor's part was 22.5 minutes, or 25.1 at the 11 % spread, against its share of 28.

Revision 3
----------

One more reviewer read revision 3 of the plan, which folds the ring, makes the bias topology a variable, adds the estimated mode and repairs the optimiser's step and proof. Its findings carry no severity.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - ID
     - Failing case
     - Fix
     - Covered by
   * - R20
     - The estimated mode was to be held to extraction on frequency (2 %) and ratio (0.005) alone. The residual is about 25 k in C, so at sf a model exact at 0 and 100 C but 0.5 % high at 50 C moves k by 0.085 and the residual by about 2.1 C while passing both. The hold points were all split rings, while most of the grid is mixed.
     - The hold also bounds the bow k (0.005) and the residual of the unrounded counts (0.15 C) at every corner, covers S 5, S 9 and both bias topologies, and a miss stops the study until the model is fitted again.
     - ``lib/hold.tcl`` holds f, the ratio, the bow k and the residual of the unrounded counts at every corner, and ``tests/hold.test`` tries a case just past each tolerance. ``benches/wiring_hold.tcl`` ran the estimated and the extracted mode at the carried ring, at S 5 (s5_fn2, s5_fn4), S 7 (s7_fn3) and S 9 (s9_fn1) split points and at the five-stage mixed point (``tests/cases/wiring_hold/hold.csv``, judged again from its columns by ``tests/hold.test``). Five points hold at every corner. s7_fn3 misses (bow off by up to 0.108 and residual by up to 2.03 C, f within 1.7 %). ``runs/hold_s7_fn3/variants.csv`` ran the hold's decks again at reltol 1e-5: the five points hold there too, and the bench's own error is at most 0.0015 in bow at them. At s7_fn3 that error is itself past the tolerances at four corners, the model still misses at the finer step, and so do two ideal forms of the model with each net's capacitance taken from the extraction. So the point is a listed miss out of reach of the model's form, and the sizing study searches with the model, confirming its best points on the extracted ring (Sensor ring design notes, Estimated mode). ``tests/estimate.test`` holds the estimated mode at the design point to the extracted tt figures in CI.
   * - R21
     - Lc and Ld exist only on mixed points, so a uniform restart lands on the split bias with p = 0.038, and with 14 restarts no descent is split with p = 0.58. The bias's index range of 1 also freezes it after the third step.
     - The bias topology is not a descent variable. The search runs once for each topology on an equal share of the budget, and the best points are compared.
     - The bias topology is on the grid. ``design/sensor.point`` names ``bias``, split or mixed, and a mixed point gives Lc and Ld, which ``lib/point.tcl`` refuses on a split point (``tests/point.test``). Both bias cells, ``ring_bias_split`` and ``ring_bias_mixed``, are drawn, netlisted and signed off in DRC and LVS at every point (Sensor ring design notes, Design point and Bias cell). The optimiser's ``full`` space holds the split bias's variables and keeps a mixed design point's bias, Lc and Ld as they are, so no restart draws the bias. ``bin/dawnring optimise --bias both`` searches the spaces ``full_split`` and ``full_mixed`` one after the other from one seed on equal halves of the budget, each with its own record that ``--resume`` carries on, and picks the better of the two best points. The unit tests hold each search to its own bias's points and check the shares, the resume and the choice on a test function (Sensor ring design notes, Optimiser, One search for each bias). The sizing study of revision 3 ran the two searches as two processes of 400 evaluations each, ``--bias split`` and ``--bias mixed``, each writing the record that ``--bias both`` names for its bias, and a ``--bias both --resume`` over copies of their first rows replayed both (Sensor ring design notes, Sizing study of revision 3).
   * - R22
     - With the buffer at the far end from the NAND, the feedback node would run the second row again, about 2 fF at the drawn ring's 0.12 fF per um, twice a stage output's wiring. Tapping a far-end stage instead would leave ``ring_out`` high through the LOAD gap at some S.
     - The buffer sits beside the last stage at the NAND end, and only the bias cell closes the far end.
     - The folded ring places the buffer at the NAND end of the upper row, and the feedback drops from the last stage's output straight to the NAND's input a. ``tclsh benches/wiring.tcl --corner tt -j 2`` at commit ce8b18b (``runs/wiring-tt-nodes.csv``) gives the feedback node 2.35 fF of wiring, buffer input included, against 6.95 fF on the one-row ring and 2.52 fF on the heaviest stage output, the node that climbs from the lower row to the upper (Sensor ring design notes, Tiling). The buffer's input is still the last stage's output, so a stopped ring holds ``ring_out`` low at every S, and the sensor rows ``sensor_loads`` and ``sensor_hold_states`` hold on the folded ring.
   * - R23
     - The estimated mode adds junction areas and one capacitor a net but no nodes, so it costs what a schematic evaluation does, about 80 core-seconds at five corners against about 400 for an extracted one, not 15, and a study of 2,000 evaluations would take about 45 hours on four cores.
     - The plan states about 80 core-seconds, the study's budget is sized from a measured evaluation, and cheaper screening is left to the designers.
     - ``taskset -c 7 tclsh benches/eval_cost.tcl --out runs/eval-cost.csv`` at commit ba11eea ran one evaluation of the carried point at the five corners in each mode one after another on one core: 94.9 s schematic, 99.4 s estimated and 231.1 s extracted. The estimated netlists do add nodes, a resistor on every diffusion column and switching gate, and a second run gave 82.3, 111.3 and 238.4 s on a loaded machine. ``benches/screen.tcl`` measured a screen on the binding corner over the recorded runs without building it into the optimiser (``runs/screen.csv``; Sensor ring design notes, Estimated mode). The sizing run of revision 3 takes its budget from these costs.
   * - R24
     - The step scale a was to be chosen from the proof's hit rates, on the seeds that then judge the proof. At half the ring grid random search hits with p = 0.5, so over 200 seeds the bar is 0.606, and a descent whose true rate is 0.57 passes with p of up to 0.48 when the best of four values of a is taken on those seeds.
     - a is chosen on a seed list of its own, every value tried is recorded with its rates, and the proof's fixed list judges once.
     - ``tests/proof.tcl`` keeps seeds 1 to 200 for the proof and 1001 to 1200 for choosing settings, and optimise-seed-lists holds the two lists apart. ``tclsh benches/step_scale.tcl runs/step_scale.csv`` at commit 011d525 recorded the rates of a at the whole index range, half and a quarter on the tuning seeds, and the whole range was taken for the largest least margin over the five cases (+2.60 sigmas). optimise-scale-record-current runs the record again in CI and holds ``optimise::settings`` to its choice (Sensor ring design notes, Optimiser, Step scale). The proof then ran once on seeds 1 to 200 and holds on three of its five cases (R16).

Changes the unit tests let through (issues 14 and 19)
-----------------------------------------------------

Each change below is a single operator in ``lib/optimise.tcl``, ``lib/evaluate.tcl``, ``lib/spice.tcl``, ``lib/calibrate.tcl`` or ``benches/crossings.tcl`` that the unit tests used to pass, found by random draws over the code for issues 14 and 19. Each was applied to a scratch copy of the file, and the test named beside it fails on the change and passes on the code. The last three cannot alter any result, and the reason stands in each row.

.. list-table::
   :header-rows: 1
   :widths: 45 25 30

   * - Change
     - Test that catches it
     - What it shows
   * - ``> 1`` to ``> 2`` in the choice of the variables that a descent draws (``$count < 2`` to ``$count <= 2`` before issue 19)
     - optimise-two-values
     - A two-value variable is probed, a one-value variable is not.
   * - ``min($count - 1, $position + 1)`` to ``min($count - 2, $position + 1)`` for the upper point of the pair
     - optimise-neighbours
     - The pair reaches the top value, from inside the grid and at each edge.
   * - ``$value < 1`` to ``$value < 2`` in the check of -budget, -restarts and -iterations
     - optimise-counts-one, with optimise-counts-zero
     - 1 is accepted for each of the three and 0 is refused.
   * - ``max(abs($high), 1e-12)`` to ``min(abs($high), 1e-12)`` in the penalty over an upper limit
     - optimise-score-over-max
     - A residual of 1.8 C against 1.5 C adds 200 uW, by hand.
   * - epsilon 0.5 to 1.0 in ``optimise::settings`` (default -epsilon 0.0 to 1.0 before issue 19)
     - optimise-settings, with optimise-descent-default
     - The settings of a sizing run, which the proof also uses, and a search that ends on them by default.
   * - ``min($count - 1.0, ...)`` to ``min($count - 2.0, ...)`` in the clamp of a descent's position
     - optimise-clamp, with optimise-descent-ends
     - A position just past the top of the grid comes back to its top value, and a descent moves onto that value.
   * - ``max(0.0, ...)`` to ``max(0.1, ...)`` in the same clamp
     - optimise-clamp
     - A position just below the grid comes back to exactly 0, and one just inside stays where it is.
   * - The netlister's ``2>@1`` to ``2>=@1`` in ``evaluate::run`` (``evaluate::schematic_cells``)
     - evaluate-netlister-message
     - A failing netlister's own message reaches the error. With the change its stderr goes to a file named ``=@1`` and the error says only that the child process exited abnormally.
   * - ``num_threads=1`` to ``num_threads=2`` in the run folder's ``.spiceinit`` (``lib/spice.tcl``)
     - spice-run-init
     - The folder of a run holds exactly the four lines, one thread among them.
   * - ``$key eq "stretch" && $value eq "true"`` to ``||`` in ``calibrate::spec_limits``
     - calibrate-limits-stretch, with calibrate-limits-stretch-garbled
     - A row with ``stretch = false`` stays among the constraints and one with ``stretch = true`` leaves them. The line now also refuses a stretch that is neither true nor false.
   * - ``* $title`` to ``/ $title`` in the deck's title line (``spice::compose``)
     - None, an equivalent change
     - ngspice takes the first line of a deck as its title whatever it holds, and nothing reads the title back. It reappears only in the log's ``Circuit:`` line, which ``spice::figures`` never takes for a figure, since a colon follows the word.
   * - Default ``workers`` of ``evaluate::run`` from 1 to 2
     - None, an equivalent change
     - Every caller that runs corners passes its count of workers (``bin/dawnring evaluate`` passes ``--jobs``), and the workers only set how many corners run at once. Each corner runs in its own folder and the figures are read back in corner order.
   * - ``exit 1`` to ``exit 2`` when ``benches/crossings.tcl`` fails
     - None, an equivalent change
     - Both are failures to ``make crossings`` and to the shell, and nothing reads the value of the status.
