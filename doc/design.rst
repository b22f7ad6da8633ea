Sensor ring: design notes
=========================

The ring is an odd loop of S inverting stages. Stage 0 is a NAND2 whose second input is the enable, so the loop runs while EN is high and stops with the NAND output high when EN falls. The other S - 1 stages are inverters, and one more inverter buffers the loop into ``ring_out``, so the counter load does not sit on the loop. With an even number of inverters behind the NAND, a stopped ring holds ``ring_out`` low.

Every cell is drawn by our own Magic Tcl (``layout/leaf.tcl``) with paint, box and label on sky130A, and tiled by ``layout/tile.tcl``. ``layout/netlist.tcl`` types out the schematics in ``cells/`` from the same design point, and signoff's ``[[rebuilt]]`` check holds the committed files equal to freshly written ones. Each finger is its own device in the schematic, so no subcircuit of ours carries ``m=``.

Design point
------------

``design/sensor.point`` holds the point that the cells are drawn at. This release draws the starting point of the plan.

.. list-table::
   :header-rows: 1

   * - Variable
     - Value
     - Meaning
   * - fn
     - 3
     - NMOS fingers of each ring inverter, 0.42 um wide (wn)
   * - fp
     - 1
     - PMOS fingers of each ring inverter, 0.84 um wide (wp)
   * - Ln
     - 1.25 um
     - NMOS length
   * - Lp
     - 0.15 um
     - PMOS length
   * - S
     - 5
     - Stages in the loop (the NAND and four inverters)

``lib/point.tcl`` refuses a point with a missing key, a value off the optimiser's grid, a word where a number goes, or a file that is not a Tcl dict.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
     - Contents
   * - ring_inv_f1 .. ring_inv_f4
     - a, y, vdd, vss
     - Inverter with 1 to 4 NMOS fingers at Ln and fp PMOS fingers at Lp
   * - ring_nand
     - a, b, y, vdd, vss
     - NAND2. The NMOS side is fn stacks of two devices at Ln (a next to the output, b next to vss), the PMOS side fp devices of each input at Lp
   * - ring
     - en, ring_out, vdd, vss
     - ring_nand, S - 1 copies of ring_inv_f{fn} in the loop and one more as the buffer, with the feedback wire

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
     - poly
     - NAND input b under the NMOS row (unused in the inverters)
   * - 1.37 to 1.79
     - n diffusion
     - NMOS fingers, 0.42 um wide
   * - 2.13 to 2.46
     - poly, li
     - Gate bus (input a) with its poly contact at the left edge, and the output bus on li to the right edge
   * - 2.80 to 3.64
     - p diffusion in the n-well
     - PMOS fingers, 0.84 um wide
   * - 3.98 to 4.31
     - poly
     - NAND input b over the PMOS row
   * - 4.52 to 5.00
     - metal1 over li, n+ tap
     - vdd rail, with the n-well tie along its length

Each cell's input pad meets the output bus of the cell on its left, so the tiler joins the stages by placing them side by side. The NAND's two b buses are joined by a metal1 strap at its right side, which carries the ``en`` label in the ring. The feedback runs on metal2 over the row, from the last inverter's output (the buffer's input pad) back to the NAND's a input, through li, mcon, metal1 and via1 at each end. The ports ``en``, ``ring_out``, ``vdd`` and ``vss`` are labelled on metal1 in the ring cell.

At the present point the ring is about 40.6 um by 5.1 um, with the n-well standing 0.08 um over the top rail (207 um2 of bounding box, from signoff's LVS figure ``ring.area_um2``).

Ring bench
----------

``benches/ring.sp`` runs the ring with ``ring_out`` loaded by ``ring_inv_f1``, which stands in for the first counter bit until the TSPC stage is drawn. A ``.control`` loop sets ``option temp`` to 0, 25, 50, 75 and 100 C in one run. At each temperature the transient is sized by a count of periods rather than a fixed time: the first temperature starts from 4 ns and doubles (or grows by the ratio of edges wanted to edges seen) until ``ring_out`` has given 6 rising edges of start-up and 41 more, at most eight tries. Each later temperature starts from the period just measured, with 30 % to spare. The frequency is 41 periods over the time between the 6th and the 47th rising edge at mid-supply, and the supply power is the ring supply's average current over the same edges times VDD. The load sits on a supply of its own, so ``power_uw`` (taken at 25 C) is the ring's with its buffer. A ring that stops or never starts ends the deck with an error line and no figures.

``tests/ring_bench.test`` runs the same deck on stand-in cells whose answers are known by hand: a source at 500 MHz x (1 - 0.001 T) for the ring, and an 18 kohm resistor with tc1 = 0.001 from vdd to vss. The bench must give 500, 487.5, 475, 462.5 and 450 MHz, a ratio of 1.1111 (not its inverse) and 1.8^2 / 17964 ohm = 180.36 uW at 25 C, each within 0.1 %. A stand-in ring that never starts must fail.

Figures after extraction
------------------------

The table is from ``signoff run signoff/sensor.toml`` on the extracted ring (Magic's devices and wiring capacitance), collected with ``bin/dawnring collect runs/ring-corners.csv``. The file's first line names the commit.

.. list-table::
   :header-rows: 1

   * - Corner
     - f(0 C) (MHz)
     - f(100 C) (MHz)
     - f(0 C) / f(100 C)
     - Ring power at 25 C (uW)
   * - tt
     - 354.3
     - 311.0
     - 1.139
     - 137.4
   * - ss
     - 295.4
     - 258.0
     - 1.145
     - 113.2
   * - ff
     - 413.1
     - 364.4
     - 1.134
     - 162.5
   * - sf
     - 335.0
     - 301.0
     - 1.113
     - 131.3
   * - fs
     - 366.7
     - 316.9
     - 1.157
     - 140.9

Over the 30 mismatch samples at tt the ratio lies between 1.1365 and 1.1416. Only fs meets the 1.15 of the specification, so ``frequency_ratio`` and ``frequency_ratio_mc`` stand open in ``signoff/pending`` with these figures. On the schematics the same point runs at 462 MHz at 0 C and 400 MHz at 100 C (ratio 1.155) at tt (``bin/dawnring ring --schematic``). Extraction slows the ring by about 23 % and takes 0.016 off the ratio. It adds the drain junction areas and perimeters and 39 fF of wiring (``ring.wiring_fF``), none of which the schematics carry.

The calibration figures (counts, residual, resolution, trim) come with the calibration package and the bench's post script. The point has not been through the sizing study, and the second review of the plan (doc/design_review.rst) explains why this topology cannot meet the ratio and the residual together.

Ring drain
----------

``benches/ring_drain.sp`` drops EN at eight phases of one ring period and measures the last ``ring_out`` edge after it, at 100 C. On the extracted ring the worst phase gives 1.72 ns at ss (period 3.88 ns) and 1.43 ns at tt (period 3.22 ns), from ``bin/dawnring drain --corner ss`` and ``--corner tt``. This is the ring's share of the minimum LOAD gap, which the sensor bench will need.
