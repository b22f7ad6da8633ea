Sensor ring: topology study
===========================

The ring we carry forward from this study is a current-starved ring with split bias. Every inverting stage after the enable NAND has a PMOS header above its PMOS switch and an NMOS footer below its NMOS switch. The header gates share vbp, which is the gate of a PMOS diode loaded by a long NMOS whose gate sits at VDD. The pull-up current therefore copies an NMOS current, and that falls with temperature. The footer gates share vbn, which is the gate of an NMOS diode fed by a long PMOS whose gate sits at ground. The pull-down current copies that PMOS current, which rises with temperature because the pfet_01v8 is below its zero-temperature-coefficient point at 1.8 V. The two edges of each stage thus carry opposite temperature coefficients, and their balance sets the curvature of frequency against temperature.

The figures of the study are from schematic simulation in ngspice 45 with the sky130A models at 1.8 V, and none of them include wiring or junction parasitics beyond the device models. The ring was drawn afterwards, and the last section, The drawn ring, gives what it gave after RC extraction.

Figures
-------

Each deck runs the ring at 0, 25, 50, 75 and 100 C. A coarse transient first finds the period, then a fine one measures ten periods after four are skipped, at 500 points a period. The count is floor(f x 4 us). The fit, residual and resolution come from the project's calibration package, which the ring bench also uses (see *Sensor ring: design notes*, section Calibration).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Meaning
   * - Ratio
     - 1.15 or more
     - f(0 C) over f(100 C)
   * - Residual
     - 1.5 C or less
     - Largest error of a least-squares line of temperature against count
   * - Resolution
     - 0.5 C/count or less
     - 100 C over the count range
   * - Falling
     - 1
     - The count falls strictly from each temperature to the next

The limits hold at tt, ss, ff, sf and fs, and over 30 mismatch samples at tt. We also kept the ring power at 25 C well under 200 uW and f(ff, 0 C) at or below 1.5 GHz.

Every attempt is a row of ``runs/topology-attempts.csv``. The rows of each step (ideal, stages, tt, corners, mismatch and mixed) are kept in the step's part file, ``runs/topology/STEP.csv``, which is committed along with the table. A run of an attempts step adds its rows to the part file, so earlier runs of the step stay in the table, while the ideal and stages steps write theirs anew. The table is rebuilt from all six part files after every step, and ``tclsh study/topology/sweep.tcl merge`` rebuilds it alone. A missing part file or a row with the wrong number of fields stops the merge with an error. The part files of the first five steps were split from the table by ``study/topology/split_attempts.tcl``. Runs made since then name their commit in their header, where the older ones say they ran on an uncommitted tree. The plain-ring grid has its own table, ``runs/topology-grid.csv``. The command that made each group of rows is given with it below and is also kept in the table's header. The study's scripts were in ``benches/topology/`` until they moved to ``study/topology/``, since they are no bench of signoff, so the headers of the runs made before the move name the old path. The commands below give the new one.

Plain ring
----------

The grid swept 288 five-stage plain rings over fn 1 to 4, fp 1 to 4, Ln 0.5 to 2.0 um and Lp 0.15 to 0.5 um (``tclsh study/topology/sweep.tcl grid -j 3``). Residuals range from 0.92 C to 7.75 C, but the low ones all have small ratios. The best point, fn 4, fp 1, Ln 0.5 um, Lp 0.15 um, reaches 0.92 C at a ratio of only 1.0788. Of the 197 points with a ratio of 1.15 or more, the lowest residual is 3.06 C, at fn 1, fp 3, Ln 0.5 um, Lp 0.5 um (ratio 1.1618). Changing the stage count does not help either. The two points rerun at 3, 5 and 9 stages (``tclsh study/topology/sweep.tcl stages -j 3``) stay between 2.80 C and 3.95 C.

Why the frequency must be linear
--------------------------------

``tclsh study/topology/sweep.tcl ideal`` scores two formula curves with f(0 C) = 500 MHz and a ratio of 1.15. The counter reads frequency, so a ring whose period rises linearly with temperature still bends in count.

.. list-table::
   :header-rows: 1

   * - Curve
     - Residual with count rounding (C)
     - Residual without rounding (C)
     - Resolution (C/count)
   * - Period linear in temperature
     - 1.853
     - 1.793
     - 0.3846
   * - Frequency linear in temperature
     - 0.154
     - 0.000
     - 0.3831

Even a perfect ring of the first kind uses more than the whole 1.5 C budget at the ratio limit. The plain rings bow the same way. A ring has to bend its period upwards as it warms, and the footer of the split ring is there to do that.

When reading corner runs we found it useful to work with the bow of the curve, k = (f0 + f100 - 2 f50) / (f0 - f100). A pure parabola leaves a residual of about 25 k in C, so the 1.5 C limit is reached near a bow of 0.055 either way once count rounding is allowed for. A positive k is a convex frequency curve. The wide-NMOS plain rings at tt have k between +0.080 and +0.118.

Attempts at tt
--------------

The first screening ran every topology once at tt (``tclsh study/topology/sweep.tcl attempts tt -j 3``). The best row of each kind is below.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Label
     - Ratio
     - Residual (C)
     - Resolution (C/count)
     - Ring power at 25 C (uW)
   * - Plain ring with wide NMOS
     - wide_n6_ln2.0
     - 1.1647
     - 3.380
     - 0.9709
     - 142.4
   * - Plain ring with wide NMOS
     - wide_n8_ln1.5
     - 1.1224
     - 2.186
     - 0.9434
     - 191.1
   * - High-resistance poly in each stage
     - poly_ln1.0_l30
     - 1.0752
     - 1.077
     - 1.0753
     - 44.8
   * - Isolated p-well resistor in each stage
     - pwell_l10
     - failed
     - failed
     - failed
     - failed
   * - Split bias, five stages
     - split_s5_la8
     - 1.2827
     - 0.354
     - 0.2227
     - 41.7
   * - Split bias, seven stages
     - split_s7_la7
     - 1.2709
     - 0.311
     - 0.3096
     - 44.2
   * - Footer bias gate one NMOS gate-source voltage below VDD
     - tracked_s7
     - 1.2499
     - 1.392
     - 0.3584
     - 58.4

The p-well ring gave no result at any temperature. The resistor rings flatten the curve only by losing ratio and resolution. Only the split ring meets both ratio and residual at tt, so the corner work went into it.

Split ring at the corners
-------------------------

The first corner run (``tclsh study/topology/sweep.tcl attempts corners split_s5_la8 split_s5_la8_f16 split_s7_la7 split_s5_la4 -j 3``) left split_s7_la7 at 1.553 C in sf and 1.664 C in fs, with k of -0.062 in sf and +0.065 in fs. The header current is set by an NMOS and the footer current by a PMOS, so a skewed corner moves the two edges' currents apart, and the share of the period carried by each edge moves with them. In sf the curve bends one way and in fs the other, by nearly the same amount. Centring the curve at tt cannot fix that, and what we needed was a change that brings sf and fs together.

We then ran five rounds, each first at tt and then at all five corners, changing a few parameters of the split ring at a time. Every row is in the attempts table under step ``tt`` or ``corners``. The effects we saw are these.

.. list-table::
   :header-rows: 1

   * - Change (from split_s7_la7 unless said)
     - Effect on k
     - Effect on the sf to fs spread
   * - NMOS switch length Ln 0.15 to 0.3 or 0.5 um
     - Up at every corner, most in sf
     - Narrower, 0.127 down to 0.078
   * - Two NMOS switch fingers
     - Up, almost only in sf
     - Narrower, down to 0.083, but resolution 0.61 C/count in ss
   * - Two or three header fingers
     - Down
     - Wider at Ln 0.15 um. At Ln 0.5 um about unchanged with two and wider with three
   * - Header and vbp diode length Lh 1 or 2 um
     - Down, most in sf
     - Much wider
   * - Header and vbp diode length Lh 0.35 um (at Ln 0.5 um, fh 3, La 8 um)
     - Up a little
     - Slightly narrower
   * - Footer and vbn diode length Lf 1 um (at Ln 0.5 um, fh 3, La 8 um)
     - Up, most in sf
     - Narrower, 0.093 down to 0.055, but fs stays at 1.743 C
   * - Longer NMOS in the header bias (la)
     - Up, ratio up
     - Slightly narrower
   * - Fewer footer fingers (ff)
     - Small at Ln 0.15 um, strongly down at Ln 0.5 um
     - Wider
   * - Footer bias PMOS length with matching footer fingers
     - Little
     - Little
   * - Two PMOS switch fingers
     - Up
     - Wider, and resolution 0.59 C/count in ss
   * - PMOS switch length Lp 0.25 or 0.5 um, run at tt only
     - Up by 0.071 at 0.5 um
     - Not run, as the ratio fell to 1.1542 and 1.1381 and resolution passed 0.5 C/count
   * - Five or nine stages
     - Little
     - Little

The longer NMOS switch, which also lengthens the NAND's NMOS, brings sf and fs together but lifts the whole curve, and more header fingers bring it back down. Every change that lowers k does so more in sf than in fs, so it widens the spread again. The best rings sit with k near -0.05 in sf and +0.06 in fs, just inside the limit, and fs is the worst corner in most of them.

Best configuration
------------------

Two configurations meet every limit at all five corners, and one of them also holds over mismatch. That one, split_s7_la7_ln0.5_fh2_ff6, is the ring we carry. The two differ only in the header and footer fingers.

.. list-table::
   :header-rows: 1

   * - Parameter
     - split_s7_la7_ln0.5_fh3
     - split_s7_la7_ln0.5_fh2_ff6
     - Meaning
   * - S
     - 7
     - 7
     - Stages, the NAND and six starved inverters
   * - fn, Ln
     - 1, 0.5 um
     - 1, 0.5 um
     - NMOS switch fingers, 0.42 um wide, and length, in the NAND as well
   * - fp, Lp
     - 1, 0.15 um
     - 1, 0.15 um
     - PMOS switch fingers, 0.84 um wide, and length
   * - fh, Lh
     - 3, 0.5 um
     - 2, 0.5 um
     - Header fingers per stage, 0.84 um wide, and length of the header and of the vbp diode
   * - ff, Lf
     - 8, 0.5 um
     - 6, 0.5 um
     - Footer fingers per stage, 0.42 um wide, and length of the footer and of the vbn diode
   * - fa, La
     - 1, 7.0 um
     - 1, 7.0 um
     - NMOS held on under the vbp diode
   * - fb, Lb
     - 1, 4.0 um
     - 1, 4.0 um
     - PMOS held on above the vbn diode

The diodes are one finger each. The buffer and its load are minimum inverters with two PMOS fingers on their own supply, so they do not enter the ring power.

split_s7_la7_ln0.5_fh3 has the lowest worst-corner residual of all runs. Its corner rows come from ``tclsh study/topology/sweep.tcl attempts corners split_s7_la5_ln0.5_fh2 split_s7_la7_ln0.5_fh3 split_s7_la7_ln0.75_fh3 split_s7_la7_fn2_ln0.3_fh2 split_s5_la6_ln0.5_fh2 split_s9_la6_ln0.5_fh2 -j 3``.

.. list-table::
   :header-rows: 1

   * - Corner
     - f(0 C) (MHz)
     - f(100 C) (MHz)
     - Ratio
     - Residual (C)
     - Resolution (C/count)
     - Falling
     - Ring power at 25 C (uW)
   * - tt
     - 528.703
     - 436.017
     - 1.2126
     - 0.587
     - 0.2703
     - 1
     - 63.9
   * - ss
     - 449.661
     - 376.114
     - 1.1955
     - 0.953
     - 0.3401
     - 1
     - 54.2
   * - ff
     - 612.352
     - 496.585
     - 1.2331
     - 0.525
     - 0.2160
     - 1
     - 74.9
   * - sf
     - 516.176
     - 448.659
     - 1.1505
     - 1.381
     - 0.3704
     - 1
     - 61.9
   * - fs
     - 522.211
     - 414.615
     - 1.2595
     - 1.403
     - 0.2326
     - 1
     - 64.4

Its ratio in sf is 1.1505, which leaves no margin at all. split_s7_la7_ln0.5_fh2_ff6 trades some residual for ratio. Its rows come from ``tclsh study/topology/sweep.tcl attempts corners split_s7_la7_ln0.5_fh2_ff5 split_s7_la7_ln0.5_fh2_ff6 split_s7_la6_ln0.5_fh2 split_s7_la8_ln0.5_fh3 split_s7_la7_ln0.4_fh2 -j 3``.

.. list-table::
   :header-rows: 1

   * - Corner
     - f(0 C) (MHz)
     - f(100 C) (MHz)
     - Ratio
     - Residual (C)
     - Resolution (C/count)
     - Falling
     - Ring power at 25 C (uW)
   * - tt
     - 384.859
     - 311.39
     - 1.2359
     - 0.343
     - 0.3401
     - 1
     - 52.0
   * - ss
     - 328.881
     - 271.253
     - 1.2125
     - 0.440
     - 0.4348
     - 1
     - 44.3
   * - ff
     - 443.005
     - 351.151
     - 1.2616
     - 0.869
     - 0.2717
     - 1
     - 60.7
   * - sf
     - 377.525
     - 322.825
     - 1.1694
     - 1.415
     - 0.4566
     - 1
     - 50.2
   * - fs
     - 378.251
     - 294.203
     - 1.2857
     - 1.482
     - 0.2967
     - 1
     - 52.6

Both rings draw well under the 200 uW budget, at most 74.9 uW (ff) and 60.7 uW (ff) at 25 C, and f(ff, 0 C) is 612 MHz and 443 MHz.

Mismatch
--------

Both configurations were run over 30 mismatch samples at tt_mm, seeds 1 to 30 (``tclsh study/topology/sweep.tcl attempts mismatch split_s7_la7_ln0.5_fh3 split_s7_la7_ln0.5_fh2_ff6 -j 3``). The spread over the samples is below.

.. list-table::
   :header-rows: 1

   * - Figure
     - split_s7_la7_ln0.5_fh3 min
     - split_s7_la7_ln0.5_fh3 max
     - split_s7_la7_ln0.5_fh2_ff6 min
     - split_s7_la7_ln0.5_fh2_ff6 max
   * - Ratio
     - 1.1631
     - 1.2364
     - 1.2049
     - 1.2636
   * - Residual (C)
     - 0.112
     - 1.897
     - 0.142
     - 1.11
   * - Resolution (C/count)
     - 0.2445
     - 0.3484
     - 0.3086
     - 0.3922
   * - f(25 C) (MHz)
     - 468.508
     - 536.991
     - 340.051
     - 387.263
   * - Ring power at 25 C (uW)
     - 61.2
     - 66.8
     - 49.7
     - 53.6

split_s7_la7_ln0.5_fh2_ff6 meets every limit in all 30 samples, with its largest residual at 1.11 C and its smallest ratio at 1.2049. split_s7_la7_ln0.5_fh3 does not. Seeds 14, 22 and 30 leave residuals of 1.846 C, 1.897 C and 1.726 C, so its low corner residuals do not survive mismatch.

What was left open
------------------

The carried ring meets the limits in the study, but only just. Its fs residual is 1.482 C and its sf residual 1.415 C, against a limit of 1.5 C, and we had aimed at 1.2 C. Its sf resolution is 0.4566 C/count against 0.5. We found no single change that brings the sf and fs bows together without lifting the whole curve, and none of the 37 split configurations run at the corners reached 1.2 C in both skewed corners. A ring with more margin may need a different bias, for example one in which both edges take their current from branches with the same mix of NMOS and PMOS.

The study itself was schematic only. Supply sensitivity, the one-point trim and the ring drain were not run on the split ring in it, mismatch was run only at tt and not combined with the skewed corners, and corners were run at 1.8 V only.

The drawn ring
--------------

The carried ring is now drawn (Sensor ring: design notes, sections Cells and Figures after extraction). The ring bench of the project differs from the study's decks: ``ring_out`` drives the TSPC first counter bit through a plain buffer on the ring's supply, the bias nodes carry four fingers of MOS decoupling each, and the frequency is taken over 21 periods at 200 time steps a period. On the committed schematics that bench gives the figures in the right-hand half of each cell below (``bin/dawnring ring --schematic --corner CORNER`` at commit a3969b0), and after RC extraction those in the left-hand half (``signoff run signoff/sensor.toml`` at a3969b0).

.. list-table::
   :header-rows: 1

   * - Corner
     - f(0 C) (MHz)
     - Ratio
     - Bow k
     - Residual (C)
     - Resolution (C/count)
   * - tt
     - 202.5 / 382.9
     - 1.185 / 1.234
     - -0.011 / +0.017
     - 0.48 / 0.56
     - 0.794 / 0.345
   * - ss
     - 171.0 / 327.3
     - 1.162 / 1.211
     - -0.020 / +0.012
     - 0.63 / 0.52
     - 1.042 / 0.439
   * - ff
     - 236.2 / 440.5
     - 1.211 / 1.259
     - +0.010 / +0.029
     - 0.37 / 0.79
     - 0.610 / 0.276
   * - sf
     - 198.2 / 375.3
     - 1.125 / 1.168
     - -0.093 / -0.057
     - 2.41 / 1.48
     - 1.136 / 0.463
   * - fs
     - 200.5 / 376.6
     - 1.233 / 1.284
     - +0.038 / +0.059
     - 1.15 / 1.62
     - 0.658 / 0.300

On the project's schematic bench the ring already misses the residual at fs (1.62 C against the study's 1.48 C). After extraction it runs at about half the frequency at every corner. The ratio falls by 0.04 to 0.05, the bow moves down by 0.02 to 0.04, and the resolution more than doubles. The bow's shift takes sf to 2.41 C and brings fs back to 1.15 C. Over the 30 mismatch samples at tt the drawn ring meets the ratio (1.172 at least) and the residual (1.21 C at most) but not the resolution (0.699 to 0.870 C per count).

The parasitic that costs the margin is wiring capacitance on the switching nodes (``benches/wiring.tcl``, ``runs/wiring-tt.csv`` at a3969b0). The starved stages move about 3 fF of gate load a node with small currents. The 6.95 fF of the feedback node, mostly its 44 um wire back to the NAND, and the 1.3 to 1.7 fF of each stage output's own wiring take the frequency from 345 MHz with no wiring capacitance down to 202.5 MHz at tt. Junction areas, wire resistance and the capacitance of the starved nodes and the bias nodes cost 2 to 5 % each. A load that does not change with temperature slows the pull-up and the pull-down alike, which lowers the ratio and moves the bow down at every corner.

What the sizing study has to aim at is therefore stages with more current for the same wiring (more header and footer fingers, or shorter held-on devices in the bias), which raises the frequency back toward the schematic's and gives the resolution its margin, and sf's bow, now the worst corner by far. The ring draws 55.8 uW and the sensor 101.5 uW at tt on the capacitance-only sensor (92.2 uW on RC netlists, signoff run at commit 1b05bcd), so the 250 uW power row leaves room for about twice the current.

Second attempt: mixed bias in both branches
-------------------------------------------

The carried ring copies an NMOS current into its pull-ups and a PMOS current into its pull-downs, which is why sf and fs bow its curve in opposite directions. In this attempt each bias branch draws on both kinds of device. The vbp branch keeps its NMOS held on (fa, La) and gets a PMOS beside it, from vbp to ground with its gate at ground (fc, Lc). The vbn branch keeps its PMOS held on (fb, Lb) and gets an NMOS beside it, from VDD to vbn with its gate at VDD (fd, Ld). The added devices have their bodies on the rails. Everything else is the carried ring (7 stages, fn 1, Ln 0.5 um, fp 1, Lp 0.15 um, fh 2, Lh 0.5 um, ff 6, Lf 0.5 um) unless a row says otherwise, and every added device is one finger. The decks come from ``mixed_topology`` in ``study/topology/sweep.tcl``, like the study's other decks, so no separate netlist was written. They use kit nfet_01v8 and pfet_01v8 devices only, and no source other than the supplies and the enable ramp that every study deck has.

We also joined the pair in series, with the PMOS under the vbp diode and the NMOS below it to ground, and in the vbn branch the PMOS from VDD and the NMOS below it down to vbn.

The rings were run at the five corners by ``tclsh study/topology/sweep.tcl attempts mixed LABEL ... -j 2``, which adds their rows to the new step ``mixed`` (``runs/topology/mixed.csv``). Two runs make up the step, the first 17 rings at commit de9492a and the last 8 at commit 901690c, and each run's full command is in the part file's header. An earlier run of the first eight rings, at commit 1c691ad, stopped while reading its results, because a series ring left a measure line without a value, and it wrote no rows. Those eight rings are in the first run again.

Results
~~~~~~~

The table gives the worst corner of each ring and its bow k (see Why the frequency must be linear) in the two skewed corners. The carried ring (split_s7_la7_ln0.5_fh2_ff6) and split_s7_la7_ln0.5_fh2_ff5 are from the corners step, and split_s7_la7_ln0.5_fh3_ff6 was run with the mixed rings. The lengths are in um, and "none" is a device the split ring does not have.

.. list-table::
   :header-rows: 1

   * - Ring
     - La, Lb, Lc, Ld
     - fh, ff
     - Worst residual (C)
     - Least ratio
     - Largest resolution (C/count)
     - k in sf / fs
   * - split_s7_la7_ln0.5_fh2_ff6
     - 7, 4, none, none
     - 2, 6
     - 1.482 (fs)
     - 1.1694 (sf)
     - 0.4566
     - -0.056 / +0.058
   * - mix_par_la7_lb4
     - 7, 4, 4, 7
     - 2, 6
     - 1.491 (fs)
     - 1.1867 (sf)
     - 0.4292
     - -0.025 / +0.057
   * - mix_par_la7_lb8
     - 7, 8, 8, 7
     - 2, 6
     - 4.433 (sf)
     - 1.1247 (sf)
     - 0.6993
     - -0.159 / -0.011
   * - mix_par_la7_lb2
     - 7, 2, 2, 7
     - 2, 6
     - 1.908 (fs)
     - 1.2148 (sf)
     - 0.3802
     - +0.027 / +0.075
   * - mix_par_la10_lb4
     - 10, 4, 4, 10
     - 2, 6
     - 2.029 (fs)
     - 1.2322 (sf)
     - 0.4386
     - -0.004 / +0.077
   * - mix_par_la6_lb4
     - 6, 4, 4, 6
     - 2, 6
     - 1.360 (fs)
     - 1.1664 (sf)
     - 0.4367
     - -0.037 / +0.049
   * - mix_par_la5_lb4
     - 5, 4, 4, 5
     - 2, 6
     - 1.401 (sf)
     - 1.1436 (sf)
     - 0.4566
     - -0.051 / +0.040
   * - mix_par_la4_lb8
     - 4, 8, 8, 4
     - 2, 6
     - 14.260 (ss)
     - 1.0473 (ss)
     - 1.5625
     - -0.294 / -0.144
   * - mix_par_la7_lb4_ld2
     - 7, 4, 4, 2
     - 2, 6
     - 1.477 (fs)
     - 1.2046 (sf)
     - 0.4202
     - +0.007 / +0.056
   * - mix_par_la7_lb4_ld1
     - 7, 4, 4, 1
     - 2, 6
     - 1.477 (fs)
     - 1.2107 (sf)
     - 0.4167
     - +0.018 / +0.055
   * - mix_par_la7_lb4_ld0.5
     - 7, 4, 4, 0.5
     - 2, 6
     - 1.483 (fs)
     - 1.2141 (sf)
     - 0.4167
     - +0.023 / +0.054
   * - mix_par_la7_lb4_ff5
     - 7, 4, 4, 7
     - 2, 5
     - 1.792 (sf)
     - 1.1645 (sf)
     - 0.4785
     - -0.068 / +0.044
   * - mix_par_la7_lb4_fh3
     - 7, 4, 4, 7
     - 3, 6
     - 2.797 (sf)
     - 1.1274 (sf)
     - 0.4505
     - -0.104 / +0.027
   * - mix_par_la7_lb4_ld1_ff5
     - 7, 4, 4, 1
     - 2, 5
     - 1.101 (fs)
     - 1.2024 (sf)
     - 0.4545
     - +0.004 / +0.041
   * - mix_par_la7_lb4_ld2_ff5
     - 7, 4, 4, 2
     - 2, 5
     - 1.101 (fs)
     - 1.1918 (sf)
     - 0.4608
     - -0.016 / +0.042
   * - mix_par_la8_lb4_ld1_ff5
     - 8, 4, 4, 1
     - 2, 5
     - 1.281 (ff)
     - 1.2191 (sf)
     - 0.4484
     - +0.009 / +0.051
   * - mix_par_la7_lb4_ld1_fh3
     - 7, 4, 4, 1
     - 3, 6
     - 0.623 (fs)
     - 1.1757 (ss)
     - 0.3831
     - +0.009 / +0.024
   * - mix_par_la7_lb4_ld2_fh3
     - 7, 4, 4, 2
     - 3, 6
     - 0.689 (fs)
     - 1.1628 (sf)
     - 0.3953
     - -0.023 / +0.025
   * - mix_par_la7_lb4_ld0.5_fh3
     - 7, 4, 4, 0.5
     - 3, 6
     - 0.840 (ff)
     - 1.1753 (ss)
     - 0.3846
     - +0.024 / +0.021
   * - mix_par_la8_lb4_ld1_fh3
     - 8, 4, 4, 1
     - 3, 6
     - 0.996 (fs)
     - 1.1929 (sf)
     - 0.3704
     - +0.014 / +0.035
   * - mix_par_la7_lb2_ld1_fh3
     - 7, 2, 2, 1
     - 3, 6
     - 1.778 (fs)
     - 1.1912 (sf)
     - 0.3125
     - +0.039 / +0.071
   * - mix_par_la7_lb4_ld1_fh3_ff5
     - 7, 4, 4, 1
     - 3, 5
     - 2.141 (ss)
     - 1.1482 (ss)
     - 0.4651
     - -0.030 / -0.012
   * - split_s7_la7_ln0.5_fh2_ff5
     - 7, 4, none, none
     - 2, 5
     - 3.051 (sf)
     - 1.1415 (sf)
     - 0.5650
     - -0.108 / +0.045
   * - split_s7_la7_ln0.5_fh3_ff6
     - 7, 4, none, none
     - 3, 6
     - 4.603 (sf)
     - 1.0993 (sf)
     - 0.5917
     - -0.169 / +0.029

Every parallel ring counts strictly down at every corner. The three series rings (mix_ser_la7_lb4, mix_ser_la4_lb2 and mix_ser_la4_lb1) run at 0.66 to 38 MHz, their frequency rises with temperature (ratios of 0.05 to 0.10), and some of their ss and sf decks lost the measure and read as failed. We take the series pair to be much weaker than either of its devices alone, which leaves the headers near threshold, and did not run it further.

With the same pair in both branches (Lc = Lb and Ld = La), mix_par_la7_lb4 brings sf from a bow of -0.056 to -0.025 and its residual from 1.415 C to 0.656 C, but fs is left where it was (1.491 C). We take the reason to be the NMOS added to the vbn branch, whose source sits at vbn and body at ground, so that at 7 um it adds little and the pull-down still copies mostly a PMOS current. A shorter Ld (2, 1 and 0.5 um) gives that NMOS its share. It lifts the sf bow to +0.007 to +0.023 and leaves fs at about +0.055, so the gap between the two skewed corners falls from 0.114 to between 0.031 and 0.049. What remains is a curve that bows up at every corner, and the changes that the earlier rounds found to lower k (three header fingers, or five footer fingers) now lower both skewed corners together instead of widening the gap. On the split ring the same changes take sf to 4.603 C (fh 3) and 3.051 C (ff 5).

Longer or shorter held-on devices in both branches at once move k as they did on the split ring. La of 10 um raises the bow and the ratio, and La of 5 or 6 um lowers both. Lb and Lc of 8 um pull the bow far down and those of 2 um push it up, so Lb stays at 4 um.

Best rings
~~~~~~~~~~

At the five corners on schematics, six rings meet a worst-corner residual of 1.2 C or less with a ratio of 1.15 or more at every corner: mix_par_la7_lb4_ld1_fh3 (0.623 C), mix_par_la7_lb4_ld2_fh3 (0.689 C), mix_par_la7_lb4_ld0.5_fh3 (0.840 C), mix_par_la8_lb4_ld1_fh3 (0.996 C), mix_par_la7_lb4_ld1_ff5 (1.101 C) and mix_par_la7_lb4_ld2_ff5 (1.101 C). All of them stay under 0.5 C/count and count strictly down. The carried ring gives 1.415 C in sf and 1.482 C in fs, and the split ring with the sizes of mix_par_la7_lb4_ld1_fh3 (split_s7_la7_ln0.5_fh3_ff6) gives 4.603 C in sf at a ratio of 1.0993.

Two of them were looked at more closely. mix_par_la7_lb4_ld1_fh3 has the lowest residual, and mix_par_la8_lb4_ld1_fh3 trades some of it for ratio.

.. list-table::
   :header-rows: 1

   * - Corner
     - f(0 C) (MHz)
     - f(100 C) (MHz)
     - Ratio
     - Residual (C)
     - Resolution (C/count)
     - Ring power at 25 C (uW)
   * - tt
     - 520.319 / 493.274
     - 432.27 / 402.907
     - 1.2037 / 1.2243
     - 0.000 / 0.278
     - 0.2841 / 0.2762
     - 66.5 / 62.9
   * - ss
     - 435.761 / 413.817
     - 370.628 / 346.413
     - 1.1757 / 1.1946
     - 0.380 / 0.111
     - 0.3831 / 0.3704
     - 55.0 / 52.0
   * - ff
     - 612.918 / 579.678
     - 495.643 / 460.332
     - 1.2366 / 1.2593
     - 0.561 / 0.854
     - 0.2132 / 0.2096
     - 80.0 / 75.7
   * - sf
     - 532.558 / 506.276
     - 452.445 / 424.422
     - 1.1771 / 1.1929
     - 0.310 / 0.363
     - 0.3115 / 0.3049
     - 69.4 / 65.9
   * - fs
     - 503.42 / 474.814
     - 407.208 / 377.028
     - 1.2363 / 1.2594
     - 0.623 / 0.996
     - 0.2597 / 0.2558
     - 64.1 / 60.3

Each cell gives mix_par_la7_lb4_ld1_fh3 on the left and mix_par_la8_lb4_ld1_fh3 on the right. f(ff, 0 C) is 612.9 MHz and 579.7 MHz, well under 1.5 GHz, and the ring power stays under 81 uW at every corner.

Mismatch
~~~~~~~~

The two rings were then run over 30 mismatch samples at tt_mm, seeds 1 to 30 (``tclsh study/topology/sweep.tcl attempts mismatch mix_par_la8_lb4_ld1_fh3 -j 2`` at commit 51a03ba, and the same for mix_par_la7_lb4_ld1_fh3 at 6f717d3). Their rows are in the mismatch step with those of the split rings.

.. list-table::
   :header-rows: 1

   * - Figure
     - mix_par_la7_lb4_ld1_fh3 min
     - mix_par_la7_lb4_ld1_fh3 max
     - mix_par_la8_lb4_ld1_fh3 min
     - mix_par_la8_lb4_ld1_fh3 max
   * - Ratio
     - 1.1667
     - 1.2250
     - 1.1920
     - 1.2450
   * - Residual (C)
     - 0.000
     - 2.972
     - 0.115
     - 2.112
   * - Resolution (C/count)
     - 0.2597
     - 0.3521
     - 0.2571
     - 0.3279
   * - f(25 C) (MHz)
     - 470.334
     - 519.224
     - 441.021
     - 492.156
   * - Ring power at 25 C (uW)
     - 64.4
     - 67.9
     - 60.7
     - 64.4

Neither ring holds the residual over mismatch. mix_par_la8_lb4_ld1_fh3 stays at 1.2 C or less in 29 samples, but seed 18 leaves 2.112 C. mix_par_la7_lb4_ld1_fh3 goes over 1.2 C in four samples (seeds 15, 18, 28 and 29 at 1.444, 2.972, 1.361 and 1.658 C), two of them over the 1.5 C limit. Every sample of both rings keeps a ratio over 1.15 and counts strictly down. The carried split ring stayed at 1.11 C or less in the same 30 samples. We did not look into which devices seed 18 moves. The mixed bias has more devices whose mismatch moves every stage at once, and the short Ld is one of them, so that is where we would look first.

What this attempt does not show
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Everything here is schematic, at 1.8 V, and nothing of the mixed bias is drawn or extracted. On the drawn split ring, extraction lowered the ratio by 0.04 to 0.05 and moved the bow down by 0.02 to 0.04 at every corner (The drawn ring). If the mixed rings moved the same way, the ratio of mix_par_la7_lb4_ld1_fh3 in ss (1.1757) would fall below 1.15, and mix_par_la8_lb4_ld1_fh3 (1.1929 in sf) would keep it only just, so the ratio margin is the next thing to buy. Their bows in the skewed corners sit close together and slightly positive, which leaves room for the downward shift of extraction. The sizes probed are the switch, header and footer sizes of the carried ring with fh 3 or ff 5, La of 4 to 10 um, Lb and Lc of 2 to 8 um (1 um in series) and Ld of 0.5 to 7 um, all with one finger per bias device. The series join was run only with Lc = Lb and Ld = La. Mismatch was run at tt on two rings only, and the supply error, the one-point trim and corners combined with mismatch were not run.

The drawn mixed ring
--------------------

The five-stage mixed ring that the estimated-wiring model put forward (S 5, fn 1, Ln 0.5 um, fp 1, Lp 0.15 um, fh 3, Lh 0.5 um, ff 6, Lf 0.5 um, La 14 um, Lb 4 um, Lc 4 um, Ld 1 um) is on the revision-3 grid as it stands, so no value was moved. It was drawn in a clone of commit 4934f9e whose ``design/sensor.point`` held that point with ``bias mixed``, by ``make netlists`` and ``make build``. That clone is commit a5e397f, which is not merged. ``signoff run signoff/sensor.toml --only drc,lvs`` passes on all 14 cells there. The ring is 662.7 um2 and the sensor 2131.2 um2 by signoff's area figures.

The figures below come from ``signoff sim signoff/sensor.toml ring -j 3 --samples 30`` at a5e397f, which runs the ring bench on the RC-extracted cells at the five corners and at 30 mismatch samples at tt (seeds 1 to 30), and were gathered by ``bin/dawnring collect runs/ring-mixed-corners.csv build/signoff/sensor.sim.ring/spec/ring``.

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
     - 299.3
     - 241.5
     - 1.239
     - +0.009
     - 0.44
     - 0.433
     - 55.1
   * - ss
     - 249.3
     - 207.1
     - 1.204
     - -0.003
     - 0.42
     - 0.592
     - 44.7
   * - ff
     - 353.8
     - 276.3
     - 1.281
     - +0.039
     - 1.12
     - 0.323
     - 69.3
   * - sf
     - 309.5
     - 260.0
     - 1.190
     - -0.012
     - 0.50
     - 0.503
     - 58.2
   * - fs
     - 284.3
     - 221.8
     - 1.282
     - +0.050
     - 1.49
     - 0.400
     - 52.4

Over the 30 samples at tt:

.. list-table::
   :header-rows: 1

   * - Figure
     - Least
     - Largest
     - Mean
     - Sigma
   * - Residual (C)
     - 0.13
     - 0.76 (seed 5)
     - 0.38
     - 0.18
   * - Ratio
     - 1.212 (seed 5)
     - 1.263
     - 1.240
     - 0.012
   * - Resolution (C/count)
     - 0.408
     - 0.467
     - 0.434
     - 0.013
   * - Bow k
     - -0.028
     - +0.025
     - +0.008
     - 0.012
   * - f(0 C) (MHz)
     - 272.8
     - 321.8
     - 298.8
     - 11.4
   * - Ring power at 25 C (uW)
     - 53.0
     - 57.3
     - 55.0
     - 1.2

Every row of the ring bench is met at this ring after extraction, at the corners and over the samples, and the count falls by at least 41 counts from one temperature to the next. The residual at fs is met by 0.01 C only. The resolution row is taken at tt. At ss and sf the resolution would be 0.592 and 0.503 C per count. The trim error (13 to 84 C) is read against the split ring's trim slope in ``design/sensor.point`` and says nothing about this ring.

Against the model's figures in issue 22:

.. list-table::
   :header-rows: 1

   * - Figure
     - Model
     - Extracted
     - Limit
   * - Worst residual over the corners (C)
     - 1.19
     - 1.49 (fs)
     - 1.5
   * - Resolution at tt (C/count)
     - 0.333
     - 0.433
     - 0.5
   * - Least ratio over the corners
     - 1.188 (sf)
     - 1.190 (sf)
     - 1.15

The ratio at sf came out as the model had it, and the model was optimistic about the rest. At tt the count spans 231 counts over 100 C against the 300 that 0.333 C per count implies, so the extracted ring runs slower than the model expected and its resolution is 30 % coarser. The worst residual is at fs, where the curve bows up most (k = +0.050), and it is 0.3 C above the model's. Against the carried split ring after extraction (``runs/ring-corners.csv``), the mixed ring brings the worst residual from 1.78 C (sf) down to 1.49 C (fs), the least ratio up from 1.128 to 1.190 and the resolution at tt from 0.699 to 0.433 C per count, for about the same ring power at tt (55.1 against 55.9 uW).

Mismatch of the shared bias
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Signoff draws a sample with the kit's ``tt_mm`` section of ``libs.tech/combined/sky130.lib.spice``, which differs from ``tt`` only in ``MC_MM_SWITCH = 1``, and ``.option seed=N``, where N runs from 1 to 30 for the 30 samples. In ``nfet_01v8`` and ``pfet_01v8`` the only mismatch is a threshold shift of ``sw_mm_vth0 x AGAUSS(0, 1, 1) / sqrt(l w mult)``, drawn for each instance. ``mult`` is used nowhere else in those two subcircuits, so ``benches/bias_mismatch.tcl`` turns off one device's mismatch by giving its instance ``mult=1e12`` in a copy of the extracted ring, and every other device keeps its own draw. The bias cell's devices and their threshold sigmas at the drawn sizes are listed below. The NMOS sigmas are larger than their areas alone would give, since the kit scales the NMOS term by its narrow-width and short-channel factors.

.. list-table::
   :header-rows: 1

   * - Device
     - Variant
     - W by L (um)
     - Threshold sigma (mV)
   * - vbp diode, PMOS at Lh
     - ``vbp_diode_off``
     - 0.84 by 0.5
     - 9.0
   * - vbn diode, NMOS at Lf
     - ``vbn_diode_off``
     - 0.42 by 0.5
     - 16.1
   * - Held-on NMOS (La)
     - ``la_off``
     - 0.42 by 14
     - 2.2
   * - Held-on PMOS (Lb)
     - ``lb_off``
     - 0.84 by 4
     - 3.2
   * - Added PMOS (Lc)
     - ``lc_off``
     - 0.84 by 4
     - 3.2
   * - Added NMOS (Ld)
     - ``ld_off``
     - 0.42 by 1
     - 9.6
   * - Decoupling of vbp, 4 PMOS fingers
     - ``decoupling_off``
     - 0.84 by 4 each
     - 3.2 each
   * - Decoupling of vbn, 4 NMOS fingers
     - ``decoupling_off``
     - 0.42 by 4 each
     - 4.2 each

The bench picks each device by its model and nets in the extracted ring, and refuses a netlist where any of the six single devices is missing or doubled, or where either node has no decoupling finger. ``bias_off`` takes every transistor whose four nets are all bias nodes or rails, which is the 14 devices above, and ``stages_off`` takes the other 51 transistors of the ring (the starved stages, the NAND and the output inverter) and keeps the bias cell's mismatch.

The bench runs the ring bench deck as ``bin/dawnring`` composes it, one ngspice thread a run, with the seeds that signoff uses. As drawn it gives the 30 samples of the signoff run above with identical post-script figures. With every transistor of the ring turned off (``all_off``, seeds 1 to 3, ``runs/bias-mismatch-all-off.csv``) it gives the tt corner's counts, with f(0 C) within 0.002 %, since the TSPC load keeps its own mismatch. The runs were ``tclsh benches/bias_mismatch.tcl -j 3`` (as drawn, Lc off, Ld off and both off), ``--variants bias_off --out runs/bias-mismatch-bias.csv`` (every transistor of the bias cell, whose four nets are all bias nodes or rails) and ``--variants all_off --seeds 1-3 --out runs/bias-mismatch-all-off.csv``, each at a5e397f on three cores. The rest of the bias cell and the stages were run by ``taskset -c 5,6,7 tclsh benches/bias_mismatch.tcl -j 3 --variants vbp_diode_off,vbn_diode_off,la_off,lb_off,decoupling_off,stages_off --out runs/bias-mismatch-parts.csv`` at commit 79f508e, which adds those variants to the bench on the same clone and changes nothing in the design (180 runs in 34 minutes). Seeds 1 to 3 as drawn, run again at 79f508e, gave the rows of ``runs/bias-mismatch.csv`` exactly, so the two sets of runs share one extraction. ``--from runs/bias-mismatch.csv,runs/bias-mismatch-bias.csv,runs/bias-mismatch-parts.csv`` wrote the summary ``runs/bias-mismatch-summary.csv`` of all eleven variants, with each change taken against the as-drawn sample of the same seed.

.. list-table::
   :header-rows: 1

   * - Mismatch off
     - Worst residual (C)
     - Residual sigma (C)
     - Least ratio
     - Ratio sigma
     - Bow sigma
     - Mean change of residual (C)
     - Mean change of f(0 C) (%)
   * - None (as drawn)
     - 0.76
     - 0.185
     - 1.212
     - 0.0116
     - 0.0118
     - 0
     - 0
   * - Lc
     - 0.76
     - 0.180
     - 1.212
     - 0.0116
     - 0.0118
     - 0.004
     - 0.0000
   * - Ld
     - 0.74
     - 0.195
     - 1.214
     - 0.0116
     - 0.0117
     - 0.073
     - 0.12
   * - Lc and Ld
     - 0.74
     - 0.194
     - 1.214
     - 0.0116
     - 0.0117
     - 0.070
     - 0.12
   * - vbp diode
     - 0.74
     - 0.206
     - 1.222
     - 0.0071
     - 0.0104
     - 0.083
     - 3.4
   * - vbn diode
     - 0.62
     - 0.132
     - 1.223
     - 0.0085
     - 0.0046
     - 0.162
     - 0.52
   * - La
     - 0.76
     - 0.176
     - 1.212
     - 0.0116
     - 0.0118
     - 0.061
     - 0.12
   * - Lb
     - 0.76
     - 0.186
     - 1.212
     - 0.0117
     - 0.0119
     - 0.056
     - 0.022
   * - Decoupling, 8 fingers
     - 0.76
     - 0.185
     - 1.212
     - 0.0116
     - 0.0118
     - 0.000
     - 0.0001
   * - Whole bias cell
     - 0.51
     - 0.114
     - 1.232
     - 0.0043
     - 0.0041
     - 0.169
     - 3.3
   * - Stages, bias cell kept
     - 0.67
     - 0.132
     - 1.215
     - 0.0109
     - 0.0090
     - 0.120
     - 0.93

Neither added device sets the spread at this point. Turning off Lc moves f(0 C) by 0.0004 % at most, and one seed's residual by 0.13 C where a count rounds the other way. Ld moves f(0 C) by 0.12 % on average (0.37 % at most) and a sample's residual by up to 0.31 C, but the sigmas of the residual, the ratio and the bow stay where they were. The bias cell as a whole does set most of the spread. With its 14 transistors turned off, the sigma of the bow falls to a third and that of the ratio to 0.0043, and f(0 C) moves by 3.3 % on average.

Inside the bias cell, the vbn diode sets the spread of the residual. With its mismatch alone turned off, the residual sigma falls from 0.185 to 0.132 C, the worst residual from 0.76 to 0.62 C and the bow sigma from 0.0118 to 0.0046, which is most of what the whole cell does (0.114 C, 0.51 C and 0.0041). It is the cell's smallest device and has the largest threshold sigma (16 mV), and its shift reaches the 24 footers of the four starved stages at once, whereas the footers' own shifts partly average out. The vbp diode sets the spread of the frequency instead. With it off, f(0 C) moves by 3.4 % on average, as much as with the whole cell off, its sigma over the samples falls from 3.8 % to 1.2 % (taken from the rows of ``runs/bias-mismatch-parts.csv``) and the ratio sigma falls to 0.0071, but the bow and residual sigmas stay (0.0104 and 0.206 C). La, Lb and the eight decoupling fingers set none of the spread. La and Lb move single samples' residuals by up to 0.26 C where a count rounds the other way, and the decoupling moves nothing. Note that a sigma over 30 samples is itself uncertain by about 13 %, so we do not read the changes of 0.01 to 0.02 C in the residual sigma of the vbp diode, La or Lb as effects.

The stages' own mismatch is the other part of the residual's spread. With the 51 transistors outside the bias cell turned off and the cell kept, the residual sigma is 0.132 C, and with the cell off and the stages kept it is 0.114 C. Added in quadrature these give 0.175 C against the 0.185 C as drawn. For the sizing study, the vbn diode's area (0.42 by Lf) is therefore the bias cell's one lever on the residual's spread, and the vbp diode's area the lever on the spread of f(0 C). We did not run a larger diode to confirm it.

Lc does so little because it hardly conducts. In an operating point of ``cells/ring_bias_mixed.spice`` at tt (a throw-away deck, not committed), vbp sits at 0.61 V at 0 C and 0.79 V at 100 C. Lc's source is then 1.0 to 1.2 V under its body on VDD, and it carries 2 fA at 0 C and 0.4 nA at 100 C against La's 3.6 and 2.9 uA. Ld carries 1.6 to 2.1 uA beside Lb's 4.7 to 5.0 uA. At this point the mixed bias is therefore mixed in its vbn branch only, and the sizing study should not expect Lc to move the pull-up current at lengths of 4 um.

We did not run the samples at the skewed corners, a diode or any other device with its area doubled, pairs of devices other than Lc with Ld, or the ring on the committed schematics at this point. The TSPC load keeps its own mismatch in every variant. The estimated mode is held against this ring's extracted figures in the design notes (Sensor ring: design notes, Estimated mode): at all five corners it is within 0.46 % in f, 0.0048 in the ratio, 0.0036 in the bow and 0.099 C in the residual, with the wiring model fitted on the split ring.

The design target of the sizing study
-------------------------------------

The sizing study of revision 3 (Sensor ring: design notes, Sizing study of revision 3) aims at a design target inside the specification: a residual of 1.2 C or less at every corner, a ratio of 1.20 or more at every corner and a resolution of 0.4 C per count or less at tt, after RC extraction. The chosen ring, the drawn mixed ring above, meets every row of the specification after extraction but not this target: its least ratio is 1.190 (sf), its worst residual 1.489 C (fs) and its resolution 0.433 C per count at tt. The target stays open in ``signoff/pending`` (``dawnring:study:sizing``) with these figures. Three attempts were made at it.

**First attempt: the estimated search of the revision-3 grid.** ``bin/dawnring optimise --mode estimated --bias split --budget 400 --seed 1 --target-ratio 1.2 --target-residual 1.2 --target-resolution 0.4 --guards runs/study/guards-%s.point --out runs/study/sizing-split.csv -j 2 --corner-jobs 5`` at commit ba0301e, and the same with ``--bias mixed`` into ``runs/study/sizing-mixed.csv``, 400 evaluations of each bias at the five corners. The records are ``runs/study/sizing-split.csv`` and ``sizing-mixed.csv``, read by ``tclsh benches/study_pick.tcl``. No point of the 800 meets the target, or even the guarded limits. 55 split and 72 mixed points meet the ratio target, 19 and 11 the residual target, and 3 and 3 the resolution target. The six that reach 0.4 C per count at tt each leave a worst residual of 1.70 C or more, and the two nearest the residual limit have ratios of 1.12 at sf. The best point against the target is the split ring S 7, fn 1, fp 1, Ln 0.4 um, fh 3, Lh 0.5 um, ff 5, Lf 0.5 um, La 10 um, Lb 2 um, with a ratio of 1.151 at sf, a residual of 1.163 C at fs and 0.490 C per count at tt in the estimated mode.

**Second attempt: the widened grid.** When the searches stood at about 320 evaluations each, their best points sat at S 5, the grid's fewest stages, and the split one at fh 4, its most header fingers, so the same search ran on the grid with S 3 and fh 5 and 6 added, 60 evaluations a bias (``--space wide``, ``runs/study/sizing-wide-split.csv`` and ``sizing-wide-mixed.csv``, commit 41116ac). No point of the 120 meets the target or even the specification's limits. Three of its three-stage rings reach the resolution target (0.20 to 0.29 C per count at tt) with residuals of 9 C or more, and the three best three-stage rings of each bias by F lose the ratio, 1.04 to 1.10 at sf.

**Third attempt: the nearest points on the extracted ring.** The five points nearest the specification's limits by F and the drawn mixed ring ran on the RC-extracted ring at the five corners and 100 samples at tt (``signoff sim signoff/sensor.toml ring --samples 100`` in clones of commits 90902a7 and 40f75b1 holding each point; ``runs/study/ring-nearest1.csv`` to ``ring-nearest5.csv`` and ``ring-mixed_s5-100.csv``; the table is in the design notes). After extraction none of the six meets the ratio target or the resolution target, and one meets the residual target: S 7, fn 1, Ln 0.4 um, La 8 um, with a worst residual of 1.15 C over the corners, which misses the ratio limit at sf (1.132) and the resolution in 20 of the samples. The best figure of each among them is a ratio of 1.195 at sf (S 5, fn 1, fp 2, Ln 0.75 um, La 10 um, which misses the residual limit at fs), that residual of 1.15 C, and 0.433 C per count at tt (the drawn mixed ring).

So on both grids every ring that reaches 0.4 C per count at tt in the estimated mode, nine in all, leaves a worst residual of 1.70 C or more. After extraction no point checked meets more than one of the three targets, and the one that meets the residual target misses the ratio limit itself. The target is left at the chosen ring's figures, and the sizing study's row stays in the list.
