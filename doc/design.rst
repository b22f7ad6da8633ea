Sensor ring: design notes
=========================

The ring is an odd loop of S inverting stages. Stage 0 is a NAND2 whose second input is the enable, so the loop runs while EN is high and stops with the NAND output high when EN falls. The other S - 1 stages are current-starved inverters with split or mixed bias, and one plain inverter buffers the loop into ``ring_out``, so the counter load does not sit on the loop. With an even number of inverters behind the NAND, a stopped ring holds ``ring_out`` low.

Each starved stage has a PMOS header above its PMOS switch and an NMOS footer below its NMOS switch. The headers share the bias ``vbp`` and the footers share ``vbn``, and both come from one bias cell, ``ring_bias_split`` or ``ring_bias_mixed`` as the point names. ``vbp`` is a PMOS diode at the header length over an NMOS held on by VDD, so the pull-up current copies an NMOS current, which falls as the die warms. ``vbn`` is an NMOS diode at the footer length under a PMOS held on by VSS, so the pull-down current copies a PMOS current, which rises with temperature at 1.8 V. The balance of the two edges sets how much the frequency curve bows, which is why this ring can meet the frequency ratio and the fit residual together where the plain ring of revision 1 could not (Sensor ring: topology study). The mixed bias adds a PMOS from ``vbp`` to ground beside the held-on NMOS and an NMOS from VDD to ``vbn`` beside the held-on PMOS, so that each edge copies a mix of NMOS and PMOS current and the bows of sf and fs come closer together. The bias is not gated by EN, since a starved stage whose header and footer are off would float and the stopped ring must hold ``ring_out`` low.

Every cell is drawn by our own Magic Tcl (``layout/leaf.tcl``) with paint, box and label on sky130A, and tiled by ``layout/tile.tcl``. ``layout/netlist.tcl`` types out the schematics in ``cells/`` from the same design point, and signoff's ``[[rebuilt]]`` check holds the committed files equal to freshly written ones. Each finger is its own device in the schematic, so no subcircuit of ours carries ``m=``.

Design point
------------

``design/sensor.point`` holds the point that the cells are drawn at, ``topology split`` and ``bias mixed`` with the five-stage mixed ring of the topology study (Sensor ring: topology study, The drawn mixed ring), which the sizing study of revision 3 chose after its extracted check (Sizing study of revision 3, below). Until then it held the carried split ring (S 7, fh 2, La 7 um, Lb 4 um, bias split), whose figures the older sections below still give where they say so. ``topology split`` is the starved ring of revision 2 and later, and ``bias`` names its bias topology, split or mixed. A mixed point also gives Lc and Ld.

.. list-table::
   :header-rows: 1

   * - Variable
     - Value
     - Grid
     - Meaning
   * - S
     - 5
     - 5, 7, 9 (3 also in the widened grid)
     - Stages in the loop, the NAND and S - 1 starved stages
   * - fn, Ln
     - 1, 0.5 um
     - 1 to 4; 0.3, 0.4, 0.5, 0.75 um
     - NMOS switch fingers (0.42 um wide) and length, the NAND's NMOS as well
   * - fp, Lp
     - 1, 0.15 um
     - 1, 2; 0.15, 0.25 um
     - PMOS switch fingers (0.84 um wide) and length, the NAND's PMOS as well
   * - fh, Lh
     - 3, 0.5 um
     - 1 to 4 (5 and 6 also in the widened grid); 0.35, 0.5, 1.0, 1.5, 2.0 um
     - Header fingers per stage (0.84 um wide), and the length of the headers and of the vbp diode
   * - ff, Lf
     - 6, 0.5 um
     - 2, 4, 5, 6, 8; 0.5, 1.0 um
     - Footer fingers per stage (0.42 um wide), and the length of the footers and of the vbn diode
   * - La
     - 14 um
     - 4, 5, 6, 7, 8, 10, 12, 14, 16, 20 um
     - Length of the NMOS held on in the vbp branch
   * - Lb
     - 4 um
     - 1.0, 1.5, 2, 4, 8 um
     - Length of the PMOS held on in the vbn branch
   * - bias
     - mixed
     - split, mixed
     - Bias topology, and the bias cell that the ring places
   * - Lc
     - 4 um
     - 1.0, 1.5, 2, 4, 8 um (mixed only)
     - Length of the mixed bias's PMOS from vbp to ground, gate at ground (0.84 um wide)
   * - Ld
     - 1 um
     - 0.5, 1, 2, 4, 7 um (mixed only)
     - Length of the mixed bias's NMOS from VDD to vbn, gate at VDD (0.42 um wide)
   * - wn, wp, fa, fb
     - 0.42 um, 0.84 um, 1, 1
     - fixed
     - Finger widths of the leaf cells, and the fingers of each branch's held-on device and of its diode

The grid of revision 3 has 1,920,000 split points and 48,000,000 mixed ones, 49,920,000 in all (1,536,000 in revision 2, before La reached 16 and 20 um). The optimiser's ``full`` space is the split bias's variables, and on a mixed design point it keeps the point's bias, Lc and Ld. The sizing run searches each bias in a space of its own, ``full_split`` and ``full_mixed`` (Optimiser, One search for each bias). ``tests/space.test`` holds every length of the grid, Lc and Ld included, inside one of the kit's model bins at its width. The output buffer (one NMOS and two PMOS fingers at 0.15 um) and the bias decoupling (four fingers of 4 um on each bias node) are fixed sizes in ``lib/point.tcl`` (``point::fixed``). The TSPC first counter bit has its own file, ``design/tspc.point``, which the optimiser never writes, so a planted change of a TSPC device still applies when the ring point moves.

``lib/point.tcl`` refuses a point with a missing key, a value off its topology's grid, a word, NaN, Inf or hex where a number goes, or a file that is not a Tcl dict, and hands a value back in the grid's own spelling (``fn 1.0`` is ``fn 1``), since cell names are made from it. A starved point must name its bias, split or mixed. A mixed point must give Lc and Ld on their grids, and a split point that gives either of them is refused, as is a plain point that names a bias, Lc or Ld. ``tests/point.test`` tries a value just off each end of every grid, La 20.1 and the values between 14, 16 and 20 included. A point of ``topology plain`` is checked against the revision-1 grid and typed out as the plain ring. It is kept only so that the recorded plain-ring grid of the optimiser's proof can be simulated again, and ``layout/build.tcl`` refuses to draw it.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
     - Contents
   * - ring_inv_f1 .. ring_inv_f4
     - a, y, vbp, vbn, vdd, vss
     - Starved stage with 1 to 4 NMOS switch fingers at Ln, ff footers at Lf on vbn, fp PMOS switch fingers at Lp and fh headers at Lh on vbp
   * - ring_nand
     - a, b, y, vdd, vss
     - NAND2, not starved. The NMOS side is fn stacks of two devices at Ln (a next to the output, b next to vss), the PMOS side fp devices of each input at Lp
   * - ring_buffer
     - a, y, vdd, vss
     - Plain inverter that drives ``ring_out``, with the bias buses passing over it
   * - ring_bias_split
     - vbp, vbn, vdd, vss
     - Split bias: both bias branches and the decoupling of each bias node to its own rail
   * - ring_bias_mixed
     - vbp, vbn, vdd, vss
     - Mixed bias: as ring_bias_split, with the PMOS at Lc and the NMOS at Ld added
   * - ring
     - en, ring_out, vdd, vss
     - ring_nand, S - 1 copies of ring_inv_f{fn} in the loop, ring_buffer and ring_bias_{bias}, folded into two rows, with the feedback and the middle of the loop on short risers and the upper row's buses dropped to the bias cell

All leaf cells are 5.0 um high and share one row plan, so they abut left to right with their rails, taps and n-well joined. From the bottom edge:

.. list-table::
   :header-rows: 1

   * - Height (um)
     - Layer
     - Use
   * - 0.00 to 0.48
     - metal1 over li, p+ tap
     - vss rail, with the substrate tie along its length
   * - 0.70 to 1.03
     - poly under metal1
     - vbn bus under the NMOS row of the starved stages (the NAND's input b there)
   * - 1.37 to 1.79
     - n diffusion
     - NMOS fingers, 0.42 um wide
   * - 2.13 to 2.46
     - poly, li, metal1, metal2
     - Gate bus (input a) and the signal tracks: in a starved stage the output on metal1 from its drains to the left edge and the input on metal2 from the right edge to a poly contact just past the switch gates; in the NAND and the buffer the input pad at the left edge and the output on li toward the right edge
   * - 2.80 to 3.64
     - p diffusion in the n-well
     - PMOS fingers, 0.84 um wide
   * - 3.98 to 4.31
     - poly under metal1
     - vbp bus over the PMOS row of the starved stages (the NAND's input b there)
   * - 4.52 to 5.00
     - metal1 over li, n+ tap
     - vdd rail, with the n-well tie along its length

The rails take a tap contact and an mcon in turn on every fourth slot of 0.34 um. Every slot was used at first, but signoff extracts each rail as a mesh with a node at every contact, and the sparser rails leave 1658 resistors in the ring's RC netlist against 1883 (``signoff extract signoff/sensor.toml ring tspc_toggle`` before and after the change, at commit 72310a5). In throw-away runs of the whole ring bench at tt on the two extractions (not committed) the run took 190 s against 200 s, the count at 25 C moved from 779 to 778 and the residual from 0.316 to 0.315 C, and every other count stayed.

Cells join by abutment. A starved stage gives its output at its left edge, on metal1 with a via up to metal2, and takes its input on metal2 at its right edge, so two stages side by side join where they meet, and a stage's input track carries the node across that stage. The NAND's output runs on li under its enable strap and goes up to metal2 at its right edge. The NAND and the buffer take their input at an li and metal1 pad at the left edge, which a riser on metal2 can land on. The NAND's two b buses are joined by a metal1 strap at its right side, which carries the ``en`` label in the ring.

Starved stage
~~~~~~~~~~~~~

The NMOS row holds the fn switch fingers and then the ff footer fingers on one diffusion, and the PMOS row the fp switch fingers and then the fh headers. Each switch shares its diffusion with the first finger of its starving device, and the contacts alternate so that the node between them (``foot`` on the NMOS row, ``head`` on the PMOS row) lies between the switch and the first footer or header. The other foot and head contacts are joined by a metal1 bar along their row. The footer gates hang from the vbn bus below the NMOS row and the header gates from the vbp bus above the PMOS row. Each bus is poly, tied at the cell's left edge to a metal1 bus over it that runs the whole width, so vbp and vbn run along the ring on metal1 from cell to cell. The switches' gates take the middle bus as in the plain inverter.

At the present point a stage is 6.68 um wide (the GDS of ``make build`` at commit a3969b0), most of it the six footers. ring_inv_f1 to ring_inv_f4 are all drawn at the point's fp, Ln, Lp, fh, Lh, ff and Lf, and the ring uses ring_inv_f{fn}.

Until revision 3 a stage took its input at a pad on its left edge and sent its output on an li bus from its drains, next to that pad, across its own width to the next stage. The li bus ran between the foot and head bars and over the gate bus, and each stage output carried 1.70 fF of wiring, a third of it to the two rails and the rest to the foot, head and bias nodes and the neighbouring outputs (``runs/wiring-one-row-tt-nodes.csv``). The output now leaves the drains on metal1 at the middle of the row toward the left edge, where the next stage's input sits, and the stage's own input comes in on metal2 from the right edge to a poly contact just past the switch gates. Every node still crosses one stage, since a stage's input and output both sit at its switch, but it crosses it on metal2, above the foot and head bars on metal1. A metal1 input track coupled 0.37 fF into the stage's own foot bar, a metal2 track of the bus's full height 0.16 fF, and a thin metal2 track 0.17 um high, as drawn, leaves 1.53 fF on each stage output. Metal3 was worse, at 1.76 fF, for its extra vias and wider lines (throw-away extractions of the three drawings at the carried point, not committed). So the stage outputs are 10 % lighter and not the third that revision 3 aimed at, since a stage's width, not its wiring style, sets the length that its node must cross.

Bias cell
~~~~~~~~~

Both bias topologies are drawn and netlisted at every point, as ``ring_bias_split`` and ``ring_bias_mixed``. The ring places the one that the point's ``bias`` names. The other is a listed cell of its own in ``signoff/sensor.toml``, so CI holds it clean in DRC and LVS and a sizing run can pick either bias without an untested drawing. Beside a split point the mixed cell is drawn at Lc 1.0 um and Ld 0.5 um (``spare_Lc`` and ``spare_Ld`` in ``point::fixed``), the shortest lengths of its grid, where its contacts and gate risers sit closest. Its schematic in ``cells/`` carries the same lengths.

From the left, both cells hold the vbp diode and four PMOS decoupling fingers on the PMOS row, over the vbn diode and four NMOS decoupling fingers on the NMOS row. Every one of their gates is on its own node's poly bus, and the decoupling devices have both sides on their rail. Then follows the NMOS held on by VDD, alone in its column, whose gate runs up past the empty PMOS row to a poly contact and li to the vdd rail, and the PMOS held on by VSS, whose gate runs down to the vss rail. The mixed cell puts its PMOS from vbp to vss (gate at vss, length Lc) in a column of its own right of the held-on NMOS, and its NMOS from VDD to vbn (gate at VDD, length Ld) right of the held-on PMOS. Each is one finger, 0.84 or 0.42 um wide like the rest of its row, with its body on its rail (the n-well on vdd, the substrate on vss). The gate and one end of each of the two go to the same rail, so that end is the left one and the gate's riser is at the right end, which leaves 0.31 um of li between them at Ld 0.5 um. The buses enter at the left edge on metal1 and reach the last device on their node. In the first 2.6 um of the cell only the two buses and the rails lie on metal1 and nothing lies on metal2, since the ring drops the upper row's buses there (Tiling).

Each column of a held-on or added device takes its length plus 0.88 um.

.. list-table::
   :header-rows: 1

   * - Point
     - ring_bias_split (um)
     - ring_bias_mixed (um)
   * - Carried point (La 7, Lb 4, and Lc 1.0 and Ld 0.5 in the spare mixed cell)
     - 31.84
     - 35.10
   * - Mixed clone of Figures after extraction (La 14, Lb 4, Lc 4, Ld 1)
     - 38.84
     - 45.60
   * - Longest lengths (La 20, Lb 8, Lc 8, Ld 7, Lh 2.0, Lf 1.0)
     - 50.34
     - 67.10

``signoff run signoff/sensor.toml --only drc,lvs`` passes on all 14 cells at the carried point and on clones with ``bias mixed``: at commit e4c20b5 at the clone of Figures after extraction, and at commit 6215b6c at the longest lengths above (S 9, fn 4, fp 2, Ln 0.75, Lp 0.25, fh 4, ff 8), at S 7, fn 2, Ln 0.4, fh 2, Lh 1.0, ff 5, La 16, Lb 1.5, Lc 1.5, Ld 2, and at the shortest lengths (S 5, fn 1, fp 1, Ln 0.3, Lp 0.15, fh 1, Lh 0.35, ff 2, Lf 0.5, La 4, Lb 1.0, Lc 1.0, Ld 0.5). At that last point the starved stage broke the metal1 minimum area (met1.6) at its lone head pad, which fp 1 and fh 1 leave alone on its bar, so the stages, the ring and the sensor failed DRC there while both bias cells passed. The pad is now widened to 0.31 um, and the same clone passes at commit b18051c.

The study ran without decoupling. In throw-away schematic decks of the ring bench at commit 72310a5 (not committed), none, four and sixteen fingers of 4 um on each node gave residuals of 1.60, 1.56 and 1.51 C at fs and 1.42, 1.48 and 1.46 C at sf, so the decoupling moves the two skewed corners by less than 0.1 C. Four fingers were kept, 13.4 um2 of gate on vbp and 6.7 um2 on vbn, which is about 110 fF and 55 fF at a gate capacitance of 8.3 fF/um2.

Tiling
~~~~~~

The ring is folded into two rows of the row plan that share the vdd rail. The lower row holds the NAND and stages 1 to (S - 1)/2, each stage turned left to right so that it takes its input at its left edge, and then the bias cell. The upper row is turned upside down and runs back from the far end: stages (S + 1)/2 to S - 1 and, at the NAND end, the buffer turned end over end, whose input is the last stage's output. The upper row stands 0.1 um above the lower, so that the two rows' vdd taps and their li keep their spacing, and metal1 fills the gap between the two vdd rails. Between them, every node but two crosses one stage along its row, as above.

The two other nodes climb from one row to the other on metal2. The feedback drops straight from the via at the last stage's output, beside the buffer's input, to the NAND's input pad below it, 5.5 um, with the NAND placed so that its pad lies under that via. The middle of the loop climbs from the last lower stage's output, at the far end, to the upper row and back along it to the first upper stage's input track. The NAND is 3.86 um wide and the buffer 1.98 um, so the lower row reaches 3.96 um further than the upper, and this node carries that step and both rows' crossing: 2.52 fF of wiring against 2.35 fF on the feedback (``runs/wiring-tt-nodes.csv``). So the feedback, buffer input included, carries less wiring than the heaviest stage output, as R22 of the plan's review asks. The stopped ring still holds ``ring_out`` low through the LOAD gap, since the buffer's input is the last stage's output at every S.

The bias cell closes the far end of the lower row, and its buses join the lower row's by abutment. The upper row's vbn and vbp buses and its outer vss rail run on metal1 over the bias cell and drop on metal2 to the lower row's, 1.2 to 2.4 um into the bias cell and clear of the middle node's riser. The ports ``en``, ``ring_out``, ``vdd`` and ``vss`` are labelled on metal in the ring cell, ``ring_out`` at the buffer's output at the NAND end.

At the carried point (S 7) the ring is 57.9 um long and 10.2 um high, 590.8 um2 by signoff's ``ring.area_um2``, against 399.0 um2 in one row, since the 31.8 um bias cell now stands below an empty half of the upper row. A clone with S 5 and the carried sizes was drawn from the same procedures, clean in DRC and LVS, and run with ``signoff sim signoff/sensor.toml ring -j 5 --samples 0`` on a clone of commit 126da52:

.. list-table::
   :header-rows: 1

   * - Corner
     - f(0 C) (MHz)
     - f(100 C) (MHz)
     - Ratio
     - Bow k
     - Residual (C)
     - Resolution (C/count)
     - Ring power at 25 C (uW)
   * - tt
     - 308.6
     - 261.3
     - 1.181
     - -0.017
     - 0.43
     - 0.529
     - 58.1
   * - ss
     - 260.4
     - 224.7
     - 1.159
     - -0.015
     - 0.56
     - 0.699
     - 48.7
   * - ff
     - 360.5
     - 298.7
     - 1.207
     - -0.000
     - 0.16
     - 0.405
     - 70.6
   * - sf
     - 301.5
     - 269.5
     - 1.119
     - -0.100
     - 2.85
     - 0.781
     - 56.2
   * - fs
     - 305.7
     - 248.5
     - 1.230
     - +0.034
     - 0.90
     - 0.439
     - 59.0

Two fewer stages raise the frequency by 37 % and bring the resolution near its limit at tt, but lower the ratio, since the NAND and the fixed wiring are a larger share of a shorter loop, and sf misses the ratio and the residual by more than at S 7. The five-stage tiling works, and the carried sizes alone do not close the rows there either.

In the sensor the ring is turned left to right, so that its NAND end and ``ring_out`` face the counter, and an n-well over the gap joins the buffer's well to the TSPC's, which would otherwise touch in a sliver. ``ring_out`` runs down the gap on metal2 to the TSPC's clock. The sensor is 2059.3 um2 at S 7, 1991.5 um2 at S 5 and 2127.1 um2 at S 9 (``signoff run signoff/sensor.toml --only drc,lvs`` on clones of commit 126da52 with S set in ``design/sensor.point``, each clean in DRC and LVS on all 13 cells), against the 4000 um2 limit.

Ring bench
----------

``benches/ring.sp`` runs the ring with ``ring_out`` clocking ``tspc_toggle``, the first counter bit, held out of clear. A ``.control`` loop sets ``option temp`` to 0, 25, 50, 75 and 100 C in one run. At each temperature the transient is sized by a count of periods rather than a fixed time. The first temperature starts from 4 ns and doubles until ``ring_out`` has risen three times, and then sizes its next try from the period between the second and third rise, with 15 % to spare and 200 time steps a period. Each later temperature starts from the period just measured in the same way. The frequency is 10 periods over the time between the 6th and the 16th rising edge at mid-supply, and the supply power is the ring supply's average current over the same edges times VDD. The load sits on a supply of its own, so ``power_uw`` (taken at 25 C) is the ring's with its buffer and bias. A ring that stops or never starts ends the deck with an error line and no figures.

The span must hold an even number of periods. Bit 0 toggles at every rise, so the ring drives the TSPC's clock input in its two states by turns and its periods alternate between two lengths. An odd span holds one more of one kind. Against a 40-period reference at 0 and 100 C (tt, sf, fs and the first sample) the old span of 21 periods read 0.006 to 0.011 % off and a span of 11 read 0.011 to 0.020 % off, while a span of 10 read under 0.001 % off (``runs/ring_span/span.tcl`` on the signoff ring decks of 1b05bcd, output in ``runs/ring_span/span.txt``). Six periods of settling are enough. Spans of 10 from the 4th and the 3rd rise read up to 0.005 and 0.013 % off, and from the 6th, as the deck has it, no further off than a span of 20.

Over the same span the deck counts bit 0 of the TSPC and prints its rate of rising edges ``r_t0`` to ``r_t100``. Its crossings of mid-supply in both directions are counted and halved, so that the rate does not hang on bit 0's phase at the span's ends. The post script prints ``edge_gap_pct``, the largest of 100 x abs(f - 2 r) / f over the five temperatures, which the project's rows ``ring_edges_agree`` and ``ring_edges_agree_mc`` hold at 1 % or less. A frequency timed between the wrong edges would read about 100 %.

Every simulation of the project, signoff's through ``[spice] options`` and our own through ``spice::compose``, uses ngspice's KLU solver. On the RC-extracted ring the 0 C pass took 90 s with KLU against 239 s with the default solver and gave the same figures to ten digits (throw-away decks at commit 72310a5). A whole ring bench run took 78 to 89 s of one core on the RC netlists in ``signoff run signoff/sensor.toml`` at commit 909a160.

``tests/ring_bench.test`` runs the same deck on stand-in cells whose answers are known by hand: a source at 500 MHz x (1 - 0.001 T) for the ring, an 18 kohm resistor with tc1 = 0.001 from vdd to vss, and in place of the TSPC a source that divides ``ring_out`` by two. The bench must give 500, 487.5, 475, 462.5 and 450 MHz, a ratio of 1.1111 (not its inverse), 1.8^2 / 17964 ohm = 180.36 uW at 25 C, bit-0 rates of half each frequency and an edge gap of 0 %, each within 0.1 %. A stand-in whose bit 0 follows the ring without dividing must read 100 %, and a ring that never starts must fail. ring-bench-edges-schematic runs the 0 C pass on the schematic cells of the point with the waveforms written out, counts bit 0's rising crossings again in Tcl, and holds them within one edge of the deck's rate times the span (10 or 11 against 10.50).

Calibration
-----------

A reading is made from the count of ring periods in a 4 us window, and calibration turns it into temperature with a straight line, Temperature = a x Count + b, as in the source paper. ``lib/calibrate.tcl`` (package ``dawnring::calibrate``) holds the routines that the bench's post script uses, and the optimiser will use them too.

.. list-table::
   :header-rows: 1

   * - Routine
     - Result
   * - ``calibrate::counts``
     - Counts in the window, each frequency times 4 us rounded down as the counter does
   * - ``calibrate::fit``
     - Least-squares slope a and offset b of temperature against count, R^2, and the largest residual in C
   * - ``calibrate::resolution``
     - Temperature range over count range, in C per count
   * - ``calibrate::step_min``, ``calibrate::falling``
     - Smallest fall in count between neighbouring temperatures, and whether every step falls by at least one count
   * - ``calibrate::trim``
     - One-point trim at 25 C with a given slope, and the largest error it leaves
   * - ``calibrate::spec_limits``, ``calibrate::violations``
     - The binding rows of ``signoff/sensor.limits.toml`` and the rows that a set of figures breaks

Fewer than three points, unequal lists, all counts equal, an empty list or a value that is not a finite decimal number (NaN and hex included) is an error, never a zero. The limits are judged on exact values, so the source's 100 C over 1024 counts is 0.09765625 C per count, which the paper prints as 0.097.

The ring bench's post script, ``benches/ring_post.tcl``, reads the deck's log and prints the counts ``count_t0`` to ``count_t100``, ``count_step_min``, the fit (``fit_slope``, ``fit_offset``, ``fit_r2``), ``residual_c``, ``resolution_c``, ``trim_error_c`` beside the ``trim_slope`` it used, ``supply_error_c``, ``edge_gap_pct`` and ``bow_k``. The trim keeps the typical slope and moves the offset so that the reading is exact at 25 C. A mismatch sample has no typical slope of its own, so the slope is kept in ``design/sensor.point`` as ``trim_slope``. For now it is the tt fit of the RC-extracted split ring (-0.794 C per count), until the long-form characterisation gives it. The deck repeats 25 C with every supply 10 mV high, and the supply error is the fit slope times the change in the unrounded count, so that the counter's rounding does not hide a change of one or two counts. Mismatch samples leave that pass out, since no row reads a sample's supply error. The deck finds them by the kit's ``MC_MM_SWITCH``, which is 1 only in the ``tt_mm`` section, and prints it as ``mismatch_on``. The post script then prints no ``supply_error_c``, and it stops when a sample does print the raised pass or when a nominal run does not. A log that is missing, empty or cut short, a figure printed twice or not as a number, an error line or a failed measure, and a point without a negative ``trim_slope`` each stop the post script with exit 1 and a message.

``tests/calibrate.test`` checks the routines against hand calculations (the source's resolution, its line -0.5167 x Count + 395.3 fitted back with R^2 = 1, and one reading moved by 1 C, which leaves 0.8 C at the middle point and 0.4 C at an end), cases just inside and just past each limit, the worst and least picked in both orders, and bad inputs. ``tests/ring_post.test`` runs the post script on committed logs in ``tests/cases/ring_post/`` and runs the deck and the post script together on the stand-in cells, whose 0.1 % rise for 10 mV is 1.95 counts, so -0.975 C on their -0.5 C per count line.

Figures after extraction
------------------------

Each cell gives the folded ring of revision 3, then the one-row ring of revision 2, then the schematic, all at the carried point. The folded figures are from ``signoff run signoff/sensor.toml`` at commit ce8b18b on the RC-extracted ring and TSPC load, collected with ``bin/dawnring collect runs/ring-corners.csv``. The one-row figures are from the signoff run of ``.ci/run`` at commit 1d821f7 (CI run time), collected the same way, and the schematic figures from ``bin/dawnring ring --schematic --corner CORNER`` at commit ce8b18b, the same bench on the committed schematics, which carry no junction areas and no wiring. Counts are in a 4 us window.

.. list-table::
   :header-rows: 1

   * - Corner
     - f(0 C) (MHz)
     - f(100 C) (MHz)
     - Ratio
     - Bow k
     - Residual (C)
     - Resolution (C/count)
     - Ring power at 25 C (uW)
   * - tt
     - 225.9 / 202.5 / 382.9
     - 190.1 / 170.9 / 310.2
     - 1.189 / 1.185 / 1.234
     - -0.006 / -0.011 / +0.015
     - 0.28 / 0.32 / 0.35
     - 0.699 / 0.787 / 0.344
     - 55.9 / 55.7 / 56.9
   * - ss
     - 190.7 / 171.0 / 327.3
     - 163.5 / 147.2 / 270.3
     - 1.166 / 1.162 / 1.211
     - -0.004 / -0.019 / +0.012
     - 0.00 / 0.84 / 0.52
     - 0.926 / 1.053 / 0.439
     - 47.0 / 46.5 / 47.8
   * - ff
     - 263.6 / 236.2 / 440.6
     - 217.0 / 195.1 / 349.8
     - 1.215 / 1.211 / 1.259
     - +0.008 / +0.010 / +0.028
     - 0.43 / 0.37 / 0.84
     - 0.538 / 0.610 / 0.275
     - 67.2 / 68.1 / 68.8
   * - sf
     - 221.3 / 198.2 / 375.2
     - 196.1 / 176.2 / 321.4
     - 1.128 / 1.125 / 1.168
     - -0.081 / -0.092 / -0.056
     - 1.78 / 2.41 / 1.58
     - 0.990 / 1.136 / 0.465
     - 54.1 / 54.0 / 55.2
   * - fs
     - 223.3 / 200.5 / 376.5
     - 180.6 / 162.6 / 293.3
     - 1.237 / 1.233 / 1.284
     - +0.040 / +0.037 / +0.057
     - 1.14 / 1.15 / 1.50
     - 0.585 / 0.658 / 0.300
     - 56.6 / 56.5 / 57.5

The bow is k = (f0 + f100 - 2 f50) / (f0 - f100), printed by the post script as ``bow_k``. A pure parabola leaves a residual of about 25 k in C, and a positive k is a convex frequency curve.

The fold raised every corner's frequency by 11 to 12 %, the ratio by 0.003 to 0.004 and the bow at tt, ss and sf by 0.005 to 0.015, since less of each node is a fixed load. That is not enough. The ratio is met at every corner but sf (1.128), the residual at every corner but sf (1.78 C against 2.41 C in one row), and the resolution nowhere (0.699 C per count at tt, against 0.5). The count falls at every corner (smallest step 23 counts at sf), and the largest count, 1054 at ff and 0 C, fits the 13-bit counter, so ``count_falls`` and ``count_fits`` are met. ``edge_gap_pct`` is 0 at every corner and in every sample, so ``ring_edges_agree`` and its samples row are met.

Over the 30 mismatch samples at tt the ratio lies between 1.159 and 1.210, the residual between 0.00 and 1.57 C, the resolution between 0.633 and 0.840 C per count and the smallest step between 27 and 39 counts. So ``frequency_ratio_mc`` is met, and ``fit_residual_mc`` misses in one sample: sample 24, with a bow of -0.061 and a ratio of 1.159, leaves 1.567 C, where the one-row ring's samples stayed under 1.21 C. Samples 14, 25 and 30 leave 1.25 to 1.44 C. The samples' bow spreads downward from the typical -0.006, as sf's does, and the fold took the margin that the one-row ring had there. ``resolution_mc`` is not met either. The trim uses the typical slope in ``design/sensor.point``, now the tt fit of this run (-0.698 C per count), while the run itself trimmed with the one-row ring's -0.794, which left 2.0 to 17.9 C over the samples. A 10 mV rise of the supply reads as -5.7 to -11.6 C.

In the same signoff run every sensor row is met on the folded ring after RC extraction: the conversion power is 99.9 uW at tt and 27 C (92.3 uW on the one-row ring at 1d821f7), the sensor 2059.3 um2, the count error +0.25 to +0.27 at every corner at 0 and 100 C, each pass's two loads equal and bit 0 held in both states through the 1 us gap. The counter rows, which do not see the ring, read as before (full carry 9.48 ns at ss and 100 C).

The one-row ring, in the signoff run of ``.ci/run`` at 54b168f, met ``fit_residual_mc`` with samples from 0.00 to 1.21 C and missed ``resolution_mc`` with 0.699 to 0.870 C per count. A five-stage clone of the folded ring is in Tiling below.

Where the margin goes
~~~~~~~~~~~~~~~~~~~~~

Extraction nearly halves the frequency, since the starved stages switch their nodes with small currents and every femtofarad of wiring counts against a gate load of about 3 fF a node. ``benches/wiring.tcl`` runs the ring bench on the RC-extracted ring with parts of its parasitics taken away. The table is from ``tclsh benches/wiring.tcl --corner tt -j 2`` at commit a3969b0 (``runs/wiring-tt.csv``). A group's capacitance is the extraction's wiring capacitance on its nets.

.. list-table::
   :header-rows: 1

   * - Variant
     - Wiring (fF)
     - f(0 C) (MHz)
     - Ratio
     - Bow k
     - Resolution (C/count)
   * - As extracted
     - 102.9 in all
     - 202.5
     - 1.185
     - -0.011
     - 0.794
   * - Feedback node fb without its capacitance
     - 6.95
     - 254.9
     - 1.197
     - -0.001
     - 0.595
   * - Stage outputs s1 to s6 without theirs
     - 9.24
     - 284.6
     - 1.211
     - -0.016
     - 0.505
   * - Foot and head nodes without theirs
     - 10.21
     - 206.8
     - 1.185
     - -0.009
     - 0.769
   * - vbp and vbn without theirs
     - 52.43
     - 213.1
     - 1.187
     - -0.012
     - 0.746
   * - No wiring capacitance at all
     -
     - 345.1
     - 1.221
     - -0.000
     - 0.400
   * - Junction areas set to zero
     -
     - 211.5
     - 1.189
     - -0.004
     - 0.746
   * - Wire resistance set to 1 mohm
     -
     - 209.1
     - 1.191
     - -0.004
     - 0.746
   * - Schematic
     -
     - 382.9
     - 1.234
     - +0.017
     - 0.345

Wiring capacitance on the switching nodes takes most of it. The feedback node carries 6.95 fF (3.01 fF of it to vss, mostly the 44 um metal2 wire back to the NAND) against 1.70 fF for a stage output, and its one slow stage costs about a fifth of the frequency. The stage outputs' own 1.3 to 1.7 fF each (the li output bus across the stage's width, the input pad and poly bus) cost about 30 %. Junctions, wire resistance, the starved nodes and the bias nodes, although the bias nodes hold half of the ring's wiring, cost 2 to 5 % each. A fixed load slows both edges alike, so it lowers the ratio, by 0.049 at tt and 0.043 at sf, and it moves the bow down by 0.028 at tt, 0.036 at sf and 0.021 at fs. This takes sf past the residual limit and helps fs. The resolution falls with the frequency, from 0.345 to 0.794 C per count at tt.

A route on metal3 in place of metal2 gave the feedback node 5.85 fF against 5.95 fF in a capacitance-only extraction (a throw-away build at commit 72310a5), because fringe capacitance per micron is about the same on every layer, so only a shorter feedback wire or a stronger stage would win this back. For the sizing study this means more current per stage (more header and footer fingers, or shorter held-on devices), so that the same wiring is a smaller share of each node, with sf's bow and the resolution as the rows to aim at. The conversion power has room for it, at 92.2 uW against 250 uW (sensor bench at tt and 27 C, signoff run at commit 1b05bcd).

The residual and the resolution also move with the counter's rounding. At 0.8 C per count, one count more or less at one temperature moves the residual by a few tenths of a degree (for example, the extracted variant with no capacitance on fb reads 0.00 C because its counts step by exactly 42).

Wiring of the folded ring
~~~~~~~~~~~~~~~~~~~~~~~~~

Revision 3 folds the ring (Tiling) to take the feedback wire off, and ``benches/wiring.tcl`` now also writes the wiring capacitance of every net of the ring. The tables come from ``tclsh benches/wiring.tcl --corner tt -j 4 --out runs/wiring-one-row-tt.csv`` at commit e8c4909 on the one-row ring and ``tclsh benches/wiring.tcl --corner tt -j 2`` at commit ce8b18b on the folded ring, both at the carried point (``runs/wiring-one-row-tt-nodes.csv`` and ``runs/wiring-tt-nodes.csv``, with the variants beside them). Each figure is the net's wiring in fF, then its part to vss and to vdd.

.. list-table::
   :header-rows: 1

   * - Net
     - One row
     - Folded
   * - Feedback fb, the NAND's input a and the buffer's input
     - 6.95 (3.01, 1.26)
     - 2.35 (0.78, 0.85)
   * - NAND output s1
     - 1.32 (0.32, 0.41)
     - 1.88 (0.53, 0.52)
   * - Stage outputs s2, s3, s5, s6
     - 1.70 to 1.71 (0.36, 0.42)
     - 1.53 to 1.54 (0.40, 0.32)
   * - Stage output s4, the middle of the loop
     - 1.70 (0.36, 0.42)
     - 2.52 (0.76, 0.50)
   * - Foot nodes
     - 1.18
     - 1.11
   * - Head nodes
     - 0.57
     - 0.55
   * - vbp
     - 24.38
     - 25.70
   * - vbn
     - 29.29
     - 30.78

The feedback node now carries a third of its old wiring and less than the heaviest stage output, s4, which climbs from the lower row to the upper and carries the lower row's 3.96 um step. s1 carries the NAND's own li output and the first stage's input track. The other stage outputs are 10 % lighter (Starved stage). Summed net by net, the switching nodes carry 12.9 fF of wiring against 16.8 fF.

.. list-table::
   :header-rows: 1

   * - Variant
     - f(0 C) one row (MHz)
     - f(0 C) folded (MHz)
     - Resolution folded (C/count)
   * - As extracted
     - 202.5
     - 225.9
     - 0.699
   * - Feedback without its capacitance
     - 254.9
     - 246.8
     - 0.621
   * - NAND and stage outputs without theirs
     - 284.6
     - 328.2
     - 0.431
   * - Foot and head nodes without theirs
     - 206.8
     - 228.8
     - 0.685
   * - vbp and vbn without theirs
     - 213.2
     - 238.2
     - 0.654
   * - Junction areas set to zero
     - 211.5
     - 237.0
     - 0.654
   * - No wiring capacitance at all
     - 345.1
     - 345.6
     - 0.400
   * - Schematic
     - 382.9
     - 382.9
     - 0.344

The fold took the ring from 202.5 to 225.9 MHz at tt and 0 C, and the resolution from 0.787 to 0.699 C per count. Revision 3 had put a feedback as short as a stage hop and stage outputs a third lighter at about 271 MHz. With the feedback short, the stage outputs are now what the wiring costs: without their 9.9 fF the ring would run at 328 MHz. Their length is the width of a stage, 6.68 um at the carried point, most of it the six footers, so a stage with more current for its width is what the sizing study has to find.

Plain ring (revision 1)
~~~~~~~~~~~~~~~~~~~~~~~

The drawn plain ring (fn 3, Ln 1.25 um, fp 1, Lp 0.15 um, S 5) ran at 354.0 MHz at 0 C at tt after a capacitance-only extraction, with ratios of 1.113 to 1.157 and residuals of 3.01 to 4.14 C over the corners (signoff run at 4b81f45, in the history of ``runs/ring-corners.csv``). Its hand check of the fit follows, since it checks the post script's arithmetic whatever the ring.

Check by hand at tt (plain ring)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This check was made on the signoff run at commit 9a38edd, when ``ring_out`` still drove a ring inverter as its load. The printed frequencies at tt were 354.262, 341.248, 329.823, 319.786 and 310.962 MHz. Times 4 us they are 1417.05, 1364.99, 1319.29, 1279.14 and 1243.85, so the counts are 1417, 1364, 1319, 1279 and 1243 (note that 1364.99 rounds down to 1364). The mean count is 6622 / 5 = 1324.4, so the deviations are 92.6, 39.6, -5.4, -45.4 and -81.4 against temperature deviations of -50, -25, 0, 25 and 50 C.

* Sxx = 92.6^2 + 39.6^2 + 5.4^2 + 45.4^2 + 81.4^2 = 18859.2
* Sxy = -50 x 92.6 - 25 x 39.6 + 25 x (-45.4) + 50 x (-81.4) = -10825
* a = Sxy / Sxx = -0.57399 C per count, and b = 50 + 0.57399 x 1324.4 = 810.193 C
* The line reads -3.15, 27.27, 53.10, 76.06 and 96.72 C, so the residuals are -3.15, +2.27, +3.10, +1.06 and -3.28 C, and the largest is 3.28 C at 100 C
* Resolution is 100 C / (1417 - 1243) = 100 / 174 = 0.5747 C per count

The post script printed ``fit_slope = -0.57399``, ``residual_c = 3.2772`` and ``resolution_c = 0.57471`` for the same run. The slope is negative and the largest residual falls at an end of the range with the middle readings high, as a frequency that falls in a convex curve gives.

Optimiser
---------

``lib/optimise.tcl`` searches the design grid by stochastic gradient descent with random restarts, after Algorithm 1 of the source paper. It works in grid indices, so a step means the same on every variable whatever its unit. A restart draws a point at random and draws again while the point is in the table already, up to 100 draws. Only then does it walk the grid for the points not visited yet, which happens when the grid is nearly full, so a search on the 1,920,000 points of the full space, or on the 48,000,000 of the mixed bias's, starts at once. Each iteration picks one variable at random and evaluates the points one grid step either side of the present point along it (at the edge of the grid, the point itself and its one neighbour). Variables with one value are dropped before the search draws, so they use up no iterations, and a space with no variable of two or more values stops the search with an error.

The descent keeps a real-valued position in index space. The gradient estimate g is the paired difference F(upper) - F(lower), divided by the pair's spacing in index (two inside the grid, one at an edge) and by the mean size of the two scores, and clipped to -1 .. 1. With F = 10 + index, g is 1/10.5 = 0.095 at the edge and 1/11 = 0.091 one step in. Before the division by the spacing the second was 0.182, so a descent saw twice the slope one step inside the grid. The variable moves by (a / n) x g against the gradient. a is a share of the variable's whole index range (its count of values less one), and the share chosen is the whole range (Step scale, below). n counts the iterations of the present descent that simulated a point, the present pair included, so an iteration whose pair and point are read back from the table leaves the step as it was. When n counted every iteration, about three iterations in four spent nothing and still shrank the step, and descents reached the iteration cap while still heading downhill.

The position is clamped to the grid and rounded only to pick the point to evaluate, and a position exactly halfway between two indices goes to either side by the generator. The step has no floor, so it decays below half an index and the descent settles. On La's eight values the steps at g = 1 are 7, 3.5, 2.33 and 1.75 index, and from n = 15 they are under half an index. A pair with equal scores gives g = 0 and leaves the variable where it is. A failed point (F = Inf) is the worse of its pair, so the step is a full one away from it, and two failed points are a tie.

A descent ends after 20 iterations, counted whether or not they simulated anything, or when ``|F(n+1) - F(n)|`` stays strictly below epsilon = 0.5 uW for two iterations. A step that rounds to the point it left counts as such an iteration, so a descent ends once its rounded point stops moving. The iteration cap, epsilon and the step's share of the range are one setting, ``optimise::settings`` in ``lib/optimise.tcl``. ``bin/dawnring optimise`` takes its defaults from it and the proof runs on it, so the proof covers the settings of a sizing run. The search's options ``-iterations``, ``-epsilon`` and ``-scale`` override it for one search, as the unit tests and the step-scale run do. The search ends after its restarts, its evaluation budget, or when every point has been visited. Every evaluation is kept in a table, so no point is simulated twice and cached neighbours cost nothing, and the result is the lowest point of the table, where any feasible point beats every infeasible one. A result whose F is not a number or Inf (NaN, -Inf, a word) stops the search with an error. The generator is the package's own (Park and Miller's minimal standard with multiplier 48271), so a seed repeats a search exactly on any machine. All budgets are counts.

The objective is the conversion power at tt, estimated as the ring bench's supply power at 25 C plus E_tail x f(25 C). The bench runs its power figure at 25 C, not the 27 C of the specification, which changes the estimate by about 0.1 %. E_tail, the energy per ring cycle of the whole counter, TSPC bit 0 included, and the register, is kept in ``design/sensor.point`` as ``etail_fj``. It is 201.7 fJ, measured on the RC-extracted cells (see Counter energy below). The ring bench puts its TSPC on a supply of its own, so the ring's power holds the ring's buffer driving the TSPC's clock and E_tail holds the TSPC itself. At the drawn point F is 95.1 uW against the sensor bench's 93.9 uW at tt and 27 C (see Power against the optimiser's estimate). The ring's power is drawn from the bench's Vdd, which feeds the stages, the output buffer and both bias branches, since ``cells/ring.spice`` passes its vdd to ``ring_buffer`` and the bias cell. The constraints are the specification's rows for ratio, residual and falling count at each of the five corners (tt, ss, ff, sf and fs), resolution at tt as its row has it, and f(ff, 0 C) at most ``f_ff_max``. The limits are read from the locked limits file and narrowed by the guard bands below. Each row is judged at its worst corner, so a point whose residual breaks the limit in sf alone is infeasible. An infeasible point scores its power plus 1000 uW per unit of summed normalised violation, so the descent is led back toward the feasible region. A point whose evaluation failed is stored as infeasible with F = Inf.

The guard bands are three sample sigmas of 100 mismatch samples at tt of the carried split ring in the estimated mode (Estimated mode, below), as the plan asks at the start of a sizing study. ``tclsh benches/estimated_samples.tcl build/est_samples --samples 100 -j 4`` at commit 9db1115 ran the samples (seed k for sample k in the kit's ``tt_mm`` section, as signoff's samples take them), and ``tclsh benches/guard.tcl --samples 100 build/est_samples`` read them. They were kept in ``design/sensor.point`` until the mixed ring became the design point, which now holds that ring's own bands (Sizing study of revision 3, below). The wiring model of that run differs from the committed one only in the coupling's part for each switch finger, which gives the same coupling at the carried point's single finger, so the netlists were the same.

.. list-table::
   :header-rows: 1

   * - Figure
     - Three sigmas
     - Key
     - Guarded limit
   * - f_ratio
     - 0.0426
     - ``guard_ratio``
     - at least 1.1926
   * - residual_c
     - 1.839 C
     - ``guard_residual_c``
     - at most -0.339 C, which no point can meet
   * - resolution_c
     - 0.2002 C per count
     - ``guard_resolution_c``
     - at most 0.300 C per count
   * - count_step_min
     - 10.41 counts
     - ``guard_step``
     - at least 11.41 counts
   * - f(0 C)
     - 9.467 %
     - ``f_ff_max``
     - f(ff, 0 C) at most 1.358 GHz (1.5 GHz less 9.467 %)

The residual's band is wider than its limit. Over samples 1 to 30 the residual's sigma is 0.257 C, as the 30 RC-extracted samples of the signoff run at commit 591376f gave (three sigmas of 0.823 C, the guard band until now). Samples 31 to 100 hold the tail: samples 47, 69, 71 and 83 leave 4.05, 3.60, 2.73 and 2.19 C (4.51, 3.36, 2.69 and 1.97 C on the unrounded counts), and the sigma over all 100 is 0.613 C. So the carried split ring's bias is a ring whose mismatch now and then bows the whole curve, and a study that takes its guard bands at this ring cannot find a feasible point under the residual's band. Its descent is still led by the penalty, which then weighs the residual against the other rows. The drawn mixed ring's 30 extracted samples spread less (a residual sigma of 0.185 C, Sensor ring: topology study, The drawn mixed ring), so where the study takes its guard bands is a choice of the sizing study, which has not started. ``benches/guard.tcl`` fails unless it finds exactly the number of sample folders it is told (30 unless ``--samples N``), each giving every figure once (``tests/guard.test``, with the three sigmas of ``tests/cases/guard_samples.txt`` worked out by hand).

The scoring and proof tests (``tests/evaluate.test``, ``tests/optimise.test``, ``benches/optimiser.tcl`` and ``benches/step_scale.tcl``) score against ``tests/cases/scoring.point``, the design point with the guard bands of commit 591376f with which the proof's hit rates and the step scale's record were taken, so that a new measurement of the design's guard bands does not move them. The tests of resumed runs through ``bin/dawnring`` keep the design point, since the command scores against it.

An evaluation (``lib/evaluate.tcl``) is a child process, ``bin/dawnring evaluate POINT FOLDER --space SPACE [--jobs N]``. In schematic mode it writes its point's netlists. In extracted mode it draws every cell at the point with Magic (``layout/build.tcl``) and extracts the ring and the TSPC with resistance and capacitance by ``signoff extract``, pointed at the evaluation's own layout through the ``build`` entry of ``[vars]`` in ``signoff/sensor.toml``, so that the optimiser sees the same parasitics as sign-off. It then runs the whole of ``benches/ring.sp`` with its post script at each corner of its space, each corner in a run folder of its own with one ngspice thread, up to ``--jobs`` corners at once, and the ff run also gives f(ff, 0 C). ``lib/pool.tcl`` runs up to ``-j N`` points at once. A schematic evaluation at the five corners takes about 83 s of one core (the split grid's sweep below). At the carried split ring an extracted evaluation took 132 s on two cores with ``--jobs 2`` (218 core-seconds), and it gave the figures of ``signoff sim signoff/sensor.toml ring`` on the tree of 591376f to every printed digit at all five corners (f(0 C) 202.51 MHz, ratio 1.1851 and residual 0.32 C at tt, ratio 1.1249 and residual 2.41 C at sf). Magic's own extraction with ``extresist``, flattened first, gave 171.0 MHz at tt and 0 C instead, with 20 % more capacitance in the ring (123.0 fF against 102.9 fF), and was not taken.

The optimiser knows seven spaces. ``full`` is the split bias's variables of the revision-3 grid, 1,920,000 points, on the design point's own bias, and ``full_split`` and ``full_mixed`` are the grid of each bias (below). ``wide_split`` and ``wide_mixed`` are the same grids with S also 3 and fh also 5 and 6, for the sizing study's widened run (Sizing study of revision 3, below); they hold 3,840,000 and 96,000,000 points, and ``--space wide --bias BIAS`` names them. A design point may take the widened values, while ``point::grid`` and the full spaces keep the revision-3 grid, so the records of the full spaces resume as before (``tests/wide.test``). ``ring_grid`` and ``split_grid`` are the recorded grids of the proof below. ``evaluate::space_base`` turns each point of the ring grid into a plain ring (``topology plain``, S 5, fp 1) that keeps the design point's guard bands, ``f_ff_max`` and ``etail_fj``, so that the recorded table is scored and simulated again as it was swept. The ring grid was recorded at tt with only the cold pass at ff, so it is judged at tt alone, and its evaluations run the bench at tt and ff. The corners belong to the space (``evaluate::corners``), and a figure missing at one of them is an error, never a corner skipped.

.. list-table::
   :header-rows: 1

   * - Command
     - Does
   * - ``bin/dawnring optimise [-j N] [--seed N] [--budget N] [--space full|full_split|full_mixed|wide|ring_grid|split_grid] [--bias split|mixed|both] [--mode schematic|estimated|extracted] [--target-ratio R] [--target-residual C] [--target-resolution C] [--guards PATTERN] [--out CSV [--resume]] [--write]``
     - Searches the grid, printing one line after each batch of evaluations with the restarts so far, the evaluations done of the budget and the best point so far. ``--bias`` searches the full grid of one bias or of each (below), or with ``--space wide`` the widened grid, which takes no search without ``--bias``. The targets and ``--guards`` set the limits of the study (Design targets and guard bands of each bias, below). ``--out`` records every evaluated point, and ``--resume`` carries a stopped run on from its record. ``--write`` sets the variables in ``design/sensor.point`` and only for a feasible best point.
   * - ``bin/dawnring sweep [-j N] [--space ring_grid|split_grid] [--mode schematic|estimated|extracted] --out CSV``
     - Evaluates every point of a space and writes the figures of every simulated corner with the command and commit, then prints the count of feasible points and the optimum.
   * - ``make bench-optimiser``
     - Prints the proof's table: the hit rates of the descent and of random search with the same budget on each case over the proof's 200 seeds, the bar, the margin and the mean distance from the optimum.
   * - ``tclsh benches/step_scale.tcl CSV``
     - Writes the hit rates of every step scale tried, on the tuning seeds, with the command and commit.
   * - ``tclsh benches/wiring_fit.tcl [--out MODEL] [--corners CSV]``
     - Draws the design point, extracts the ring and the four stage cells with RC, and fits the estimated mode's wiring model to them (Estimated mode, below), into ``design/wiring.model`` unless told otherwise.
   * - ``tclsh benches/wiring_hold.tcl --out CSV [-j N] POINT ...``
     - Runs each point in the estimated and the extracted mode at the five corners and writes the comparison, with the misses of each corner.
   * - ``tclsh benches/estimated_samples.tcl FOLDER [--samples N] [-j N] [--point POINT]``
     - Runs the ring bench's mismatch samples at tt on the estimated netlists, in folders as signoff leaves them, for ``benches/guard.tcl --samples N FOLDER``.
   * - ``tclsh benches/eval_cost.tcl --out CSV [--point POINT] [--modes MODES]``
     - Runs one evaluation of the point at the five corners in each mode, one after another with one corner at a time, and writes the wall and CPU time of each evaluation and of each of its steps with the command and commit (Estimated mode, below). Run it under ``taskset`` on one quiet core.
   * - ``tclsh benches/screen.tcl [--cost CSV] [--out CSV] [--points CSV]``
     - Measures the screen on the binding corner on the recorded runs, and writes what it saves and moves with the command and commit (Estimated mode, below).
   * - ``tclsh benches/guard.tcl [--samples N] [--write FILE] FOLDER``
     - Prints the guard bands and f_ff_max from the samples in FOLDER, and with ``--write`` puts them into a file of guard bands for ``--guards``.
   * - ``tclsh benches/study_pick.tcl RECORD... [--target-ratio R] [--target-residual C] [--target-resolution C] [--guards PATTERN]``
     - Prints the best points of sizing records against the design target, or against the guarded limits where none meets it.

Estimated mode
~~~~~~~~~~~~~~

An extracted evaluation of one point at the five corners costs about 400 core-seconds, so the first sizing run could afford 60 points (Sizing study, below). An estimated one took 97 s of one core at the carried point (``bin/dawnring evaluate design/sensor.point build/time_est --mode estimated --jobs 1`` on one core at commit 10f2bf8), against about 83 s for a schematic one: the resistors add a node to every column. The estimated mode (``--mode estimated``) runs the same bench and post script on netlists that ``layout/estimate.tcl`` writes from the point and ``design/wiring.model`` into the evaluation's folder. It refuses a folder outside ``build/``, so no committed cell and no signed-off block carries what it adds (``tests/estimate.test``). Each netlist is the schematic that ``layout/netlist.tcl`` types out, with:

* each finger's drain and source areas and perimeters as Magic extracts them for its place in its row: an end column whole, an inner column split between the two fingers that share it, and a lone device (the bias cell's held-on devices and the mixed bias's two) with an end column on each side;
* each ring net's wiring as one capacitor to ground: a fixed term for its kind of net, per-micron coefficients on poly, li, metal1 and metal2 times the net's wire lengths at the point, and a term for each drain strap that crosses a foot or head bar. ``estimate::lengths`` reads the lengths off the same geometry that ``layout/leaf.tcl`` and ``layout/tile.tcl`` draw, with the leaf drawings run under stubs of Magic's commands for their widths;
* each two neighbours of the loop (the NAND's output and the first stage's input, each stage's input and output, the feedback and the NAND's input) joined by one coupling capacitor of a fixed part plus a part for each switch finger (each finger's drain strap crosses the input's gate bus), taken out of both nets' capacitance to ground, so that a net's total stays what the fit gave but the coupling counts twice while the two switch in opposite senses;
* each diffusion column reaching its net through a resistance, by device type and by what the net is (a rail; a node inside a stack, such as a stage's foot or head; or any other net), twice it for each of two fingers that share the column, and each gate on a net that switches reaching it through its poly's resistance;
* every capacitance times one scale.

``tclsh benches/wiring_fit.tcl`` makes the model in one command, and is run again whenever the floorplan changes. It draws the design point, extracts the ring and the four stage cells with RC through ``signoff extract``, and fits:

* poly, li, metal1 and the crossing term, by least squares on the four stage cells, which differ only in their switch fingers;
* metal2, from the ring's middle node, which differs from a stage output only by its climb between the rows;
* each kind of net's fixed term, as the mean of what its nets carry beyond their lengths;
* the coupling's part for each switch finger, as the slope of the four stage cells' input to output coupling against their fingers, and its fixed part, as the mean coupling between the loop's neighbours in the ring's extraction less the fingers' part at the point;
* each resistance, as the mean over the terminals of its kind of their arms in a star: each net's resistor network is reduced to its device terminals, the resistance between every two of them is solved, and the star whose arms best give those pairs in least squares is taken (``fit::pair_resistances`` and ``fit::star``, worked by hand in ``tests/wiring_fit.test``). A column whose devices have both ends on one node, a decoupling finger, carries no current and is left out;
* last the scale, by the secant method on f(0 C) at tt against ``runs/ring-corners.csv``.

The committed model was made at commit 1e376ab: scale 1.0295, poly 0.334, li 0.0797, metal1 0.125 and metal2 0.101 fF/um, a coupling of 0.0626 fF plus 0.0524 fF for each switch finger between neighbours (0.115 fF at the carried point's one finger), and resistances of 324 and 418 ohm on an NMOS and a PMOS rail column, 202 and 248 ohm inside a stack, 400 and 363 ohm on other nets, and 232 and 393 ohm on a gate. The fixed terms of vbp and vbn are negative (-5.48 and -7.72 fF): the per-micron coefficients come from the stage cells' short runs and over-predict the bias buses' long metal1 and poly runs, and the fixed term takes the difference back. Both nodes carry 110 and 55 fF of decoupling gate, so their wiring moves the frequency little.

The model is held against extraction by ``benches/wiring_hold.tcl`` (``lib/hold.tcl``): each point is run in both modes at the five corners, and each corner must have f within 2 % at every temperature, the ratio and the bow k within 0.005, and the residual of the unrounded counts within 0.15 C. ``tests/hold.test`` tries a case just past each tolerance, the worst corner in both orders, and garbled and missing figures. The residual is held on unrounded counts because a 0.5 % error in f(50 C) alone moves the residual by about 2 C at sf while f and the ratio still pass (R20 of the design review). The points are the carried ring and four split points in ``tests/cases/wiring_hold/`` that differ from it in S, fingers and lengths, and the mixed point below:

.. list-table::
   :header-rows: 1

   * - Point
     - S, fn, fp, Ln, Lp
     - fh, Lh, ff, Lf, La, Lb
   * - carried
     - 7, 1, 1, 0.5, 0.15
     - 2, 0.5, 6, 0.5, 7, 4
   * - s5_fn2
     - 5, 2, 2, 0.4, 0.15
     - 4, 0.35, 8, 0.5, 14, 1.5
   * - s5_fn4
     - 5, 4, 1, 0.5, 0.15
     - 2, 0.5, 5, 0.5, 8, 1.0
   * - s7_fn3
     - 7, 3, 2, 0.3, 0.25
     - 1, 2.0, 2, 1.0, 5, 8
   * - s9_fn1
     - 9, 1, 1, 0.75, 0.25
     - 3, 1.0, 4, 1.0, 10, 2

The model was fitted four times. The first held the wiring as capacitance only (scale 1.179, at commit c97c404). ``taskset -c 2,3,4 tclsh benches/wiring_hold.tcl --out tests/cases/wiring_hold/hold.csv -j 3 tests/cases/wiring_hold/*.point`` at commit 718a24f, kept as ``tests/cases/wiring_hold/hold-first-model.csv``, missed 17 of the 25 corners. The frequency held everywhere (within 1.5 %), but the ratio came out up to 0.008 high at s5_fn2, s5_fn4 and s9_fn1 (0.0057 and 0.0058 at s5_fn2 at ff and fs), with the bow and residual following. It matched at the carried point only because two errors cancelled there.

What the first model lacked was the wiring's resistance. A capacitance hardly moves the ratio, since it slows a stage in proportion at every temperature, but a resistance that does not change with temperature adds delay that does not grow as the devices slow, so the ratio falls. With every resistor of the extracted netlist set to a milliohm, in throw-away copies of the decks of the hold run at commit 718a24f (not committed), the ring ran faster and its ratio rose:

.. list-table::
   :header-rows: 1

   * - Extracted deck, resistors at 1 milliohm
     - f(0 C)
     - Ratio
   * - carried, tt
     - +3.1 %
     - +0.0060
   * - s5_fn2, ff
     - +3.7 %
     - +0.0112
   * - s5_fn4, tt
     - +3.9 %
     - +0.0097
   * - s9_fn1, tt
     - +2.1 %
     - +0.0057

At s5_fn4 the rails' resistors alone gave 2.9 % and 0.0067 of it and the other nets' 1.0 % and 0.0033. The rail columns are the contacts and straps from each source to its rail, about 325 ohm on an NMOS and 420 ohm on a PMOS column at every point, and in series with the footers' and headers' sources they take some of the temperature out of the stage's current.

The second model added the column and gate resistances (scale 1.104). It brought s5_fn4 within every tolerance but left the ratio about 0.005 low at the carried point and at s5_fn2, because the scale still stood in for a missing piece. In throw-away copies of the decks of the same hold run and of the second model's estimated netlists (not committed), with every capacitor and resistor taken out of both, the estimated and the extracted carried ring agree to the printed digit (354.95 MHz at 0 C, ratio 1.22516), so the devices and junctions are exact and the rest is in the wiring. Moving the extraction's couplings between ring nets to ground raised f(0 C) by 2.7 % and lowered the ratio by 0.0019: the loop's neighbours switch in opposite senses, so their coupling weighs twice, and a scale on capacitance to ground that stands in for it lowers the ratio.

The third model added that coupling at one value for every point (0.115 fF), and its scale fell to 1.03. ``taskset -c 0,1,2,3 tclsh benches/wiring_hold.tcl --out tests/cases/wiring_hold/hold.csv -j 4 tests/cases/wiring_hold/*.point`` at commit ad6fbad held the carried point, s5_fn2, s5_fn4 and s9_fn1 at all five corners (worst f 1.5 %, ratio 0.0037, bow 0.0029, residual 0.079 C), and ran s7_fn3 2.5 to 2.8 % fast. The coupling between the loop's neighbours in the extractions of that hold run grows with the switch fingers: 0.115 and 0.120 fF at one finger (carried, s9_fn1), 0.205 fF at two, 0.243 fF at three and 0.302 fF at four. The stage cells alone, as ``benches/wiring_fit.tcl`` extracted them at commit 501cbeb, give 0.095, 0.151, 0.202 and 0.252 fF from one to four fingers, about 0.052 fF a finger, so the fourth and committed model takes the coupling's part for each finger from them.

``taskset -c 0,1,2,3,4 tclsh benches/wiring_hold.tcl --out tests/cases/wiring_hold/hold.csv -j 5`` on the six points of ``tests/cases/wiring_hold/`` at commit 0db7d5d holds five of them at every corner (the table's first line adds "with uncommitted changes" because the bench then opened its tracked output before it took the commit's label, which it no longer does; nothing else was changed): the carried point, s5_fn2, s5_fn4, s9_fn1 and the five-stage mixed ring of the drawn mixed clone (Sensor ring: topology study, The drawn mixed ring: S 5, fn 1, fp 1, Ln 0.5, Lp 0.15, fh 3, Lh 0.5, ff 6, Lf 0.5, La 14, Lb 4, Lc 4, Ld 1), which holds with the model fitted on the split ring and not fitted again. The extracted figures of the mixed point are those of the clone's ``signoff sim`` run to the printed digit (299.3 MHz and ratio 1.239 at tt).

.. list-table::
   :header-rows: 1

   * - Point
     - Worst f (%)
     - Worst ratio
     - Worst bow k
     - Worst residual (C)
   * - carried
     - 0.53 (ff)
     - 0.0037 (ff)
     - 0.0026 (ff)
     - 0.070 (ff)
   * - s5_fn2
     - 0.73 (ff)
     - 0.0027 (sf)
     - 0.0023 (ff)
     - 0.062 (ff)
   * - s5_fn4
     - 0.54 (ss)
     - 0.0015 (fs)
     - 0.0008 (ff)
     - 0.020 (ff)
   * - s9_fn1
     - 0.58 (sf)
     - 0.0031 (fs)
     - 0.0014 (sf)
     - 0.033 (sf)
   * - mixed_s5
     - 0.46 (ff)
     - 0.0048 (ff)
     - 0.0036 (ff)
     - 0.099 (ff)
   * - s7_fn3 (misses)
     - 1.71 (ff)
     - 0.0018 (ff)
     - 0.108 (sf)
     - 2.03 (sf)
   * - Tolerance
     - 2
     - 0.005
     - 0.005
     - 0.15

s7_fn3 misses the bow at every corner and the residual at all but tt, and stays in the table as a listed miss (``hold-table-s7_fn3`` in ``tests/known_misses``). It is a starved corner of the grid (one header of 2.0 um, two footers of 1.0 um, La 5 um, Lb 8 um) that runs at 38 MHz with a ratio of 0.99 to 1.08 and residuals of 3 to 32 C, far from any feasible point. Its frequency now holds (1.4 to 1.7 % fast). The bow k divides the curvature f0 + f100 - 2 f50 by f0 - f100, which is only 1 to 7 % of f(0 C) here against 11 to 19 % at the carried point, so the same error in the curvature weighs up to ten times more. That is not all of it: at sf the curvature differs by 0.14 % of f between the modes (bow 0.529 against 0.638 on f0 - f100 of 1.2 %), where at the carried point it differs by about 0.01 %. With resistance left out of both, the third model still ran 1.8 % fast at tt (39.19 against 38.50 MHz at 0 C) and with every capacitor taken out as well the two agree (51.84 against 51.86 MHz), so what the model lacks at this point is capacitance and how it changes with temperature. The tolerance on the bow is also finer here than any netlist bookkeeping holds: with every capacitor and resistor taken out of both, the two rings differ by 0.025 % in f(0 C) and agree at 100 C, and that alone puts their bows at tt 0.0046 apart (-0.2257 against -0.2211), nearly the whole tolerance, before any wiring. At sf, where the ring's frequency hardly moves with temperature (f0 - f100 is 0.25 % of f without wiring), the device-only rings differ by 0.018 % in f(0 C) and by 0.198 in bow (3.129 against 2.931), forty times the tolerance; at ss by 0.0026. These runs were made on throw-away copies of the hold bench's extracted decks and of the estimated netlists with the model's capacitance scaled to nothing and its resistances at zero, at commit 9d4d816, and are not committed. So the bow's tolerance at s7_fn3 is out of reach of any wiring model, and the point stays a listed miss for that reason as well as for the head and foot wiring. Per net the model gives the head and foot nodes 0.60 and 1.08 fF against 0.49 and 0.89 fF extracted: the per-micron coefficients and fixed terms, fitted at Lh and Lf of 0.5 um, do not carry to head and foot bars beside gates of 2.0 and 1.0 um, nor to the stage nets' couplings to those bars (about 0.5 fF a stage output), which the model holds as capacitance to ground although the bars swing. Those runs were made on throw-away copies of the hold bench's decks at commit 718a24f and ad6fbad and are not committed. A fifth fit with head and foot terms that follow Lh and Lf was not made, for the reasons below.

``tclsh runs/hold_s7_fn3/variants.tcl /work/int/build/wiring_hold runs/hold_s7_fn3 -j 5`` at commit 38d4499 ran the decks of that hold run again (``runs/hold_s7_fn3/variants.csv``). Each deck was run as it was with ngspice's reltol at 1e-5 in place of its default of 1e-3, which shortens the time steps. At s7_fn3 two more forms of the estimated deck were run at both precisions:

* ``ideal`` gives each ring net, and each stage's foot and head bars, the total capacitance that the extraction gives it, couplings included. It is the best that any fit of the model's form could do, since the model puts each net's wiring to ground.
* ``ideal_bars`` does the same, but takes each stage's coupling from its input and its output to its own foot and head bars off ground and puts it between the nets, as the extraction has it.

Every comparison is judged by the hold's tolerances. ``tests/hold_variants.test`` checks the script's rewrites of a deck against values worked by hand, and its failures on a deck, an extraction or a run log that lacks what it reads or holds a word for a number.

* **The bench's own error.** The same extracted deck at the two precisions gives the bench's own error. At the five points that hold, it is at most 0.045 % in f, 0.0015 in bow and 0.03 C in residual, so the hold decides there. At s7_fn3 it exceeds the tolerances at tt, ss, ff and sf: by 0.031, 0.009, 0.014 and 0.118 in bow and 0.56, 0.19, 0.25 and 2.58 C in residual. So the recorded hold at s7_fn3 measures the ring bench's time step as much as the model. The device-only difference above is that same error: the devices, their junctions and the nets the junctions sit on are the same in the two netlists, by a throw-away comparison of their device lines at s7_fn3 (not committed).
* **The hold at the finer step.** It holds at the five points at every corner (worst: ratio 0.0048 at mixed_s5 at ff, bow 0.0027 there, f 0.74 % at s5_fn2 at ff, residual 0.073 C). s7_fn3 still misses at every corner: f runs 1.4 to 1.7 % fast and the bow is off by 0.008 to 0.076 (ss).
* **The ideal forms.** With every net's total capacitance right, ``ideal`` at the finer step still misses at tt, ss and sf (bow -0.0095, -0.041 and +0.020, residual 0.30, 1.08 and 0.68 C), and holds at ff and fs, with f 0.4 to 0.7 % fast. ``ideal_bars`` misses at tt, ss, ff and sf. So the error is in how the capacitance sits between the swinging nets, not in how much there is. No fit of one capacitor a net holds this point, and the two ideal forms leave the bow on either side of the extraction's.

So the hold at s7_fn3 was attempted with the third and fourth models and with the two ideal forms. Each missed, and analysis shows the point out of reach of the model's form. The point stays in the table as a listed miss, with its best figures as above. It runs at 38 MHz with a ratio of 0.99 to 1.08 at the five corners, far from the ratio of 1.15 that every feasible point needs. The other five points, which cover S 5, 7 and 9, one, two and four switch fingers, header and footer lengths of 0.35 to 1.0 um, and both bias topologies, hold at every corner at both precisions. So the sizing study searches with the fourth model. The best points of the study are run again on the extracted ring before one is chosen (Sizing study, below), so no point is chosen on the estimated figures alone.

``taskset -c 5,6,7 bin/dawnring sweep -j 3 --space split_grid --mode estimated --out runs/split-grid-estimated.csv`` at commit 0db7d5d (a clone, about 35 minutes on three cores) swept the proof's split grid in the estimated mode. Scored as the proof scores it, against the specification's limits without guard bands, the schematic sweep of ``tests/cases/split_grid.csv`` has four feasible points with its optimum at Lh 0.35 um, La 7 um, Lb 4 um (131.3 uW), and the estimated sweep has none: that point leaves a worst residual of 1.70 C and a least ratio of 1.124 with the floorplan's wiring, and the carried point (Lh 0.5 um) 2.42 C and 1.125. The least worst residual of the estimated grid is 0.93 C at Lh 1.0 um, La 5 um, Lb 2 um, whose least ratio of 1.117 misses. With the design point's present guard bands the sweep printed no feasible point either, and its best penalty score at Lh 1.0 um, La 5 um, Lb 2 um. These are figures of the estimated mode only; no point of this grid was extracted for them.

``tests/estimate.test`` runs the estimated mode at the design point at tt in CI and holds it to the tt row of ``runs/ring-corners.csv`` with the same tolerances, bow included, so a model that the drawing has left behind fails there.

The cost of one evaluation in each mode was measured side by side with ``taskset -c 7 tclsh benches/eval_cost.tcl --out runs/eval-cost.csv`` at commit ba11eea. It runs ``bin/dawnring evaluate design/sensor.point FOLDER --mode MODE --jobs 1`` at the carried point in the three modes one after another on one core, and looks at the evaluation's processes every 0.25 s to time each step. The run folders cannot give a corner's time, because ``spice::run_parallel`` writes every deck before the first run and every log after the last. In every mode the user and system time of the evaluation's processes came within 0.5 s of its wall time, so the wall time is its cost in core-seconds. Every ngspice run and Magic showed one thread. ``signoff extract`` showed up to three (it is Python), but the processes that the looks caught used 0.5 s of CPU in its 1.8 s, and on one core the wall time is the cost either way.

.. list-table::
   :header-rows: 1

   * - Mode
     - Evaluation (s)
     - tt
     - ss
     - ff
     - sf
     - fs
     - Other steps
   * - Schematic
     - 94.9
     - 16.8
     - 17.1
     - 19.6
     - 19.8
     - 20.1
     - 1.5
   * - Estimated
     - 99.4
     - 21.3
     - 20.3
     - 19.1
     - 19.1
     - 18.1
     - 1.6
   * - Extracted
     - 231.1
     - 45.2
     - 44.9
     - 45.9
     - 48.2
     - 42.4
     - 4.5 (Magic 0.5, ``signoff extract`` 1.8)

The corner columns are the ngspice runs. The bench run again at commit b50ac05 (``--out build/eval-cost-again.csv``, not committed) gave 82.3, 111.3 and 238.4 s, with a load average of 9.5 on the machine's eight cores as it ended, so the same evaluation differs by about 15 % from one run to the next. R23 of the design review expected an estimated evaluation to cost about what a schematic one does, about 80 core-seconds. It cost 5 % more than the schematic one in the first run and 35 % more in the second (its resistors add a node to every column), and under half of an extracted one in both. The extracted evaluation at the carried point took 231 and 238 s, well under the 400 core-seconds given above. The sizing run's 68 minutes on six cores for 60 points come to 408 core-seconds a point, but ten ngspice runs shared the six cores there and its points differ from the carried ring, and which of the two makes the difference was not looked into. Magic and the extraction take about 5 s of the extracted evaluation, so nearly all of every mode's cost is the five ring bench runs.

A cheaper screen was measured on the three recorded runs that hold every corner's figures at each point, and is not built into the optimiser. ``tclsh benches/screen.tcl --out runs/screen.csv --points runs/screen-points.csv`` at commit c0a6de3 read the schematic split grid (``tests/cases/split_grid.csv``) and the estimated one (``runs/split-grid-estimated.csv``), both scored against the specification's limits as the proof scores them, and the extracted sizing run (``runs/optimise-split.csv``), scored against the guard bands of its commit with the residual held to 1.2 C. Every F recorded in the sizing run comes back from its figures. A point binds at the corner whose figures alone break the constraints by the largest summed normalised violation, scored by ``evaluate::constraints`` and ``optimise::score``. The ratio, residual and count step are judged at every corner, while the resolution is judged at tt and f(0 C) at ff only, as ``evaluate::worst`` has it.

.. list-table::
   :header-rows: 1

   * - Run
     - tt
     - ss
     - ff
     - sf
     - fs
     - None
   * - Schematic split grid
     - 0
     - 0
     - 0
     - 28
     - 28
     - 4
   * - Estimated split grid
     - 29
     - 5
     - 0
     - 24
     - 2
     - 0
   * - Extracted sizing run
     - 45
     - 0
     - 0
     - 9
     - 6
     - 0

tt binds most often in the two wired runs because the resolution row is judged there alone. The screen runs the corner that binds most often first, sf on the schematic grid (a tie with fs, which the corners' order settles) and tt on the others, and drops a point whose violation there exceeds a margin. The margin is the hold's tolerances over the bounds of the rows judged at that corner, as the most that the estimated mode's error against extraction could hide: 0.005 of ratio, 0.15 C of residual and 2 % of f for the count step, and 2 % more for the resolution at tt and for f(0 C) at ff. That is 0.124 at sf and 0.144 at tt against the specification's limits, and 0.169 at tt in the sizing run (ratio at least 1.180, residual at most 1.2 C). The hold's residual is taken on unrounded counts and the scored one on rounded counts, so the margin takes no account of the rounding. A second screen runs every corner in order of how often it binds and drops a point as soon as the corners run so far exceed their margin. The core-seconds saved are counted with the carried point's corner times of ``runs/eval-cost.csv``.

.. list-table::
   :header-rows: 1

   * - Run
     - Screen
     - Dropped
     - Corner runs saved
     - Core-seconds saved
   * - Schematic split grid
     - sf first
     - 26 of 60
     - 104 of 300 (35 %)
     - 1912 of 5694 (34 %)
   * - 
     - In order
     - 50
     - 176 (59 %)
     - 3194 (56 %)
   * - Estimated split grid
     - tt first
     - 57 of 60
     - 228 of 300 (76 %)
     - 4362 of 5964 (73 %)
   * - 
     - In order
     - 60
     - 235 (78 %)
     - 4496 (75 %)
   * - Extracted sizing run
     - tt first
     - 60 of 60
     - 240 of 300 (80 %)
     - 10886 of 13866 (79 %)
   * - 
     - In order
     - 60
     - 240 (80 %)
     - 10886 (79 %)

No feasible point is dropped, and none can be, since a feasible point breaks nothing at any corner. What the screen moves is the score that a search sees. A dropped point's score holds the violation of the corners run and no other, so its penalty is a lower bound of the full one, and its conversion power is taken at the first corner unless tt has run. With the first corner alone the full F exceeds the screen's by a median of 108, 240 and 802 uW over the dropped points of the three runs, and by up to 14,700, 31,000 and 42,100 uW, and 0.2, 7.2 and 10.1 % of the pairs of points change order. On the schematic grid the optimum (Lh 0.35 um, La 7 um, Lb 4 um, 131.3 uW, feasible) is kept. On the estimated grid the best point (Lh 0.35 um, La 7 um, Lb 1.0 um, F 294.8 uW) is dropped at tt with 286.6 uW and is still the lowest that a search would see. In the sizing run the best point (Lb 1.5 um in the Sizing study's table, F 906.2 uW) is dropped at tt with 516.7 uW, and S 7, fn 1, fp 1, Ln 0.3 um, fh 4, Lh 0.35 um, ff 6, Lf 0.5 um, La 8 um, Lb 2 um, which binds at sf and scores 1912.8 uW in full, would be seen at 432.5 uW and taken as the best. So the screen would save most of the corner runs wherever most points are infeasible, but a search on it would be led by penalties that leave out the corners it did not run.

Some things were not measured. The saving in core-seconds takes the carried point's corner times for every point, and the grid's points were not timed. No search was run with the screen, so its effect on the proof's hit rates is not known. The extracted mode's Magic and extraction are spent whether a point is dropped or not. Fewer periods were not tried. The ring bench's span of 10 periods and its 6 periods of settling were chosen against a 40-period reference (Ring bench), and spans of 10 from the 4th and the 3rd rise read up to 0.005 and 0.013 % off, so two or three periods of settling might go. A shorter span was not run, and the bench was left as it is.

One search for each bias
~~~~~~~~~~~~~~~~~~~~~~~~

The bias topology is never a variable of the descent. Lc and Ld exist only on mixed points, so the mixed bias holds 48,000,000 of the grid's 49,920,000 points, a uniform restart would land on a split point about once in 26, and a descent would keep the bias it was drawn with (R21 of the design review). Each bias is therefore searched in a space of its own:

.. list-table::
   :header-rows: 1

   * - Space
     - Variables
     - Bias of every point
     - Points
   * - ``full_split``
     - S, fn, fp, Ln, Lp, fh, Lh, ff, Lf, La, Lb
     - split, with no Lc or Ld
     - 1,920,000
   * - ``full_mixed``
     - the same and Lc, Ld
     - mixed
     - 48,000,000

``evaluate::space_base`` sets the bias on the design point and drops its Lc and Ld, so a mixed point takes both from the search and a split point carries neither, whatever the design point's bias is. ``--space full`` keeps its meaning, the split bias's variables on the design point's own bias, Lc and Ld, and it is the only space that ``--write`` takes.

``bin/dawnring optimise --bias split`` or ``--bias mixed`` searches one of the two spaces on the whole budget. ``--bias both`` searches the split bias first and then the mixed one, each from the same ``--seed`` on half the budget, and each takes the restart cap whole. An odd budget leaves its last evaluation unspent, so that the shares stay equal, and the first line printed says so. A budget of 1 is refused. For example::

    taskset -c 2,3,4 bin/dawnring optimise -j 3 --bias both --seed 1 --budget 801 \
        --target-residual 1.2 --out runs/sizing.csv

prints ``split and mixed biases from seed 1, 400 evaluations each (1 of the budget of 801 left unspent)``, then one line for each bias with its space, its share and its record, and the progress lines, each headed by its bias. With two biases ``--out`` names the records by inserting the bias before the extension, here ``runs/sizing-split.csv`` and ``runs/sizing-mixed.csv``. Only the mixed record has the columns Lc and Ld. At the end the command prints each bias's best point and the chosen bias. A feasible point beats every infeasible one, then the least F wins, and on a tie the split bias is kept. ``--write`` is refused with ``--bias``, because it only rewrites the variables that ``design/sensor.point`` already holds and would leave a mixed point's bias, Lc and Ld out.

The two searches are built on ``optimise::searches`` in ``lib/optimise.tcl``, which runs any list of labelled spaces one after another on equal shares (``optimise::shares``) and picks the label of the best (``optimise::chosen``).

Resuming a run
~~~~~~~~~~~~~~

A record begins with a line naming the command and the commit, and a ``# search`` line with the settings that steer the search: seed, space, mode, iterations, epsilon, step scale and target residual, followed by the targets of ratio and resolution and the guard pattern when they are given. Each row is one evaluated point, in the order of evaluation, with the generator's state when its batch was asked for, F, the verdict and every figure. A run that was stopped is carried on by the same command with ``--resume``::

    taskset -c 2,3,4 bin/dawnring optimise -j 3 --bias both --seed 1 --budget 801 \
        --target-residual 1.2 --out runs/sizing.csv --resume

Every record is read back before anything is simulated. Its settings line must equal the command's, and every row is scored again from its figures against the design point, so a row whose F or verdict does not come back stops the resume (the scoring or the guard bands changed since). The search then takes its batches from the record, each checked against the points it asks for and the generator's state kept beside them, and simulates only once the record is spent. A resumed run therefore evaluates exactly the points that an unbroken run from the same seed would and appends only the new ones. Both records of ``--bias both`` are begun before the split search starts, so a run stopped inside the split search resumes it and then starts the mixed one from its empty record. A missing record, a garbled row, a record whose settings name the other bias, and a record longer than its search's share (resumed on a smaller budget) all stop the command with an error that names the file. A run is resumed on the budget it was started with. The budget is not among the settings, but where the shorter run ran out inside a descent a longer one asks for other points there, and the resume stops with an error.

``tests/optimise.test`` checks the searches on a test function, a bowl over the grid indices of each bias's space, with no simulation. optimise-bias-own-points makes every point that each search asks for into a design point, as the evaluator does, on a split and on a mixed design point: all 80 of the split search's points read ``bias split`` with no Lc or Ld, and all 80 of the mixed search's read ``bias mixed`` with five values each of Lc and Ld. optimise-bias-resume-split, optimise-bias-resume-mixed and optimise-bias-resume-between stop a run of both biases inside the split search, inside the mixed one and just as the split search ends, and resume it. The records join up to an unbroken run's, the resumed run simulates exactly the points that were missing, and it finds the same best points and the same bias. The shares of budgets 8, 7, 2 and 401 and a budget of 1 are checked (optimise-shares, optimise-shares-short, optimise-bias-budget-odd, optimise-bias-budget-least), and so is the choice between the two bests in both orders: either bias winning with both feasible, a feasible point against a cheaper infeasible one each way, both infeasible, and a tie (optimise-chosen-lower, optimise-chosen-feasible, optimise-chosen-infeasible, optimise-chosen-tie).

``tests/evaluate.test`` writes both records from made-up figures as the command would and runs ``bin/dawnring optimise --bias both --resume`` on them with ngspice off the path. It simulates nothing, prints each bias's best point and chooses the bias that the library chose (evaluate-bias-resume-whole, and evaluate-resume-whole for a search of one space without ``--bias``), carries the records of a budget of 40 on at 41 (evaluate-bias-resume-odd), and fails on a missing record of either bias, a garbled F, the mixed record in the split record's place, a budget of 38 (evaluate-bias-resume-missing, evaluate-bias-resume-garbled, evaluate-bias-resume-swapped, evaluate-bias-resume-budget), a bad ``--bias``, ``--bias`` on a recorded grid, ``--write`` with ``--bias`` and a budget of 1 (evaluate-bias-unknown, evaluate-bias-other-space, evaluate-bias-write, evaluate-bias-budget).

No sizing run has been made with the two searches yet. They have run only in the unit tests, on the test function and on made-up figures, and the estimated mode that the study is to search with is not built.

Design targets and guard bands of each bias
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sizing study holds the ratio, the residual and the resolution to a design target in place of their guarded limits, and it takes the guard bands of each bias topology from mismatch samples at that topology's own start point, since the split ring's residual band is wider than the limit itself (the table of guard bands above). ``bin/dawnring optimise`` takes a target for each of the three rows:

.. list-table::
   :header-rows: 1

   * - Option
     - Key in the scored point
     - Bound it sets
     - Accepted values
   * - ``--target-ratio R``
     - ``target_ratio``
     - least ratio over the corners at least R
     - at least the specification's 1.15
   * - ``--target-residual C``
     - ``target_residual_c``
     - worst residual over the corners at most C
     - above 0 and at most 1.5 C
   * - ``--target-resolution C``
     - ``target_resolution_c``
     - resolution at tt at most C
     - above 0 and at most 0.5 C per count

A target replaces its row's guarded limit whether it is tighter or looser than that limit, and the rows without a target keep their guard bands. A target out of its range stops the command before anything is simulated.

``--guards PATTERN`` names a small file of guard bands for each search. The ``%s`` in the pattern is replaced by the search's bias, split or mixed, or without ``--bias`` by the design point's bias, and the file's values replace the design point's in that search's base point. The file holds ``guard_ratio``, ``guard_residual_c``, ``guard_resolution_c``, ``guard_step`` and ``f_ff_max``, one name and value a line, as ``design/sensor.point`` does. f_ff_max is in it because it comes from the same samples as the bands (1.5 GHz less three sigmas of f(0 C)), so a bias whose frequency spreads more is held further under the counter's limit. A missing file or key, an unknown key, a value that is not a number, a negative band and an f_ff_max of 0 or less all stop the command, again before any simulation. ``tclsh benches/guard.tcl --samples 100 --write FILE FOLDER`` writes such a file from the samples of ``benches/estimated_samples.tcl``, with a first line that names the command, the commit and the sample folder. A run of both biases on the study's target then reads::

    taskset -c 2,3,4 bin/dawnring optimise -j 3 --bias both --mode estimated --seed 1 --budget 801 \
        --target-ratio 1.2 --target-residual 1.2 --target-resolution 0.4 \
        --guards guards-%s.txt --out runs/sizing.csv

which reads ``guards-split.txt`` for the split search and ``guards-mixed.txt`` for the mixed one. The targets of ratio and resolution and the pattern go into the record's ``# search`` line only when they are given, so a record made before these options still resumes without them, and a record made with them resumes only with the same ones. The line holds the pattern and not the values, but every resumed row is scored again against the files, so a file changed since the run stops the resume at its first row whose F or verdict moves.

``benches/study_pick.tcl`` picks the study's points from the records. It reads each record back with ``evaluate::read_record`` against the record's own settings, which checks every row's F and verdict, and then scores every point twice with ``evaluate::score``: against the design target (the targets, and the other rows with their guard bands) and against the specification's limits narrowed by the guard bands. The targets and the pattern given on its command line replace the record's own, and a record with no target from either stops it. A record's bias is that of its space (``full_split`` or ``full_mixed``), or the design point's for any other space. For example::

    tclsh benches/study_pick.tcl runs/sizing-split.csv runs/sizing-mixed.csv \
        --target-ratio 1.2 --target-residual 1.2 --target-resolution 0.4

prints the five points with the least F that meet the target, each with its bias, its variables, F and the worst figure of every row with its corner. Where no point meets the target, it prints the five with the least F that meet the guarded limits, each with the distance of every target row from its target, and then the best point of all against the target (the least penalised F) with the same distances. Where no point meets the guarded limits either, it scores every point a third time against the specification's limits with every guard band at zero (f_ff_max stays the guard file's, since it is the counter's ceiling and not a band), says how many meet them, and prints the five nearest: those that meet them by F, then the rest by their penalised F, each with the rows it misses and its distances from the target. These are the points that the study confirms on the extracted ring, whose mismatch samples then stand in for the guard bands. The records need the state column and settings line of a resumable run, so ``runs/optimise-split.csv`` of commit 5d3306c, which has neither, is not read.

``tests/study.test`` runs the script on two hand-made records in ``tests/cases/study/``, seven split points (one of them failed) and five mixed ones, each scored against a made-up guard file of its bias. It covers the best five in both orders of the records and of their rows, a point exactly at each target and the same point just past each one, the fall-back to the guarded limits with its distances, the five nearest points against the bare limits with the rows in both orders, the least-F point exactly at each bare limit and just past it, and two points past a limit in both orders of their F (study-nearest*; a figure moved past a limit is scored again as the record's own run would have scored it, so that the record still reads back), guard files and targets given in place of a record's own, and a missing, garbled, rescored or settings-less record, a missing guard file or key and a target out of range, each of which fails. ``tests/evaluate.test`` covers the targets at and just past their bounds and ranges (evaluate-target-*), the guard files (evaluate-guards-*, evaluate-sizing-base), and records made with and without the new options resumed with and without them through ``bin/dawnring`` (evaluate-study-*). ``tests/guard.test`` reads back a file that ``--write`` made and checks that a failed run writes none (guard-write*).

The sizing study of revision 3 (Sizing study of revision 3, below) is the first run of these options and the script on figures of a sizing run, with guard files written from samples of each bias.

Proof
~~~~~

``tests/optimise.test`` holds the proof, and ``make bench-optimiser`` prints its table. A hit is a search whose best point lies within 5 % of the optimum. On each case the descent's hit rate over seeds 1 to 200 is set beside that of random search with the same budget and seeds. The proof holds on a case when the descent's rate exceeds random search's rate p by at least three binomial standard deviations of p, sqrt(p (1 - p) / 200), and a case whose random search always or never hits needs the descent to do strictly better. Ten seeds could not tell a 70 % method from a 50 % one. Each recorded grid has exactly one point within 5 % of its optimum (the next lies 73 % over on the ring grid and 29 % over on the split grid), so at half the grid random search hits with p = 0.5, and the bar is then a rate of 0.606. The proof runs at the settings of a sizing run, read from ``optimise::settings``: 20 iterations, epsilon 0.5 uW and a the whole index range.

The test function has four variables of eight values (4096 points), a bowl with its minimum of 22.0, a shallower bowl elsewhere, and a ripple that makes every second step a local minimum. Its budget is 409 evaluations (10 % of the grid).

The ring grid is 60 plain rings at fp 1 and S 5 (fn 1 to 4, Ln 0.5 to 1.5 um, Lp 0.15, 0.25 and 0.5 um). It was first swept at commit 4b81f45, and its residuals had gone stale since, because the post script now fits all five temperatures (2.96 C in the table against 2.48 C run again at fn 3, Ln 0.5 um, Lp 0.25 um). It was swept again on schematics at tt and ff with ``bin/dawnring sweep -j 2 --space ring_grid --mode schematic --out tests/cases/ring_grid.csv`` at commit 170f17a, and it is judged at tt as it was recorded. No point of it is feasible. With the guard bands and E_tail of the design point its optimum is fn 4, Ln 0.5 um, Lp 0.15 um at F = 993.7 uW, short of the ratio and the residual at tt and over the speed limit at ff.

The split grid is 60 split rings around the carried ring: Lh of 0.35, 0.5 and 1.0 um, La of 4 to 8 um and Lb of 1.0, 2, 4 and 8 um, with the other variables at the design point. It is a product of subsets of the full grid's values, placed by schematic runs of a few neighbours of the carried ring at sf and fs. La moves the residual from one skewed corner to the other (at Lh 0.5 um and Lb 4 um, La of 7 um leaves 1.58 C in sf and 1.50 C in fs, and 8 um leaves 1.06 C and 1.64 C). It was swept on schematics at all five corners with ``taskset -c 2-5 bin/dawnring sweep -j 4 --space split_grid --mode schematic --out tests/cases/split_grid.csv`` at commit 170f17a in about 21 minutes on four cores. Under the split ring's guard bands no point is feasible, since every point leaves at least 1.32 C of residual in sf or fs against the guarded 0.677 C. The proof therefore judges the split grid against the specification's limits themselves, with no guard bands and f(ff, 0 C) held to the TSPC's 1.5 GHz (``proof::unguarded``). There four points are feasible, and the optimum is Lh 0.35 um, La 7 um, Lb 4 um at 131.3 uW. optimise-split-table checks that the grid holds feasible and infeasible points. The limits of the design and of the sizing run are not changed by this.

Each grid is searched with a budget of half its points (30 evaluations) and of a quarter (15). Every point of a grid is scored once before the searches, which read their results from that table. ``make bench-optimiser`` at commit 1c1b4c1 gave:

.. list-table::
   :header-rows: 1

   * - Case
     - Budget
     - Descent
     - Random search
     - Bar
     - Margin (sigmas)
     - Proof
   * - Test function, 10 %
     - 409
     - 0.510
     - 0.305
     - 0.403
     - +6.30
     - holds
   * - Ring grid, half
     - 30
     - 0.615
     - 0.510
     - 0.616
     - +2.97
     - misses
   * - Ring grid, a quarter
     - 15
     - 0.300
     - 0.250
     - 0.342
     - +1.63
     - misses
   * - Split grid, half
     - 30
     - 0.630
     - 0.455
     - 0.561
     - +4.97
     - holds
   * - Split grid, a quarter
     - 15
     - 0.370
     - 0.235
     - 0.325
     - +4.50
     - holds

The proof holds on the test function and on the split grid at both budgets. On the ring grid it misses at both. At half the grid the descent hits for 123 seeds and random search for 102, one hit short of the bar of 124, and at a quarter 60 against 50, where the bar is 69. optimise-proof-ring and optimise-proof-ring-quarter are listed in ``tests/known_misses`` with these figures, and ``dawnring:optimiser`` stays in ``signoff/pending``. The earlier reading that random search does better than the descent on the split grid came from ten seeds and does not hold over 200 (0.455 against 0.630 at half the grid). ``tests/all.tcl`` prints each failed proof case with the rates it gave, and ``tclsh tests/optimise.test`` prints every case's rates.

The proof and the rest of ``tests/optimise.test`` take 7.7 to 8.1 s of one core (``taskset -c 6 make test-optimiser``, three runs at commit ca7a03a), about 5 s of which is optimise-scale-record-current (below). CI runs it once in the unit tests and once more under each optimiser fault.

Step scale
~~~~~~~~~~

The step's scale a was chosen from three shares of the index range, the whole range, half and a quarter, on seeds 1001 to 1200, which the proof never uses (review finding R24). ``tclsh benches/step_scale.tcl runs/step_scale.csv`` at commit 011d525 ran the five proof cases at each share and wrote every rate into ``runs/step_scale.csv``. Random search takes no step, so its rates are the same for every share:

.. list-table::
   :header-rows: 1

   * - a
     - Test function, 10 %
     - Ring grid, half
     - Ring grid, a quarter
     - Split grid, half
     - Split grid, a quarter
   * - Random search
     - 0.275
     - 0.495
     - 0.255
     - 0.475
     - 0.230
   * - Whole range
     - 0.510 (+7.44)
     - 0.630 (+3.82)
     - 0.335 (+2.60)
     - 0.640 (+4.67)
     - 0.340 (+3.70)
   * - Half
     - 0.445 (+5.38)
     - 0.540 (+1.27)
     - 0.320 (+2.11)
     - 0.675 (+5.66)
     - 0.345 (+3.86)
   * - A quarter
     - 0.340 (+2.06)
     - 0.485 (-0.28)
     - 0.265 (+0.32)
     - 0.660 (+5.24)
     - 0.340 (+3.70)

Each cell is the descent's hit rate with its margin over random search in sigmas. The choice is the share with the largest least margin over the five cases (``proof::best_scale``), which is the whole range at +2.60 sigmas, against +1.27 for half and -0.28 for a quarter. Half the range does a little better on the split grid, but it gives up most of the ring grid's lead. optimise-scale-record-current runs the record again in CI and holds ``optimise::settings`` to its choice, so a change of the descent that moves these rates fails CI until the record is written again.

Tests
~~~~~

The step is tested directly (``tests/optimise.test``, optimise-step-la), and so are the gradient's division by the pair's spacing (optimise-gradient-spacing), the count n on a descent whose pairs are all in the table (optimise-step-count-table, n stays 1) and on one that simulates (optimise-step-count-new), the clamp just past and just inside each end of the grid (optimise-clamp), a descent that moves onto a variable's top and bottom values (optimise-descent-ends), the dropped one-value variables and the space with none to search (optimise-one-value-dropped, optimise-no-variable), and the paired difference with one and two failed points (optimise-gradient-failed, optimise-failed-pair). Further tests cover a descent that ends when its rounded point stops moving (optimise-descent-still), the settings that a search takes by default (optimise-settings, optimise-descent-default), the restart draw with one point left and with none (optimise-draw-last, optimise-draw-none), and a search of 12 evaluations on the full space with a stand-in evaluator, which reads the grid only at the points it draws (optimise-full-space). The verdict has cases just past and just short of the bar, unequal rates in both orders, random search that never or always hits, and garbled counts (optimise-judge-bar, optimise-judge-order, optimise-judge-certain, optimise-judge-garbled).

CI checks that both tables are current. It simulates one point of each again (``tests/evaluate.test``, evaluate-grid-current at fn 3, Ln 1.25 um, Lp 0.15 um, and evaluate-split-grid-current at the carried ring) and holds every frequency and power to 1 ppm of the table and every count to one. Runs of the same point in other folders, on other cores and in two sweeps gave the same figures to every printed digit, so 1 ppm only leaves room for another machine's rounding. It also works out each table's residual, resolution and smallest step again from its five counts at every corner (evaluate-ring-grid-refit, evaluate-split-grid-refit), which shows a change of the post script without a simulation, and a table with one residual spoiled fails it (evaluate-refit-stale). A first version of the descent also counted a step clamped at the grid edge (no change of F) as settled, so descents ended after two such steps with epsilon zero. The ring proof then failed with 6 of 10 seeds, and the rule now follows the plan strictly.

The planted faults ``gradient_sign`` (the move follows the sign of the difference) and ``highest_point`` (the result is the highest point of the table) are applied by signoff to a copy and must make ``make test-optimiser`` fail on optimise-proof-function. In copies of commit 1c1b4c1 with each patch applied, ``make test-optimiser`` exited non-zero and printed "optimise-proof-function failed" with the rates, and ``tclsh benches/optimiser.tcl`` gave:

.. list-table::
   :header-rows: 1

   * - Case
     - gradient_sign, descent against random
     - highest_point, descent against random
   * - Test function, 10 %
     - 0.330 against 0.305 (+0.77)
     - 0 against 0
   * - Ring grid, half
     - 0.325 against 0.510 (-5.23)
     - 0 against 0
   * - Ring grid, a quarter
     - 0.145 against 0.250 (-3.43)
     - 0 against 0
   * - Split grid, half
     - 0.365 against 0.455 (-2.56)
     - 0 against 0
   * - Split grid, a quarter
     - 0.165 against 0.235 (-2.33)
     - 0 against 0

Every case misses under both faults. ``highest_point`` also takes random search's result, so both rates fall to 0 and the descent no longer does strictly better.

Sizing study
~~~~~~~~~~~~

The first sizing run searched the full grid in extracted mode at all five corners, with the residual held to the design target of 1.2 C and every other row to its guard band:

``taskset -c 2-7 bin/dawnring optimise -j 2 --corner-jobs 5 --space full --mode extracted --seed 1 --budget 60 --target-residual 1.2 --out runs/optimise-split.csv`` at commit 5d3306c.

Its budget was 60 evaluations, which took 68 minutes on six cores (about 68 s an evaluation with five corners side by side). Every evaluated point is in ``runs/optimise-split.csv`` in the order of evaluation. The search made 14 restarts, and none of the 60 points is feasible, so ``design/sensor.point`` was not rewritten and the carried ring stays the design. The three best points share S 7, fn 1, fp 2, Ln 0.5 um, Lp 0.15 um, four header fingers of 0.35 um, eight footer fingers of 0.5 um and La of 12 um, and differ in Lb:

.. list-table::
   :header-rows: 1

   * - Point (Lb)
     - F (uW)
     - Conversion power (uW)
     - Least ratio
     - Worst residual (C)
     - Resolution at tt (C/count)
   * - 1.5 um
     - 906.2
     - 121.0
     - 1.205 (sf)
     - 1.667 (fs)
     - 0.538
   * - 2 um
     - 978.5
     - 114.4
     - 1.201 (sf)
     - 1.725 (fs)
     - 0.549
   * - 4 um
     - 1146.0
     - 103.0
     - 1.168 (sf)
     - 1.729 (sf)
     - 0.614
   * - Carried ring (Lb 4 um, fh 2, Lh 0.5 um, ff 6, fp 1, La 7 um)
     - 
     - 95.1
     - 1.125 (sf)
     - 2.41 (sf)
     - 0.787

The two best points were run again on the extracted tiled ring at the five corners and over the 30 samples, with ``signoff sim signoff/sensor.toml ring -j 6`` in clones of commits 0c30df3 (best point) and 78981cd (second point, which adds only the record) whose ``design/sensor.point`` held the point (``make netlists`` and ``make build`` first). At the best point the ratio is met at every corner (least 1.205 at sf) and over the samples (1.250 to 1.289), the residual over the samples (0.56 to 1.05 C), and the count falls by at least 34 counts at the corners and 39 over the samples. It misses the residual at fs (1.667 C), the resolution at tt (0.538 C per count) and the resolution over the samples (0.518 to 0.606). Against the carried ring it meets the ratio, which the carried ring misses at sf, and it is nearer the residual and resolution limits, for about 26 uW more conversion power (F at the point, 121.0 against 95.1 uW). Its trim spread of 21.9 to 38.5 C reads against the carried ring's typical slope, which this point does not share. The second point (Lb 2 um), run the same way, gave the same picture: ratio 1.201 at sf and 1.246 to 1.287 over the samples, residual 1.725 C at fs and 0.56 to 0.97 C over the samples, resolution 0.549 at tt and 0.529 to 0.617 over the samples.

The sizing row stays open (``dawnring:study:sizing`` in ``signoff/pending``). Of the three attempts that the plan asks for at the rows out of reach, two are recorded: this run of the grid, and the mixed bias of the topology study (*Sensor ring: topology study*, Second attempt), which met a worst-corner residual of 0.62 C with a ratio of 1.176 at the five corners on schematics but left samples over 1.5 C. Its ring is not drawn. The third attempt had not been made then, and no point was drawn or signed off by that run. The sizing study of revision 3 (below) replaced this run; its chosen point is the design point now.

Sizing study of revision 3
~~~~~~~~~~~~~~~~~~~~~~~~~~

The study searches the grid of revision 3 in the estimated mode, once for each bias topology on an equal share of the budget, with the design target of the issue that asks for it: a residual of 1.2 C or less at every corner, a ratio of 1.20 or more and a resolution of 0.4 C per count or less at tt, and every other row with its guard band.

**Guard bands.** Each bias takes its guard bands from 100 mismatch samples at tt in the estimated mode at its own start point:

* The split bias at the design point. The samples were run with ``taskset -c 0-4 tclsh benches/estimated_samples.tcl build/est_samples_split --samples 100 -j 5 --point design/sensor.point`` at commit dc69be9, and they give the bands of ``design/sensor.point`` to every printed digit (commit 9db1115 had the same netlists).
* The mixed bias at the drawn five-stage mixed ring (``tests/cases/wiring_hold/mixed_s5.point``, Sensor ring: topology study, The drawn mixed ring). The samples were run with ``taskset -c 0,1,2 tclsh benches/estimated_samples.tcl build/est_samples_mixed --samples 100 -j 3 --point tests/cases/wiring_hold/mixed_s5.point`` at commit 767dec5.

``benches/guard.tcl --samples 100 --write runs/study/guards-BIAS.point FOLDER`` at commit f121eb2 wrote the two files:

.. list-table::
   :header-rows: 1

   * - Three sigmas of
     - Split (design point)
     - Mixed (mixed_s5)
   * - Ratio
     - 0.0426
     - 0.0287
   * - Residual
     - 1.839 C
     - 0.468 C
   * - Resolution at tt
     - 0.200 C per count
     - 0.038 C per count
   * - Least count step
     - 10.41 counts
     - 4.57 counts
   * - f(0 C)
     - 9.47 % (f_ff_max 1.358 GHz)
     - 11.4 % (f_ff_max 1.329 GHz)

So the guarded limits of the mixed bias are a ratio of 1.179 or more, a residual of 1.032 C or less and a resolution of 0.462 C per count or less. The split bias's guarded residual limit is below zero, so no split point can meet the guarded limits, and the split search is steered by the target alone. The mixed ring's residual sigma here (0.156 C) is near that of its 30 extracted samples (0.185 C).

**The runs.** The two searches run as two processes, each in a clone of commit ba0301e with its own ``build/``:

    bin/dawnring optimise --mode estimated --bias split --budget 400 --seed 1 \
        --target-ratio 1.2 --target-residual 1.2 --target-resolution 0.4 \
        --guards runs/study/guards-%s.point --out runs/study/sizing-split.csv -j 2 --corner-jobs 5

and the same with ``--bias mixed`` and ``runs/study/sizing-mixed.csv``. A search on one bias writes its record at the path that ``--out`` names, and the settings line of each record is the one that ``--bias both --budget 800 --out runs/study/sizing.csv`` gives that bias's search, so ``bin/dawnring optimise --bias both --budget 800 ... --out runs/study/sizing.csv --resume`` reads both records and carries both searches on. That was run once with ``--budget 26`` on copies of the first 13 rows of each record: it replayed both, simulated nothing, and printed each bias's best point and the choice between them. Both runs were started with ``--corner-jobs 2``, stopped after 8 and 6 evaluations, and carried on with ``--resume`` and ``--corner-jobs 5``, which the settings line does not hold, since at two corners a time most of the cores stood idle between a search's batches of one and two points. Together the two searches evaluated 2.4 points a minute on six cores (while a CI run held the other two) and about 3 on eight, 150 to 160 core-seconds a point against the 99 s of one evaluation at the carried point on a quiet core (Estimated mode). Each ngspice run shared its core with one or two others on average, and the grid's points differ from the carried ring.

**The whole budget.** Both runs were stopped after 268 split and 271 mixed evaluations, each on a whole row, and carried on in the same clones with ``--resume`` and the commands above until each had evaluated its 400 points. The records in ``runs/study/`` hold all 400 of each, and their first line is the command of the first start. 32 split and 38 mixed evaluations failed, every one at La 20 um, where ngspice found no operating point at ss ("timestep too small"). Those points are stored as failed with F = Inf, as the optimiser stores any failed run; the bench has no operating-point aid, and none was tried. ``tclsh benches/study_pick.tcl runs/study/sizing-split.csv runs/study/sizing-mixed.csv`` at commit b6e6359 reads both records back and prints:

* **No point meets the design target, and none meets the guarded limits.** The split bias's guarded residual limit is below zero, and no mixed point comes within its guarded residual of 1.032 C with the other rows met.
* **Each target row alone.** Of the points that ran, 55 split and 72 mixed points meet the ratio target, 19 and 11 the residual target, and 3 and 3 the resolution target. The six that reach 0.4 C per count at tt each leave a worst residual of 1.70 C or more, and the two of them nearest the residual limit (1.70 and 1.93 C, split rings at S 5 and fh 4) have ratios of 1.12 at sf. One point of each bias meets two targets, the ratio and the resolution, with worst residuals of 4.19 and 6.11 C.
* **Best point against the target.** The least penalised point of both searches is the split point S 7, fn 1, fp 1, Ln 0.4 um, Lp 0.15 um, fh 3, Lh 0.5 um, ff 5, Lf 0.5 um, La 10 um, Lb 2 um (F 392.8 uW with its penalty, 126.2 uW of conversion power). It meets the residual target (1.163 C at fs), but its ratio is 1.151 at sf (0.049 short of 1.20) and its resolution 0.490 C per count at tt (0.090 over 0.4). The best mixed point against the target is S 5, fn 1, fp 1, Ln 0.4 um, fh 3, Lh 0.35 um, ff 2, Lf 1.0 um, La 7 um, Lb 1.0 um, Lc 1.0 um, Ld 4 um (F 455.9 uW): ratio 1.103, residual 1.33 C, resolution 0.437 C per count.
* **The specification's limits without guard bands.** Two split points meet them in the estimated mode, both by small margins: S 5, fn 1, fp 2, Ln 0.75 um, fh 3, Lh 1.0 um, ff 5, Lf 0.5 um, La 10 um, Lb 2 um (112.4 uW; ratio 1.191, residual 1.496 C, 0.495 C per count) and the best point against the target above (126.2 uW; ratio 1.151, 0.490 C per count). No mixed point does. The five nearest points by F against these limits, those meeting them first, are the points that the study checks on the extracted ring (below).

**Edges of the grid and the widened run.** When the searches stood at about 320 evaluations each, the best point against the target of each bias sat at S 5, the grid's fewest stages, and the best split point also at fh 4, its most header fingers (and both at Lp 0.15 um, the kit's shortest length, which cannot be widened). The split search's best point moved to S 7 and fh 3 in its last 30 evaluations; the mixed one's stayed at S 5. So the grid was widened by S 3 and by fh 5 and 6 (``wide_split`` and ``wide_mixed``, Spaces above), which draw DRC- and LVS-clean at S 3 with fh 6 on both biases (``signoff run signoff/sensor.toml --only drc,lvs -D schematics=build/cells`` on clones of commit 7eabf59 holding such points, not committed). A run of its own searched it with 60 evaluations a bias: ``bin/dawnring optimise --mode estimated --space wide --bias split --budget 60 --seed 1 --target-ratio 1.2 --target-residual 1.2 --target-resolution 0.4 --guards runs/study/guards-%s.point --out runs/study/sizing-wide-split.csv -j 2 --corner-jobs 5`` at commit 41116ac, and the same with ``--bias mixed`` into ``runs/study/sizing-wide-mixed.csv``. Of its 120 points, 24 are at S 3 and 14 at fh 5 or 6. None meets the target, the guarded limits or the specification's limits without guard bands. Three of the three-stage rings reach the resolution target (0.20 to 0.29 C per count at tt) with worst residuals of 9 C or more, and the three best S 3 points of each bias by F lose the ratio: it is 1.04 to 1.10 at sf against the 1.15 limit, and their worst residual is 1.60 C or more. The best point against the target is that mixed S 3 ring (fn 4, Ln 0.4 um, fh 3, Lh 0.5 um, ff 8, Lf 1.0 um, La 10 um, Lb 2 um, Lc 2 um, Ld 7 um), at F 689.2 uW against 392.8 uW on the revision-3 grid. The estimated mode has not been held against extraction at S 3 or at fh 5 or 6, so these figures are the model's only. The widened run is a sixth of the main one, and it did not move the study's best point.

**The extracted check.** Where no point meets the guarded limits, the study checks on the extracted ring the five nearest points against the specification's limits, whose mismatch samples then stand in for the guard bands. Each was drawn in a clone of commit 90902a7 whose ``design/sensor.point`` held it (``make netlists build``) and run with ``signoff sim signoff/sensor.toml ring --samples 100``, which runs the ring bench on the RC-extracted cells at the five corners and at 100 mismatch samples at tt (seeds 1 to 100). Beside them is the drawn mixed ring of the topology study (Sensor ring: topology study, The drawn mixed ring), which lies on the grid and which neither search reached: scored by the study, in the estimated mode, it gives F 357.0 uW against the target, less than the best point of either search, and it meets the specification's limits without guard bands (``bin/dawnring evaluate POINT FOLDER --mode estimated --space full_mixed`` at commit 90902a7 on its point with the mixed guard file's bands, scored by ``evaluate::score``). Its figures come from the same command on commit 40f75b1 with its point in ``design/sensor.point`` (``runs/study/ring-mixed_s5-100.csv``).

.. list-table::
   :header-rows: 1

   * - Point (Lp 0.15 um; lengths in um)
     - Conversion power (uW)
     - Least ratio over the corners
     - Worst residual over the corners (C)
     - Resolution at tt (C per count)
     - Over the 100 samples: least ratio, worst residual (C), worst resolution
     - Every ring row met after extraction
   * - split: S 5, fn 1, fp 2, Ln 0.75, fh 3, Lh 1.0, ff 5, Lf 0.5, La 10, Lb 2
     - 112.4 / 112.2
     - 1.191 (sf) / 1.195 (sf)
     - 1.50 (fs) / 1.63 (fs)
     - 0.495 / 0.500
     - 1.233, 1.09, 0.549
     - no: residual at fs, resolution in 53 samples
   * - split: S 7, fn 1, fp 1, Ln 0.4, fh 3, Lh 0.5, ff 5, Lf 0.5, La 10, Lb 2
     - 126.2 / 127.4
     - 1.151 (sf) / 1.154 (sf)
     - 1.16 (fs) / 1.35 (fs)
     - 0.490 / 0.481
     - 1.188, 0.79, 0.535
     - no: resolution in 10 samples
   * - split: S 5, fn 1, fp 1, Ln 0.75, fh 3, Lh 1.0, ff 5, Lf 0.5, La 10, Lb 2
     - 119.8 / 121.2
     - 1.155 (sf) / 1.158 (sf)
     - 1.51 (fs) / 1.42 (fs)
     - 0.503 / 0.490
     - 1.194, 1.29, 0.541
     - no: resolution in 22 samples
   * - split: S 7, fn 1, fp 1, Ln 0.4, fh 3, Lh 0.5, ff 5, Lf 0.5, La 8, Lb 2
     - 138.4 / 139.8
     - 1.129 (sf) / 1.132 (sf)
     - 1.14 (fs) / 1.15 (sf)
     - 0.495 / 0.483
     - 1.157, 1.04, 0.578
     - no: ratio at sf, resolution in 20 samples
   * - split: S 5, fn 2, fp 1, Ln 0.5, fh 4, Lh 0.5, ff 5, Lf 1.0, La 10, Lb 1.5
     - 154.1 / 156.0
     - 1.137 (sf) / 1.139 (sf)
     - 1.28 (fs) / 1.26 (fs)
     - 0.455 / 0.444
     - 1.178, 0.95, 0.469
     - no: ratio at sf
   * - mixed (the drawn mixed ring): S 5, fn 1, fp 1, Ln 0.5, fh 3, Lh 0.5, ff 6, Lf 0.5, La 14, Lb 4, Lc 4, Ld 1
     - 111.5 / 112.5
     - 1.187 (sf) / 1.190 (sf)
     - 1.37 (fs) / 1.49 (fs)
     - 0.439 / 0.433
     - 1.210, 0.77, 0.481
     - yes

The first five rows are the nearest points in the order that ``benches/study_pick.tcl`` gives them, and the last is the drawn mixed ring. Each cell gives the estimated figure, then the extracted one, and the sample columns are the extracted ring's. The conversion power is F's: the ring bench's power at tt and 25 C plus the counter's 201.7 fJ a cycle at f(tt, 25 C).

Only the drawn mixed ring meets every ring row after extraction, at the corners and over the 100 samples. Between the estimated mode and the extraction the least ratio moved by 0.002 to 0.004 and the resolution at tt by 0.013 C per count at most at all six points, while the worst residual moved by -0.09 to +0.19 C. Two of the five split points meet every row at the five corners after extraction and miss only the resolution over the samples, in 10 and 22 of the 100: at tt they sit at 0.481 and 0.490 C per count, and their worst samples reach 0.535 and 0.541 C per count. That is what the guard band of the resolution stands for, and a point that meets the limit without it is left with no room for mismatch. The first point misses the residual at fs (1.63 C, which its corner run at commit ba0301e gave to every printed digit, ``runs/study/s5_fp2_la10-extracted.txt``) and the resolution in 53 samples, the fourth the ratio at sf (1.132) and the resolution in 20 samples, and the fifth the ratio at sf alone (1.139). The split points' residual over the samples stays under 1.3 C at all five, so here it is the resolution and not the residual that the samples break. ``bin/dawnring collect`` gathered each run's figures into ``runs/study/ring-nearest1.csv`` to ``ring-nearest5.csv``, in the order of the table, and ``runs/study/ring-mixed_s5-100.csv``. The first line of each names its clone's commit with uncommitted changes, which are the point in ``design/sensor.point`` and, in the five nearest points' clones, the schematics in ``cells/`` that ``make netlists`` wrote from it.

**The chosen point.** The mixed ring of the topology study is the only point of the check that meets every row after extraction at the five corners and over the 100 samples, so it is the chosen point, and ``design/sensor.point`` now holds it (commit 4e036fa): S 5, fn 1, fp 1, Ln 0.5 um, Lp 0.15 um, fh 3, Lh 0.5 um, ff 6, Lf 0.5 um, La 14 um, Lb 4 um, Lc 4 um and Ld 1 um on the mixed bias. Its guard bands and f_ff_max are those of its own 100 estimated samples (``runs/study/guards-mixed.point``), and its trim slope is the tt fit of its extracted ring, -0.4325 C per count. ``make optimise WRITE=--write`` did not write it: that command runs a search of its own and writes only a best point that is feasible under the guarded limits, and no point of the study is. Its values were put into ``design/sensor.point`` in that commit, and ``make netlists`` wrote the schematics in ``cells/`` again.

It does not win on power. Its conversion power by F's formula is 111.5 uW in the estimated mode and 112.5 uW after extraction (55.1 uW of ring power at tt and 25 C, and 201.7 fJ a cycle of counter at 284.7 MHz), against 99.7 uW of the carried split ring after extraction (``runs/ring-corners.csv``), since it runs 31 % faster at tt and 25 C. The sensor bench gives 106.5 uW at tt and 27 C against the carried ring's 99.9 uW (the signoff runs at commits 4e036fa and 40f75b1), 6 uW under F at this point. F adds the ring bench's power at 25 C to the counter's energy a cycle from ``benches/etail.sp`` at 200 MHz times f(25 C); the sensor bench measures the whole sensor's supply while the window is open. Where the 6 uW go was not looked into. It wins because the carried ring misses five rows after extraction (the ratio and residual at sf, the residual of one sample, and the resolution at tt and over the samples) and no point of the search that was checked meets them all.

Every row of the specification is met after extraction, at the corners in ``signoff run signoff/sensor.toml`` on a clone of commit 4e036fa, and over the samples there (30, seeds 1 to 30) and in ``signoff sim signoff/sensor.toml ring --samples 100`` on commit 40f75b1 with this point in ``design/sensor.point`` (``runs/study/ring-mixed_s5-100.csv``, collected by ``bin/dawnring collect``). The 30 samples of the signoff run are the first 30 of the 100, to every printed digit.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst over the five corners
     - Worst over 30 samples (signoff run)
     - Worst over 100 samples
     - Least margin
   * - count_falls
     - at least 1 count
     - 41 (ss)
     - 51 (sample 5)
     - 50 (sample 82)
     - 40 counts
   * - frequency_ratio
     - at least 1.15
     - 1.1905 (sf)
     - 1.2120 (sample 5)
     - 1.2097 (sample 37)
     - 0.0405
   * - fit_residual
     - at most 1.5 C
     - 1.4892 C (fs)
     - 0.7593 C (sample 5)
     - 0.7679 C (sample 82)
     - 0.011 C
   * - resolution
     - at most 0.5 C per count
     - 0.4329 (tt, its only corner)
     - 0.4673 (sample 5)
     - 0.4808 (sample 83)
     - 0.019 C per count
   * - count_fits
     - at most 6553 counts
     - 1415 (ff)
     - 
     - 
     - 5138 counts
   * - ring_edges_agree
     - at most 1 %
     - 0 %
     - 0 %
     - 0 %
     - 1 %
   * - power
     - at most 250 uW
     - 106.5 uW (tt, 27 C)
     - 
     - 
     - 143.5 uW
   * - area
     - at most 4000 um2
     - 2131.2 um2
     - 
     - 
     - 1868.8 um2
   * - edges_counted
     - within 1 count
     - +0.296 (sf, 0 C)
     - 
     - 
     - 0.704 counts
   * - edges_counted_fast
     - within 1 count
     - +0.288 (ff, 0 C)
     - 
     - 
     - 0.712 counts

The counter's rows (counter_fast, counter_hot, counter_slow and their loads, counter_settling at 9.48 ns against 11.8 ns) and the sensor's loads and hold states are met as before, since the counter and the register did not change. The stretch row trim_spread, the largest error over the 30 samples after a one-point trim at 25 C with the new slope, reads 4.50 C, from 0.18 to 4.50 C over the samples, in the signoff run of ``.ci/run`` at commit ba93783 (signoff's note for the row gives sample 1's 1.04 C first, then that range). The supply error is -6.0 C for 10 mV at tt. DRC, LVS and PEX pass on all 14 cells, and all five planted faults are caught for their stated reasons: starved_tspc by edges_counted_fast at ff and 0 C (-6.62 counts), open_feedback by LVS of the ring, cut_spacing by DRC of ring_nand, and gradient_sign and highest_point by the optimiser's proof test. The residual at fs is met by 0.011 C only, the thinnest margin of the design.

**starved_tspc at the chosen point.** It is caught at the chosen point in the signoff run above, so it was not set again. With its patch applied to a copy of commit 8c35eae (``make build netlists``), ``signoff sim signoff/sensor.toml sensor`` reads -6.62 counts at ff and 0 C (``--corner ff --at temp=0``) and +0.29 counts at tt and 27 C (``--corner tt --at temp=27``), so it misses edges where it must and counts within one count where it must not. In the sensor bench the mixed ring's window runs at 354.4 MHz at ff and 0 C (the signoff run above) against the folded carried ring's 263.6 MHz, and the fault loses more edges there (-6.62 against -5.72 counts).

**Crossings at the chosen point.** ``make crossings`` at commit 8c35eae (``runs/crossings.csv``) met every row at every crossing but one: at ss and 0 C the resolution is 0.592 C per count, over the 0.5 C per count that its row sets at tt, since the ring runs at 249 MHz there against 299 MHz at tt. It is listed under ``dawnring:crossings`` in ``signoff/pending``. At ff, 100 C and 1.71 V the residual is 0.51 C, where the carried ring left 1.57 C, and the sensor's power is at most 128.5 uW (ff, 100 C, 1.8 V). The first run of it on the mixed ring stopped at that crossing: the ring bench counted a try's rises at half the supply (0.855 V) and timed them at 0.9 V, so a rise cut off between the two at the end of a try sent it to time an edge that the try did not hold, and ngspice printed an error. The bench now counts at 0.9 V, which changes nothing at 1.8 V, and ring-bench-low-supply in ``tests/ring_bench.test`` runs it at 1.71 V on a stand-in whose third rise is cut off that way (it fails without the change).

**What stays open.** No point of the study meets the design target, and neither does the chosen ring after extraction: its least ratio is 1.190 (sf), its worst residual 1.489 C (fs) and its resolution 0.433 C per count at tt, against 1.20, 1.2 C and 0.4 C per count. The three attempts at the target are recorded in Sensor ring: topology study, The design target of the sizing study, and ``dawnring:study:sizing`` stays in ``signoff/pending`` with these figures. The chosen point was not found by the search: the estimated searches of 400 evaluations a bias did not reach it, and it was not written by ``--write``. A longer search, or a descent started from the chosen ring, has not been run, and neither have the samples of the check at the skewed corners.

Ring drain
----------

``benches/ring_drain.sp`` drops EN at eight phases of one ring period and measures the last ``ring_out`` edge after it, at 100 C. EN is first held high for 60 ns, so that the period can be timed between the fourth and fifth rises of a ring as slow as the split ring at ss, which runs at 147 MHz there after RC extraction. On the RC-extracted ring with its TSPC load the worst phase gives 3.20 ns at ss (period 6.80 ns) and 2.66 ns at tt (period 5.86 ns), from ``bin/dawnring drain --corner ss`` at commit d2a5350 and ``bin/dawnring drain --corner tt`` at commit 57087bd. This is the ring's share of the minimum LOAD gap. The plain ring of revision 1 drained in 1.69 ns at ss and 1.41 ns at tt after a capacitance-only extraction (commit 086d9e6). For both rings the drain is a little under half a period (0.43 of it for the plain ring, 0.47 for the split ring at ss).

The stopped ring holds ``ring_out`` low, so the last edge is a fall, while the counter's last carry starts at the rise before it. Adding the drain to the carry therefore overstates the gap by the width of the last high pulse of ``ring_out``.

First counter bit
-----------------

Bit 0 runs at the ring frequency, so it is a true single-phase-clock (TSPC) toggle stage of our own, ``tspc_toggle``, clocked by ``ring_out``. Stage 1 (xp1, xp2, xn1) is transparent while the clock is low and gives x = not qb. Stage 2 (xp3, xn2, xn3) precharges y high while the clock is low and evaluates y = not x when it rises. Stage 3 (xp4, xn4, xn5) drives qb = not y while the clock is high. With its input taken from qb, the stage toggles on every rising edge of ``ring_out``. The inverter xkn/xkp gives the output q (bit 0, to the register) and xon/xop gives qn, which rises when bit 0 falls and clocks bit 1.

The stopped ring holds ``ring_out`` low. With the clock low, stages 1 and 2 are static (x is driven by xp1/xp2 or xn1, and y by xp3), so qb is the only node that floats. A weak inverter (xfn/xfp, 0.42 um wide and 1.0 um long) feeds q back onto qb and holds it in both states. Without it a stored low on qb leaks up through xp4 and flips bit 0 within the 1 us gap at ff and 100 C (a throw-away schematic deck of the cell with xfn/xfp removed, not committed, read q = 0 after 1 us, where it had been 1.8 V). The clear is a PMOS (xpc) that pulls qb high, so q = 0, while CLR is high. CLR is only high while the ring is stopped, so it never fights stage 3, and it overcomes the weak keeper.

.. list-table::
   :header-rows: 1

   * - Ports
     - Function
   * - clk
     - ``ring_out``; bit 0 toggles on its rising edge
   * - clr
     - Clears bit 0 (q low) while high; low during the window
   * - q
     - Bit 0
   * - qn
     - Inverse of bit 0, clock of bit 1
   * - vdd, vss
     - 1.8 V supply

The sizes live in ``design/tspc.point`` (``tspc_wn`` 0.42 um and ``tspc_wp`` 0.84 um for the clocked stages, ``tspc_lk`` 1.0 um for the keeper, which the planted starved_tspc fault shortens, ``tspc_l3`` 0.15 um for xn4 and ``tspc_lp3`` 0.15 um for xp3, the precharge device). Every length is 0.15 um elsewhere. ``layout/tspc.tcl`` draws the cell from the same keys in one 5.0 um row of ten gate columns on the ring's row plan, 8.69 um wide (46.2 um2 by ``tspc_toggle.area_um2``), with 10.3 fF of wiring.

On its extracted netlist the cell toggled on all 30 of 30 clock edges at 1.5 GHz at ff and 0 C after a clear, with 180 ps from clock to q. It held q at 0.1 mV and at 1.800 V for 1 us with the clock low at ff and 100 C. These were throw-away decks on signoff's extraction of the cell, not committed. The committed check of both is the counter bench below. In another throw-away schematic deck, driven through two ring inverters, the same sizes toggled cleanly at 2.5 GHz at ff and 0 C, 1.7 times the 1.5 GHz ceiling, and failed at 3 GHz, where the driver itself may have been the limit.

Counter and register
--------------------

``counter`` holds ``tspc_toggle`` as bit 0, a kit ``sky130_fd_sc_hd__inv_2`` that turns CLR into the active-low reset, and ``ripple``, a row of 12 ``sky130_fd_sc_hd__dfrbp_1`` for bits 1 to 12. Each flip-flop has D tied to its own Q_N and is clocked by the Q_N of the bit below, so it toggles when that bit falls. ``hold_register`` is a row of 13 ``sky130_fd_sc_hd__dfxtp_1`` clocked together by LOAD. The kit cells are placed from $PDK_ROOT by ``layout/rows.tcl`` with a ``sky130_fd_sc_hd__tapvpwrvgnd_1`` between every two counter bits and every two register bits, and wired on li, metal1 and metal2. ``layout/tile.tcl`` places the TSPC 0.24 um low so that its vss rail lies on the row's, and joins its vdd rail to the row's with a metal1 riser in the 1.66 um gap that also keeps the two n-wells apart.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Bounding box (um2)
     - Wiring (fF)
   * - counter
     - about 145 by 5.1
     - 740.4
     - 230.7
   * - ripple
     - 133.3 by 3.2
     - 426.6
     - 216.9
   * - hold_register
     - 99.7 by 3.2
     - 319.2
     - 149.1

Bit 1 runs at half the ring frequency, 750 MHz at the 1.5 GHz ceiling, so its clock is high and low for 0.67 ns each. The kit's liberty asks for a CLK pulse of at least 0.17 ns high and 0.21 ns low at tt_025C_1v80 (0.08 and 0.10 ns at ff_n40C_1v95) for a 10 ps input slew, or about 0.29 and 0.33 ns at 100 ps by interpolation, so bit 1 has at least twice the pulse width it needs.

Counter bench
~~~~~~~~~~~~~

``benches/counter.sp`` runs the extracted ``counter`` and ``hold_register`` with ``ring_out`` driven by a source through two copies of the ring's output buffer (``ring_buffer``). The counter is preset with ``.ic`` on both latches of every bit, written by ``benches/counter_preset.tcl`` from the parameter ``preset``. Four clock edges follow at ``f_clk``, as the ring gives them before it stops with ``ring_out`` low. LOAD rises 12 ns after the last edge and again 1 us after it, and COUNT is read 1 ns after each LOAD. One pass starts at 4092, so the last edge carries through every bit into bit 12 (4095 to 4096) just before the first load and bit 0 is held low for 1 us. A second pass starts at 4093 and ends on 4097 with bit 0 held high. The bench prints each load's error (register count less preset less four), ``count_error`` (the larger in size, with its sign), ``loads_differ`` (passes whose two loads differ) and ``settle_ns`` (last clock edge to the full carry into bit 12).

Presets
^^^^^^^

Both benches run without ``uic``, so ngspice holds every net named by an ``.ic`` at its level while it solves the initial operating point. RC extraction splits a net into pieces joined by wire resistance (``xcounter.xbits_xbit1_a_1108_47__a_3546_47n1`` is one of the pieces of bit 1's slave node), and the pieces follow the named one through the wiring. ``benches/preset_post.tcl``, the post script of both benches, reads every initial solution in the run's log and fails the run when a piece sits more than a tenth of VDD from its net, when the log has no initial solution (a run with ``uic``, where the pieces would start at 0 V) or when ngspice warned of a preset net that the netlist lacks. It prints ``preset_nets``, ``preset_pieces`` and ``preset_offset_mv``, the largest distance of a piece from its net. On the RC-extracted counter at ff and 0 C it found 50 preset nets with 428 pieces, the farthest 134.1 mV from its net (``signoff run signoff/sensor.toml`` at commit 1b05bcd). That piece belongs to a master latch's inverted node, which the latch's open input gate pulls against the preset while the operating point is solved.

The kit's schematics spell the flip-flops' inner nets with a trailing # (``a_1108_47#``) and Magic's extraction drops it. ngspice stops with an ``.ic syntax error`` on a preset net that the netlist lacks when the level is an expression, and only warns when it is a plain number, so one deck cannot carry both spellings, and the ``.if`` of ngspice 45 breaks the kit's model parameters when a deck holds one. ``benches/counter_preset.tcl`` therefore writes the preset block into ``benches/counter.sp`` and ``benches/sensor.sp`` and writes ``benches/counter_kit.sp`` and ``benches/sensor_kit.sp``, the same decks spelled for the schematics, which signoff takes with ``-D presets=_kit`` (``[vars]`` of ``signoff/sensor.toml``). With the decks of commit d43fec3, ``signoff sim signoff/sensor.toml counter --corner ff --schematic --at f_clk=1.5e9 -D presets=_kit`` read every load exact at 0 and 100 C, and ``signoff sim signoff/sensor.toml sensor --corner tt --at temp=27 --schematic -D presets=_kit`` at commit 7164407 counted 7 edges at 361.6 MHz with a count error of +0.26, both loads of each pass agreeing and bit 0 held in both states. ngspice leaves nodes with # out of its initial solution, so on the schematics the post script checks only the two preset nets of our own TSPC. Schematic nets are never split.

``tests/preset_post.test`` runs stand-ins of a split net: both pieces reached, a piece held away by a stronger driver (fails), a net that the netlist lacks (ngspice stops, and with a plain-number level the post script fails), ``uic`` (fails), the # spelling on a kit-like cell and the plain spelling there (ngspice stops). Logs written by hand check a piece 0.179 V and 0.181 V from its net at 1.8 V, the worst of two pieces in both orders, a second solution, a top-level net whose pieces sit inside the instance it feeds, and a missing or garbled log. It also holds the four decks equal to what the generator writes.

Time step
^^^^^^^^^

Both benches tighten ngspice's truncation-error tolerance (``trtol``) from 7 to 1 and let the step grow to 10 ns, so that it is small through the edges and large through the idle 1 us gap. With the default tolerance the step limit decided the answer on the RC-extracted counter at ff and 0 C: the full carry read 6.86, 6.20 and 2.28 ns at limits of 0.2, 0.1 and 0.5 ns, and at 1 and 2 ns the 4093 pass lost 256 counts (those two runs without signoff's ``.spiceinit``). With ``trtol=1`` it read 5.8846 ns at both 0.1 and 2 ns with every load exact, and the run took 48 s of one core against 208 s. On the sensor at tt and 27 C the change moved the window's ring frequency from 192.27 to 193.23 MHz (the ring bench gives 194.7 MHz at 25 C), the power from 93.86 to 95.45 uW and the count error from +0.19 to +0.17, and the run took 112 s against 396 s. Gear integration at the default tolerance agreed with itself at 0.2 and 2 ns (5.41 ns) but not at 0.05 ns (5.98 ns), and read the window's ring at 201 to 206 MHz, so it was not taken. These were throw-away copies of the runs of ``signoff sim`` at commit 1c28e9f, with signoff's own ``.spiceinit`` unless stated, not committed.

The limit was 2 ns at first and was raised to 10 ns to make CI cheaper. The first window run was cut from 40 to 30 ns at the same time. On the extracted sensor at every corner at 0 and 100 C and at tt and 27 C, every window frequency, power, load and bit-0 state agreed to six digits between the two versions, and so did every count error but one: at tt and 0 C the cleared pass's error moved from +0.2749 to +0.2731, since the shorter first run times its period on other steps. The standby current moved by at most 0.02 %. The eleven runs took 3.96 minutes on four cores against 6.15 minutes on three (``signoff sim signoff/sensor.toml sensor`` on clones of commit a8c53b2 with and without the change). The counter bench's three runs gave the same figures to every printed digit, the full carry 5.8846 ns at ff and 0 C among them. At 10 ns the step jumped over the standby window of pass 2 (15 to 29 ns) with a single point inside it at ff and fs at 0 C, and the average failed there, so the deck puts breakpoints at the window's ends in pass 2 with a zero-volt source. With the patch of starved_tspc applied to a copy of the changed clone, the sensor reads -4.74 at ff and 0 C and +0.28 at tt and 27 C (``signoff sim signoff/sensor.toml sensor`` at each point), so the fault is still caught where it must be and counts within one count where it must not.

The project's own rows in ``signoff/sensor.toml`` hold ``count_error`` between -1 and 1 and ``loads_differ`` at 0 at ff and 0 C (1.5 GHz), at ff and 100 C (1.5 GHz, the leakiest hold) and at ss and 100 C (250 MHz, the slowest ring), and ``settle_ns`` at most 11.8 ns at ss and 100 C (the minimum gap less the register set-up, below). ``signoff run signoff/sensor.toml`` at commit 1b05bcd gave, on the cells extracted with resistance and capacitance:

.. list-table::
   :header-rows: 1

   * - Corner and temperature
     - Clock
     - Load errors (4092 short, long, 4093 short, long)
     - Full carry settles in
   * - ff, 0 C
     - 1.5 GHz
     - 0, 0, 0, 0
     - 5.88 ns
   * - ff, 100 C
     - 1.5 GHz
     - 0, 0, 0, 0
     - 5.84 ns
   * - ss, 100 C
     - 250 MHz
     - 0, 0, 0, 0
     - 9.48 ns

Every preset piece started within 134.1 mV of its net (``preset_offset_mv``, 428 pieces). On the capacitance-only extraction, the run at a3969b0 gave 5.64, 5.62 and 9.78 ns.

Until the split ring the two drivers were copies of ``ring_inv_f1``, the plain ring inverter, and the run at 14322d3 gave 5.63, 5.60 and 9.75 ns with every load exact. A first version loaded 6 ns after the last edge, from a schematic run that settled in 4.2 ns at ss and 100 C. Run on the extracted cells with ``signoff sim signoff/sensor.toml counter --corner ss`` before it was committed, the full carry took 9.6 ns there, and the load at 6 ns read 3968 for 4096 (bits 7 to 12 not yet moved) in the first pass and 1 for 4097 in the second. This is case 1 of the second review.

The minimum gap is the ring's drain, the full carry through all 13 bits and the register's set-up, all at ss and 100 C. On the RC netlists the full carry takes 10.41 ns there, with every load exact (``signoff sim signoff/sensor.toml counter --corner ss --at temp=100 --at f_clk=2.5e8`` at commit 1c28e9f). A throw-away copy of the same deck that stopped at 30 ns (not committed) read 10.49 ns, so the simulator's time step alone moves the figure by about 0.1 ns. With the time step that the benches take now (Time step, above), the same carry reads 9.48 ns (signoff run at commit 1b05bcd). The gap keeps the larger figure.

``benches/setup.sp`` measures the set-up on bit 12 of the extracted ``hold_register``, the bit that the full carry reaches last. A first LOAD stores the old level, D moves to the new level, and LOAD rises again. The lead of D over LOAD is taken between their mid-supply crossings, and an edge counts as captured when ``count12`` holds the new level 1 ns after LOAD, when the counter and sensor benches read the register. D moves on a 250 ps ramp, since the counter's bits took about 150 ps from 20 to 80 % at ss and 100 C in the same throw-away deck. A bisection to 5 ps between a lag of 0.5 ns and a lead of 2 ns finds the least lead that is captured for a rising and for a falling D, and ``setup_ns`` is the larger. When either end of the bracket is not taken as expected the deck prints no figures, so the run fails. ``tests/setup_bench.test`` checks it on stand-in registers of known set-up in ``tests/cases/``.

.. list-table::
   :header-rows: 1

   * - Source
     - Rising D (ns)
     - Falling D (ns)
   * - ``signoff sim signoff/sensor.toml setup --corner ss --at temp=100`` at commit d2a5350, 250 ps ramp
     - 0.115
     - 0.184
   * - The same deck with a 40 ps ramp, run before it was committed
     - 0.071
     - 0.130
   * - Liberty of ``sky130_fd_sc_hd__dfxtp_1`` at ss_100C_1v60, 24 ps on CLK and 150 ps on D
     - 0.157
     - 0.315

The liberty's figures are interpolated linearly in its table (``setup_rising`` of pin D), whose slews are taken from 20 to 80 %. They lie above ours because that corner runs at 1.6 V against our 1.8 V, and because the liberty takes the set-up as the lead at which clock to Q grows by 10 %. A run of the set-up bench takes about 4 minutes of one core, so it has no row and does not run in CI. The counter bench's loads at the minimum gap already check carry and set-up together.

We add a margin of 1 ns for mismatch, for the sensor's longer wires from counter to register and for the time step, and round up to a whole nanosecond. After the last clock edge this gives 10.41 + 0.18 + 1 = 11.59 ns, so the counter bench still loads 12 ns after its last edge, and ``counter_settling`` holds the carry to 11.8 ns, the gap less the set-up rounded up to 0.2 ns. Counted from EN falling the drain of 3.20 ns (Ring drain) is added, 3.20 + 10.41 + 0.18 + 1 = 14.79 ns, so the sensor bench loads 15 ns after EN falls. With the liberty's 0.32 ns in place of our set-up both gaps would round to the same figures. The datasheet will state a minimum gap of 15 ns from EN falling to LOAD rising and a maximum of 1 us.

Counter energy
~~~~~~~~~~~~~~

``benches/etail.sp`` runs the extracted ``counter`` (the TSPC bit 0, the clear inverter and the ripple) and ``hold_register`` on one measured supply, with CLR low after a short clear and LOAD held low. Their clock is a 200 MHz source shaped by two copies of ``ring_buffer`` on a supply that is not counted, as in the counter bench. The ring bench already counts the ring's own buffer driving the TSPC's clock, so that drive stays off the measured supply here (the deck prints it as ``driver_fj``, 35.0 fJ). The deck integrates the measured supply's charge over 128 ring cycles after 9 and prints ``etail_fj``, the energy per ring cycle. Over 128 counts bits 0 to 6 make whole cycles and bit 7 toggles once, and the bits above it are left out, about 2^-8 of the energy. The stretch row ``counter_energy`` runs the deck at tt.

The rate is near f(25 C) of the split ring at tt, 194.7 MHz after RC extraction. The energy per cycle hardly depends on it, as the table shows for 400 MHz. A first version of the deck kept the earlier 512 cycles, and on the RC netlists it did not finish within signoff's 30 minutes. The 128 cycles take about 7 minutes of one core at time steps of at most 50 ps. A throw-away copy of the deck with steps of at most 20 ps (at commit 5109a65, not committed) read 199.36 fJ, 1.1 % lower, in 13 minutes.

.. list-table::
   :header-rows: 1

   * - Bench and view
     - E_tail (fJ per ring cycle)
     - Run
   * - Bits 1 to 12 and the register with bit 0 stood in for, kit schematic cells, 400 MHz
     - 69.1
     - ``signoff sim signoff/sensor.toml etail --corner tt --schematic`` at commit 14322d3
   * - The same on the extracted ripple and hold_register (capacitance only)
     - 139.4
     - Stretch row ``counter_energy`` of ``signoff run signoff/sensor.toml`` at commit 14322d3 (139.7 at a3969b0, with bit 0 through two copies of ``ring_buffer``)
   * - Whole counter and register, RC-extracted, 200 MHz
     - 201.65
     - ``signoff sim signoff/sensor.toml etail --corner tt`` at commit 5109a65
   * - The same at 400 MHz
     - 201.18
     - ``signoff sim signoff/sensor.toml etail --corner tt --at f_ring=400e6`` at commit 77f9884

The optimiser uses 201.7 fJ. Of this, the TSPC takes about 62 fJ, almost a third, because every one of its nodes switches at the ring rate or half of it, while bit k of the ripple toggles once in 2^k cycles.

We checked the TSPC's share twice in throw-away decks (not committed) on signoff's RC netlists of the cells at commit 1c28e9f, whose layout 5109a65 keeps, with the bench's window at 200 MHz. With bit 0 stood in for as before, ripple and register take 139.6 fJ, so the TSPC adds 62.1 fJ. With the TSPC as its own cell on a supply of its own, clocking the ripple and driving the register, it takes 62.1 fJ, and ripple and register 137.4 fJ. Their sum is 2.2 fJ under the bench's figure, which holds the counter cell's wiring and clear inverter as well.

By hand, the TSPC's switching nodes and the two inputs that it drives hold 32.7 fF in the extracted counter and register. Each node counts its wiring, its gate area at 8.3 fF/um2 with the kit's overlap capacitance, and its junctions at the kit's zero-bias values derated to about 0.75 for a 1.8 V swing. Every one of these nodes rises once in two ring cycles, so the TSPC takes 0.5 x 32.7 fF x (1.8 V)^2 = 53.0 fJ a ring cycle, 15 % under the simulated 62.1 fJ. A count of capacitance leaves out the current through the clocked stages while they switch and the keeper's fight when qb flips.

.. list-table::
   :header-rows: 1

   * - Node
     - Holds
     - Capacitance (fF)
   * - x
     - Stage 1 output, gate of xn2
     - 2.20
   * - y
     - Stage 2 output, gates of xp4 and xn5
     - 3.42
   * - qb
     - Stage 3 output, keeper and clear drains, gates of the q inverter and stage 1
     - 8.35
   * - q (bit 0)
     - Gates of the keeper (1.0 um long) and of the qn inverter
     - 11.23
   * - D0 of the register
     - Input of the first ``dfxtp_1``
     - 2.00
   * - qn (clock of bit 1)
     - Input of bit 1's ``dfrbp_1``
     - 3.93
   * - s1, s2, s3
     - Nodes inside the stacks
     - 1.59
   * - Sum
     -
     - 32.72

For bits 1 to 12 and the register alone, the kit's schematic netlists of the flip-flops carry no source and drain areas, and the extraction adds those junctions and 366 fF of wiring, so the extracted figure was about twice the schematic one. A count from the kit's liberty (tt_025C_1v80) of two clock transitions, one bit toggle and two register D transitions per ring cycle gives about 56 fJ, within 25 % of the schematic run. The rest is the register's master latches, which follow their bits while LOAD is low and which the liberty's D-pin energy does not hold. An earlier version of the deck that placed the kit flip-flops directly and ran 2048 cycles gave 69.7 fJ at 400 MHz and 69.9 fJ at 800 MHz on schematics, with 1.7 nW of leakage.

Whole sensor
------------

**Supply.** The rows of the specification are met at a supply of 1.8 V, the supply of every corner in its limits, and some of them fail at 1.8 V plus or minus 5 %. On the RC-extracted ring with its extracted TSPC load, at 0, 25, 50, 75 and 100 C, the count still falls with temperature at every corner at 1.71 V and at 1.89 V. But at 1.71 V the residual fails its 1.5 C limit at ss (1.74 C) and sf (1.93 C), the ratio fails 1.15 at sf (1.139) and the resolution fails 0.5 C per count at tt (0.602), and at 1.89 V the residual fails at ff (1.77 C) and fs (2.23 C) (``signoff sim signoff/sensor.toml ring --corner CORNER --at vdd=1.71,1.89 --samples 0`` at each corner at commit ba93783, gathered with ``bin/dawnring collect`` into ``runs/supply.csv``). A reading moves by about 6 C for 10 mV of supply (the stretch row supply_error: -6.0 C at tt, -4.8 to -7.7 C over the five corners, in the signoff run of ``.ci/run`` at commit ba93783). So the sensor needs a regulated supply, and its calibration must be made at the supply that it runs from, the slope as well as the offset: with the slope of 1.8 V, a one-point trim at 25 C and 1.71 V still leaves 19.6 C at tt (``runs/supply.csv``). The sensor bench's rows have been run away from 1.8 V only at ff, 100 C and 1.71 V (Crossings).

``sensor`` is tiled by ``tile::sensor`` from the folded ring, the counter and the register. The ring is turned left to right, with the n-well over the gap that Tiling gives, and its lower row abuts the TSPC on the ring's row plan, so that their rails and taps merge. Both sit 0.24 um low so that every vss rail lies at -0.24 to 0.24 um. The register is turned upside down over the ripple row and shares its vdd rail, so the two kit rows have one n-well.

The sketch gives each instance's bounding box in ``build/gds/sensor.gds`` as ``make build`` draws it at commit ba93783, read with KLayout. It is not to scale, and boxes that abut overlap by 0.36 um. ``inv`` is the kit inverter that makes the active-low clear, x 75.09 to 76.85.

::

    y 9.885 +--------------------------------+--------------------+
            | ring, upper row, turned        | stage 3, stage 4,  |
            | over: empty over the bias      | buffer             |
            | cell but for its buses,        | x 49.41 to 65.11   |
            | which drop to the bias         |                    |
            | cell's near end                |                    |
    y 5.68  |                                |                    |                 +----------------------------------+
            |                                |                    |                 | hold_register,                   |
    y 4.8   +----------------------------+---+--------------------+--------+        | turned upside down,              |
            | ring, lower row:           | stage 2,               | TSPC   |        | x 91.65 to 191.39                |
    y 2.72  | bias cell                  | stage 1, NAND          | x      +---+----+----------------------------------+-----------+
            | x -0.18 to 45.78           | x 45.42 to 63.03       | 64.75  |inv| ripple row, bits 1 to 12,                         |
            |                            |                        | to     |   | x 76.47 to 209.79                                 |
    y-0.265 +----------------------------+------------------------+-73.80--+---+---------------------------------------------------+
            x -0.18                                         x 65.11                                                         x 209.79

The ring's lower row and the TSPC lie at y -0.24 to 4.84 and its upper row at 4.78 to 9.86. The ripple row lies at y -0.24 to 2.96 and the register at 2.48 to 5.68, so that the two share the vdd rail at 2.48 to 2.96 (its middle, y 2.72, in the sketch). The p+ implant (psdm) reaches 0.025 um past the outer vss rails, to y -0.265 and 9.885.

``ring_out`` runs down the gap to the TSPC's clock (Tiling). The counter bits q0 to q12 reach the register's D inputs on metal3, over the metal2 tracks of clr_n and LOAD, on five levels chosen so that no two verticals cross. The ports EN, CLR, LOAD, COUNT[0] to COUNT[12], VDD and VSS are labelled on metal in the top cell, and so are ``ring_out`` and q0 to q12 for probing after extraction. The bounding box, the sketch's outline, is 209.97 by 10.15 um and 2131.2 um2 by signoff's figure ``sensor.area_um2``, against the 4000 um2 of the row ``area``, with 477.7 fF of wiring by signoff's ``sensor.wiring_fF`` (signoff run of ``.ci/run`` at commit ba93783). Since commit 1c28e9f the sensor, counter, ripple and register are extracted with resistance as well as capacitance, as the ring was.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - EN
     - input
     - The ring runs while EN is high
   * - CLR
     - input
     - Clears the counter while high; low during the window
   * - LOAD
     - input
     - Rising edge copies the counter into the register
   * - COUNT[0] to COUNT[12]
     - output
     - Register contents
   * - VDD, VSS
     - supply
     - 1.8 V, regulated: the rows hold at 1.8 V only (the Supply paragraph above)

Sensor bench
~~~~~~~~~~~~

``benches/sensor.sp`` runs the extracted sensor. A first run opens a 20 ns window and counts the rising edges n of ``ring_out``, as the counter counts them. Pass 1 presets 4096 - n with ``.ic`` on the counter's latches, so that the last counted edge makes the full carry through every bit, opens a window that closes a quarter period after the nth rise, and loads 15 ns (the minimum gap, Counter bench) and 1 us after EN falls, with bit 0 held low. Pass 2 presets every bit high, clears, measures the standby current with EN low, then counts from zero a window made one period longer when n is even, so that bit 0 is held high, and loads at the same two gaps. The ring's frequency is measured on ``ring_out`` in pass 1's window. The window used to end where the first run's did, 20 ns after EN rose, and when an edge was in flight there the two runs could disagree: after the change of time step, fs at 100 C counted 4 edges in the first run and 3 in pass 1, so the measure of the fourth rise failed and the run gave no figures (signoff run at commit a0e5ada). A quarter period after the nth rise the NAND has not yet fallen for the next one, which EN low then blocks, and the passes count exactly n. Each load's error is the register count less the preset, less that frequency times the window, and ``count_error`` is the larger in size, with its sign. ``power_uw`` is the average supply power while the window is open. The project's rows ``sensor_loads`` (each pass's two loads agree, at 0 and 100 C) and ``sensor_hold_states`` (bit 0 held in both states at 100 C) share the runs of ``edges_counted``.

On the RC netlists at ss and 100 C each pass's two loads agreed at the 15 ns gap, with a count error of +0.07 and bit 0 held in both states (``signoff sim signoff/sensor.toml sensor --corner ss --at temp=100`` at commit 57087bd, 5.5 minutes of one core). In that run the last counted rise of ``ring_out`` came 3.07 ns before EN fell, so the load followed it by 18.1 ns against a full carry of 10.41 ns. With the window that now closes a quarter period after the last counted rise, that rise comes 1.7 ns before EN falls at ss and 100 C, and the load follows it by 16.7 ns. The bench thus does not drop EN at the worst phase of the drain, and the sum of the drain, the carry and the set-up (Counter bench) is what covers that phase.

The ring's start-up keeps the count error off 0 (+0.26 to +0.34 of a count in the run below), since the window opens some way ahead of the first rising edge.

``signoff run signoff/sensor.toml`` at commit 1b05bcd gave, on the sensor extracted with resistance and capacitance (every load of both passes agreed, bit 0 was held in both states at every corner, and every one of the 430 preset pieces started within 133.3 mV of its net):

.. list-table::
   :header-rows: 1

   * - Corner and temperature
     - Edges in 20 ns
     - Ring (MHz)
     - count_error
     - Power (uW)
     - Standby (uA)
   * - ff, 0 C
     - 5
     - 235.4
     - +0.28
     - 118.6
     - 12.5
   * - ff, 100 C
     - 4
     - 193.2
     - +0.29
     - 110.9
     - 11.7
   * - fs, 0 C
     - 4
     - 199.3
     - +0.29
     - 94.9
     - 11.8
   * - fs, 100 C
     - 4
     - 160.4
     - +0.34
     - 87.5
     - 10.9
   * - sf, 0 C
     - 4
     - 197.6
     - +0.26
     - 90.4
     - 10.4
   * - sf, 100 C
     - 4
     - 175.0
     - +0.26
     - 89.7
     - 9.8
   * - ss, 0 C
     - 4
     - 170.8
     - +0.28
     - 78.5
     - 9.9
   * - ss, 100 C
     - 3
     - 146.1
     - +0.28
     - 76.9
     - 9.2
   * - tt, 0 C
     - 4
     - 202.2
     - +0.27
     - 93.9
     - 11.2
   * - tt, 100 C
     - 4
     - 169.9
     - +0.28
     - 89.3
     - 10.3
   * - tt, 27 C
     - 4
     - 193.2
     - +0.27
     - 92.2
     - 10.8

The rows ``edges_counted``, ``edges_counted_fast``, ``power`` (92.2 uW at tt and 27 C, against 250), ``area`` and the project's ``sensor_loads`` and ``sensor_hold_states`` are met at every corner. The split ring runs at 146 to 235 MHz in the sensor, so a 20 ns window holds 3 to 5 edges. Standby is a stretch row without a limit. It is the bias current of the split ring, 9.2 to 12.5 uA, since the bias is not gated by EN, where the plain ring drew only leakage (1.5 to 244 nA in the run at 14322d3). On the capacitance-only sensor the run at a3969b0 gave count errors of -0.14 to +0.68, 101.5 uW at tt and 27 C, and the same standby.

Power against the optimiser's estimate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the plain ring of revision 1 the optimiser's F, in its extracted mode, was the ring's 135.4 uW at 25 C plus 139.4 fJ x 341.0 MHz = 47.5 uW, so 182.9 uW, and the sensor bench gave 186.4 uW at tt and 27 C, 1.9 % more (signoff run at 14322d3).

At the split ring on the RC netlists, F is the ring bench's 55.81 uW at 25 C plus 201.65 fJ x 194.73 MHz = 39.27 uW, so 95.08 uW (``bin/dawnring ring --corner tt`` at commit 1c28e9f and the Counter energy run at 5109a65). The sensor bench gives ``power_uw`` = 93.86 uW at tt and 27 C (``signoff sim signoff/sensor.toml sensor --corner tt --at temp=27`` at commit 1c28e9f), 1.22 uW or 1.3 % under F. Both hold the always-on bias, 10.8 uA in the same sensor run. The close agreement is partly chance. Running steadily, the sensor draws 4.0 % more than F because of its top-level wiring, and the bench's 20 ns window reads about as much under the steady state because it holds the ring's start-up.

We measured the steps between the two in throw-away decks (not committed) on the same RC netlists, signoff's extraction of the cells at commit 1c28e9f, with time steps of at most 0.05 ns. Each row changes one thing from the row above.

.. list-table::
   :header-rows: 1

   * - Case
     - Power (uW)
     - Change (uW)
     - What changes
   * - F
     - 95.08
     -
     -
   * - Ring, counter and register as separate cells, ``ring_out`` joined directly, 25 C, 64 ring periods from the 6th rising edge
     - 94.52
     - -0.56
     - The ring takes 55.82 uW at 194.52 MHz, against 55.81 uW at 194.73 MHz in its bench. The counter and register take 198.95 fJ a cycle on the ring's own edges, against 201.65 fJ on the bench's shaped source, most of which is the bench's coarser time step (199.36 fJ at 20 ps, see Counter energy).
   * - The same at 27 C
     - 94.39
     - -0.13
     - Temperature
   * - Whole sensor, EN held high, the same periods at 27 C
     - 98.86
     - +4.46
     - The sensor's top-level wiring. ``ring_out`` carries 4.68 fF more than in the ring and counter cells, and q0 to q12 carry 0.7 to 4.1 fF more for their metal3 routes to the register. At 193.5 MHz, C x VDD^2 x f for ``ring_out`` and half of that, divided by 2^k, for bit k give 2.93 + 1.75 = 4.7 uW by hand.
   * - The sensor bench's window, 2.025 to 22.025 ns with EN falling at 22 ns
     - 94.74
     - -4.11
     - Start-up. The first rising edge of ``ring_out`` comes 2.44 ns after EN rises, while the bias already draws. Stopping the ring at 22 ns adds 0.03 uW.
   * - The sensor bench as it runs, with time steps of at most 0.2 ns
     - 93.86
     - -0.88
     - Time step

The sensor bench's time step also moves its ring. With steps of at most 0.2 ns the sensor's ring ran at 192.30 MHz in these decks at 25, 27 and 31 C alike, 5.200 ns or 26 steps a period, so the ring locks to the step. With steps of at most 0.05 ns it runs at 194.14 MHz at 25 C and 193.51 MHz at 27 C, and 0.025 ns moves the frequency by a further 0.1 %. The bench's ``f_window_mhz`` of 192.27 MHz at tt and 27 C was therefore about 0.6 % low, and its ``power_uw`` 0.9 uW low. The sensor bench now takes its step from the truncation error (Counter bench, Time step) and closes its window a quarter period after the last counted rise. In ``signoff run signoff/sensor.toml`` at commit 1b05bcd it reads 193.23 MHz and 92.23 uW at tt and 27 C, 2.85 uW or 3.0 % under F. Its window is now 19.3 ns (EN rises at 2.0 ns and falls at 21.3 ns, a quarter period after the fourth rise at 20.0 ns), so the start-up is a larger share of it. That part of the change was not measured step by step.

Planted faults
--------------

Each planted fault is a patch in ``tests/faults/`` that signoff applies to a copy of the project, with a ``[[fault]]`` entry in ``signoff/sensor.toml``. All five are caught in ``signoff run signoff/sensor.toml`` at commit ce8b18b on the folded ring. There starved_tspc's copy reads -5.72 at ff and 0 C and +0.27 at tt and 27 C (``signoff sim signoff/sensor.toml sensor`` on a copy of the fold's drawing with the patch applied, at each point), so the folded ring's faster clock, 263.6 against 236.2 MHz at ff and 0 C, leaves the fault caught where it must be and counting within one count where it must not. Before the fold it was caught in the signoff run at commit 1b05bcd with a count error of -2.73 at ff and 0 C. Its figures below were taken before the benches' change of time step and window (Counter bench, Time step), and a copy of commit d6e9bcb (the same benches and cells) with the patch applied reads -2.73 at ff and 0 C and +0.26 at tt and 27 C in ``signoff sim signoff/sensor.toml sensor``.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch changes
     - Caught by
   * - open_feedback
     - The folded ring's feedback riser on metal2 is left out, so the NAND's input a is open
     - lvs of ``ring``
   * - cut_spacing
     - A metal spacing in ``ring_nand`` below the rule
     - drc of ``ring_nand``
   * - gradient_sign
     - The optimiser moves along the sign of the paired difference
     - ``make test-optimiser`` (optimise-proof-function)
   * - highest_point
     - The optimiser returns the highest point of its table
     - ``make test-optimiser`` (optimise-proof-function)
   * - starved_tspc
     - ``tspc_lk`` 0.3 um in ``design/tspc.point``, so the keeper on the TSPC's qb node is short and strong in the schematic and the layout alike
     - ``spec:edges_counted_fast``

starved_tspc shortens the keeper on the TSPC's qb node (xfn and xfp) from 1.0 to 0.3 um, so that its NMOS xfn is nearly as strong as stage 3's pull-up xp4. Bit 0 still rises on every edge, since xn4 and xn5 take qb low against the keeper's PMOS xfp within 0.5 ns. It is the fall of bit 0 that fails. When bit 0 is high and the clock rises, y discharges and xp4 pulls qb up against xfn, whose gate q is still high. At ff and 0 C qb stops at 0.6 to 0.7 V, under the switching point of the inverter that drives q, and stays there while the clock is high. When the clock falls, y is precharged, xp4 turns off and the keeper takes qb back to 0, so bit 0 stays high, the edge is lost and bit 1 misses its clock. The balance is close enough that the same kind of edge sometimes gets through late (0.5 to 1.9 ns after the clock). Each pass lost two of its five window edges, so the count is 1.67 below f x window. At tt and 27 C qb is at 0.78 V about 0.5 ns after the edge and keeps rising, and q is down within 1.2 ns. These waveforms come from throw-away copies of the two signoff runs' decks with ``wrdata`` of the TSPC's nodes, which gave the same figures and were not committed.

.. list-table::
   :header-rows: 1

   * - Setting
     - Corner
     - Ring (MHz)
     - Edges in 20 ns
     - Carry pass error
     - Cleared pass error
   * - No fault, commit 1c28e9f
     - ff, 0 C
     - 233.4
     - 5
     - +0.33
     - +0.33
   * - No fault, commit 1c28e9f
     - tt, 27 C
     - 192.3
     - 4
     - +0.15
     - +0.19
   * - ``tspc_lk`` 0.3 um, commit d21916c with the patch
     - ff, 0 C
     - 233.5
     - 5
     - -1.67
     - -1.67
   * - ``tspc_lk`` 0.3 um, commit d21916c with the patch
     - tt, 27 C
     - 192.3
     - 4
     - +0.15
     - +0.12
   * - ``tspc_lp3`` 5.75 um, commit 3c81249 with its patch (plain ring, capacitance-only extraction)
     - ff, 0 C
     - 399.5
     - 8
     - +3.01
     - +5.01

Each row is one run of ``signoff sim signoff/sensor.toml sensor --corner ff --at temp=0`` (or ``--corner tt --at temp=27``) at the commit named, where a patch is named with it applied by ``git apply`` and the project rebuilt with ``make build netlists``, as the fault's build does. The two loads of each pass agreed in every run. With the fault the rows ``edges_counted`` and ``edges_counted_fast`` are missed at ff and 0 C (-1.67) and met at tt and 27 C.

The same patched copy at the other points, from ``signoff sim signoff/sensor.toml sensor --corner ss,fs,sf --at temp=0,100``, ``--corner tt --at temp=0,100`` and ``--corner ff --at temp=100`` at d21916c, gave these count errors. A 1 in parentheses is ``bit0_states`` where both passes left bit 0 in the same state, which the row ``sensor_hold_states`` does not allow at 100 C.

.. list-table::
   :header-rows: 1

   * - Corner
     - 0 C
     - 100 C
   * - ff
     - -1.67
     - +0.19
   * - fs
     - -0.00
     - -0.17
   * - sf
     - -3.94 (1)
     - +0.66
   * - ss
     - -3.24 (1)
     - +0.07
   * - tt
     - -4.00 (1)
     - +0.63 (1)

The fault loses edges at 0 C at every corner but fs, and at 100 C it counts within one everywhere. Which points lose edges depends on where qb stalls against the inverter's switching point, and both move with the corner and the temperature. We have not looked into it further.

The setting sits in a narrow window. We swept it on throw-away copies of commit 1c28e9f with one key changed and the sensor bench shortened (the long load 30 ns after EN falls instead of 1 us, each pass 90 ns), which without the fault gives +0.33 at ff and 0 C like the full bench. Each figure is the ``count_error`` of ``signoff sim signoff/sensor.toml sensor --corner ff --at temp=0`` or ``--corner tt --at temp=27`` on such a copy.

.. list-table::
   :header-rows: 1

   * - Change
     - ff, 0 C
     - tt, 27 C
   * - ``tspc_lk`` 0.2 or 0.25 um
     - -4.67
     - -3.81
   * - ``tspc_lk`` 0.27 um
     - -4.67
     - +0.19
   * - ``tspc_lk`` 0.28 um
     - -4.67
     - +0.15
   * - ``tspc_lk`` 0.29 um
     - -3.67
     - +0.15
   * - ``tspc_lk`` 0.3 um
     - -1.67
     - +0.15
   * - ``tspc_lk`` 0.32 um
     - +0.33
     - +0.19
   * - ``tspc_lk`` 0.35 um
     - +0.34
     - -2.81
   * - ``tspc_lk`` 0.4, 0.55 or 0.7 um
     - +0.33
     - +0.19
   * - ``tspc_lp3`` 5.75 um
     - +0.32
     - +0.18
   * - ``tspc_lp3`` 8 um
     - +2.34
     - +1.13
   * - ``tspc_lp3`` 12 um
     - +4.35
     - +5.17
   * - ``tspc_lp3`` 20 um
     - +5.32
     - +4.12
   * - ``tspc_l3`` 2 or 4 um
     - +0.32 and +0.36
     - +0.19

At 0.29 um and below the clear of bit 0 fails as well at ff and 0 C, since the clear device xpc fights xfn just as xp4 does, and bit 0 reads high through the whole cleared pass. Of the lengths tried, 0.3 um is the longest that misses edges there and the only one of those that still clears bit 0. It misses the row by only 0.67 of a count. At 0.35 um tt and 27 C lost edges while ff and 0 C counted, so near the balance the result does not follow the length in order, and a change to the TSPC, its load or the clock's edges can move it. A longer xp3 only adds counts, at both corners, and a longer xn4 changes nothing up to 4 um, so neither can be the fault at this ring.

The first setting lengthened stage 2's precharge device xp3 from 0.15 to 5.75 um. It was chosen at the plain ring (commit 3c81249, capacitance-only extraction), and it counted too high rather than missing edges. We ran it again (last row of the first table, on a git worktree of 3c81249 with its patch) and followed the TSPC's nodes edge by edge in a throw-away copy of that run's deck with ``wrdata``, which gave the same figures and was not committed. xp3's long gate couples the clock onto y. The clock's rising edges lifted y above the supply, to 2.3 to 2.7 V, and its falling edges dragged y down again, by 0.6 to 1.2 V even where bit 0 was low and y had no path to ground. The long xp3 was too weak to pull y back quickly. Where bit 0 was high, y fell to 0.41 V or below as the clock fell, and x, rising as stage 1 opened while the clock was still above the NMOS threshold, added to it through xn2 and xn3. xp4, whose gate is y and which has no clock device in series, then pulled qb high against the keeper while the clock was low. Bit 0 fell with no rising edge, qn rose and clocked bit 1, and the next rising edge set bit 0 again, so each such falling edge added one count. Five of the nine falling edges of the cleared pass did this, which is its +5.01. The two falling edges with bit 0 high that added nothing left y at 1.18 V and 0.66 V, and there qb rose to at most 0.42 V and fell back.

At the split ring ``ring_out`` falls more slowly (0.58 to 0.65 ns from 90 to 10 %, against 0.38 to 0.46 ns at the plain ring), so xp3 has longer to hold y up. In a throw-away run of the shortened bench with xp3 at 5.75 um, y stopped at 0.72 to 1.06 V and qb rose to at most 0.31 V, so no count was added (+0.32 at ff and 0 C, +0.18 at tt and 27 C, in the sweep table). This agrees with the +0.16 that the signoff run at a3969b0 read at ff and 0 C with that setting on the capacitance-only sensor, where the fault escaped.


Crossings
---------

``make crossings`` (``benches/crossings.tcl``) runs the ring and sensor benches with ``signoff sim`` at three points outside the corner table: ss at 0 C, ff at 100 C, and ff at 100 C with the supply at 1.71 V. It writes every row's value and signoff's verdict to ``runs/crossings.csv``. signoff sim exits 1 when a row misses, so a run counts as finished by its closing line instead (``tests/crossings.test``). The ring bench sweeps 0 to 100 C in every run, so its crossings at ss and ff hold the whole sweep and repeat the signoff run's corners, and only the supply is new at 1.71 V.

On the carried ring (commit 9996a17) every sensor row holds at every crossing: the count is within 0.29 counts, both loads agree, bit 0 holds both states, and the power is at most 110.9 uW (ff, 100 C). At ff, 100 C and 1.71 V the ring's residual is 1.57 C, over the 1.5 C limit, with a ratio of 1.167 and 27 counts at the smallest step. The resolution misses at every crossing, as it does at the corners. The residual at 1.71 V is listed in ``signoff/pending`` under ``dawnring:crossings`` until the sizing study mends it.

CI run time
-----------

``.ci/run`` ran on a fresh clone at commit 1d821f7 with an empty HOME, pinned to two cores (``taskset -c 0,1``), and took 24.2 minutes (1450 s). The Debian packages were already installed, so the set-up only checked them. Each line of its output was stamped with the seconds since the start, and the benches' run times come from the run folders that signoff left (the deck written to the log or post script finished). Other work of ours ran on the machine's other six cores at the same time.

.. list-table::
   :header-rows: 1

   * - Group
     - Wall time
     - Core time
     - Runs
   * - Set-up and ``make build`` (Magic draws every cell, netlists typed out)
     - 1 s
     - 1 s
     -
   * - Unit tests, ``tclsh tests/all.tcl`` (394 tests)
     - 100 s
     - 100 s
     -
   * - signoff lock and rebuilt
     - 1 s
     -
     -
   * - signoff DRC and LVS, 13 cells each
     - 22 s
     -
     - beside the first spec runs
   * - signoff PEX, RC extraction of 13 cells
     - 40 s
     -
     - beside the first spec runs
   * - spec, ring bench at the five corners
     -
     - 156 s
     - 5, 28 to 36 s each
   * - spec, ring bench over 30 samples at tt
     -
     - 785 s
     - 30, 22 to 37 s each
   * - spec, sensor bench
     -
     - 886 s
     - 11, 68 to 97 s each
   * - spec, counter bench
     -
     - 106 s
     - 3
   * - spec, counter energy bench
     -
     - 354 s
     - 1
   * - spec, whole check
     - 1265 s
     - 2287 s of benches
     - 50
   * - faults, all five
     - 82 s
     -
     - starved_tspc rebuilds and runs one sensor bench
   * - Total
     - 1450 s
     -
     -

The spec check took 121 s more than half of its benches' core time, for the extraction of the benches' cells. Against the run at 54b168f (30.1 minutes, 2848 s of benches) the sensor bench fell from 101 to 80 s a run and the counter bench from 42 to 35 s, since both now let the step grow to 10 ns through the idle gap (Time step). The ring bench, which did not change, also ran faster, 27 s a run against 34 s, and so did the energy bench (354 s against 381 s). The machine's speed thus moves a whole run by several minutes: the final run of the last part, at a8c53b2 with nothing else on the machine, took 2010 s with the ring and sensor benches unchanged from 54b168f, while 54b168f itself had taken 1803 s with other work running. We therefore read the budget against the slowest of these runs, not the fastest.

Earlier changes made the RC netlists affordable. The counter and sensor benches take their step from the truncation error (Counter bench, Time step), which brought a sensor run from 396 s to about 100 s, and the ring bench takes its frequency over an even span of 10 periods and leaves the raised-supply pass out of the samples (Ring bench), which brought CI from 40.6 minutes at 1b05bcd to 30.1 at 54b168f.

Budget
~~~~~~

CI must end within 60 minutes on two cores, and it will have to sign off the process monitor and the supply-compensated variant as well. The variant has a ring, bias and extraction of its own and runs the ring and sensor benches again, and the monitor adds a plain ring and its counter at the five corners. We set these shares of the 60 minutes:

.. list-table::
   :header-rows: 1

   * - Part
     - Share
     - Now
   * - Set-up, build, unit tests
     - 3 min
     - 1.7 min
   * - Sensor: signoff's checks, ring, sensor, counter and energy benches, faults
     - 28 min
     - 22.5 min
   * - Supply-compensated variant: its checks, ring and sensor benches
     - 22 min
     - not built
   * - Process monitor: its ring and counter benches
     - 4 min
     - not built
   * - Margin
     - 3 min
     -

The "Now" column is the run at 1d821f7. With the same benches, the runs at 54b168f, 0c30df3, 7f185c5 and a8c53b2 took 1803, 1927, 2001 and 2010 s, the last with nothing else on the machine, so the 11 % between them is the machine's own spread and not the load on its other cores, as an earlier version of this section had it. Taken at that spread the sensor's part at 1d821f7 comes to 25.1 minutes, inside its 28. The ring bench is 41 % of its bench time and the sensor bench 39 %. Its edges_counted_fast row already shares the ff run at 0 C with edges_counted, so the eleven sensor runs are the ten of the five corners at 0 and 100 C and the power run at tt and 27 C. The plan's other saving, both temperatures of a sensor corner in one ngspice run, is not open to us: signoff runs the deck once for each temperature that a row's ``at`` names, and the rows are in the locked limits. A run we measured but did not take: at 100 time steps a period with ``trtol=1`` a ring run took 42 s against 68 s, but its frequencies read 0.13 % low against 400 steps a period, where 200 steps read 0.02 % low (throw-away copies of the tt run at a3969b0, not committed). That is about one count in 800 at every temperature. Nor did we take a longer step limit in the energy bench: at 0.2 ns in place of 50 ps its figure moved from 201.65 to 203.09 fJ, and to 199.88 fJ with ``trtol=1`` as well, so the energy is only known to about 1 % at those steps (throw-away copies of the run of ``signoff sim signoff/sensor.toml etail --corner tt`` at a8c53b2, not committed). With the present ring and sensor benches the variant's ring and sensor runs come to about 30 core-minutes, 15 minutes on two cores before its own checks, which leaves 7 of its 22 minutes for its extraction, checks and a start-up bench.
