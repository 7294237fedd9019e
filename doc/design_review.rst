Design review
=============

The plan was examined before design work from the requirements and the plan alone, by reading and hand calculation. Rows R1 to R9 come from that examination, with the missing model bin of R4 confirmed by a probe run. Rows R10 to R12 come from a second reading of the plan, and nothing was simulated for them. Rows R13 and R14 were found while the core was drawn and extracted. Row R17 was found by a schematic run of the seeded block, and the section Netlists and views of the arum-ladder architecture was changed for it. Rows R15, R16, R18 and R21 come from the second round of the design review of the architecture and are answered by pass 0 of ``arum size``. Rows R23 to R25 were found by the runs and tests of pass 0. Rows R20 and R22 come from the second round of the design review of the architecture and are answered by passes 1 and 2, and rows R26 to R29 were found while they were built and run. Row R19 comes from the second round of the design review of the architecture and is answered by the rebuilt encoder, and row R43 was found by the step bench on the extracted block. Rows R31, R32, R33 and R36 come from the third round of the design review of the architecture and are answered by the layout, the sign-off configuration, the sizing decks and the handling of tool faults, and rows R34, R35 and R37 to R42 from the same round are answered by passes 1 and 2 on one length pair at 15 points. A row whose part is not built yet says so in its last column, and its part stays on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 30 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - R1
     - The core draws 2 mA to 4 mA at mid-scale. On met1 rails fed from one end (25 Ω to 56 Ω) cells of adjacent codes, up to 25 columns apart in the Gray order, see 4 mV to 22 mV of different supply drop, which is 0.2 LSB to 1.0 LSB of DNL. A C-only extraction hides it.
     - serious
     - ``vddq`` and ``vss`` run on met4 and met5 over the row, at least 5 µm wide and fed at both ends, and ``tiq_core`` is extracted with ``parasitics = "rc"``. The DNL budget carries 0.05 LSB for supply drop.
     - ``tests/test_strap.py`` compares the strap resistance by hand with the RC extraction. The ``dc`` rows of ``signoff run`` hold the RC extraction of ``tiq_adc`` at every corner and temperature.
   * - R2
     - A bottom threshold held at 0.55 V cannot settle at ss, 125 °C (1.9 ns for the cell alone at 0.563 V). Holding every cell to 1 LSB of overdrive also rejects cells 2 to 4.
     - serious
     - Cell 1 takes the lowest threshold that meets its delay, each cell's delay is taken at its own overdrive in the step bench, and ``--fixed-range`` keeps the 0.55 V to 1.15 V comparison.
     - Passes 1 and 2 take each cell's delay at its own overdrive (32 - k LSB rising, k LSB falling) at ss, 125 °C, and Sizing references keeps the 0.55 V to 1.15 V comparison, in which cell 1 takes 3.66 ns. The step bench (``benches/step.sp``) runs on the RC extraction of ``tiq_adc`` at ss, 125 °C in ``signoff run`` and gives 2.869 ns for the falling step, over the settle row. Cell 1 reaches vdd/2 1.889 ns after the input edge in the extracted block (Full-scale step on SKY130), so the row stays on ``signoff/pending`` until cell 1 is sized again (row R43).
   * - R3
     - The 1 mV placement window is about 0.01 wide in the logarithm of the width ratio, so a random draw of four sizes rarely lands in it, and most Monte Carlo time goes to trials that already missed.
     - serious
     - The width ratio is solved per candidate by secant steps from the seed ratio, and corner and mismatch runs are spent only on placed candidates that meet delay.
     - Passes 1 and 2 of ``arum size`` solve the width ratio of every trial by up to three secant steps of DC sweeps of the whole cell at tt, 27 °C, and send only placed trials that meet delay to the other points and the mismatch runs. ``tests/test_passes.py::test_batch_with_a_cell_that_never_crosses_and_one_out_of_bin`` runs a batch through the stages. The seed solves the width ratio by ngspice iteration, ``tests/test_seed.py``.
   * - R4
     - A candidate that switches outside the sweep returns NaN, which stops the Optuna sampler, and a ``pfet_01v8_lvt`` below L = 0.35 µm has no model bin, which voids a whole batch netlist.
     - serious
     - Every size is checked against the kit's model bins before it enters a deck, and the ngspice runner raises a named error for a missing or garbled measure instead of a zero or NaN.
     - ``tests/test_spice.py`` (out-of-bin size, garbled line, missing measure, crashing deck). ``tests/test_passes.py::test_batch_with_a_cell_that_never_crosses_and_one_out_of_bin`` runs a batch of passes 1 and 2 in which one trial never crosses (a finite placement violation taken at the sweep end) and one has no model bin (a failed trial), and the batch goes on.
   * - R5
     - When no trial of cell 1 meets delay, the least-violating trial is picked on violations in mixed units, and an inner grid on the nominal line loses code 1 or gives -0.64 LSB of DNL.
     - serious
     - Inner cells are placed on the line through the end cells as built, and infeasible trials are ranked by violations in the fixed order placement, corner tracking, mismatch, delay, footprint.
     - ``tests/test_optimizer.py`` (least area and least violation on unequal inputs in both orders, the fixed order deciding among infeasible trials, a cell in which every trial misses delay), and the endpoint lines of the sized block in Sizing on SKY130.
   * - R6
     - Flavoured devices drawn with the plain generators fail LVS, and LVTN and HVTP implants of abutted columns of different flavours break width and spacing rules.
     - serious
     - Each device is drawn with its own flavour's generator, and implant edges stay inside the column with half the spacing at each side.
     - ``tests/test_layout.py``: DRC and LVS of cells 1 and 31 with lvt and hvt devices, and of a two-flavour abutment.
   * - R7
     - ``t16`` read at two logic thresholds, by pin ``d4`` and by an XOR, gives stray codes of 31 near T16, so T31 is taken at 0.85 V and range, DNL and INL all fail.
     - serious
     - Every Gray bit is regenerated by a ``buf_2``, T1 and T31 come from the stable runs of codes 0 and 31, and out-of-sequence points are printed.
     - ``tests/test_measure.py`` (a planted stray point and a planted sparkle). The buffered Gray bits are in ``arum/encoder.py`` and in the LVS of ``tiq_adc`` in ``signoff run``. The DC bench figures on the extracted block are on the ``dc`` rows of ``signoff run``.
   * - R8
     - The fault patches change source files, but signoff judges built files, so without a rebuild no fault is caught. A met2 strap from ``t15`` to ``t16`` would cross 22 columns.
     - moderate
     - Every fault entry carries ``build = "make netlist layout"`` with relative paths, and the short joins ``t15`` and ``t17`` in adjacent columns 8 and 9. The Makefile runs the package from the tree it stands in.
     - The ``thermometer_short`` and ``poly_spacing_cut`` entries of ``signoff run``. The ``mid_pfet_half`` entry halves the sized pfet of cell 16 from two 2.28 µm fingers to one, and ``spec:dnl`` catches it with 1.11 LSB to 1.57 LSB at all nine points.
   * - R9
     - The core draws 2 mA to 4 mA at mid-scale by hand estimate, against the 1 mA stretch row.
     - moderate
     - None for the binding rows, because the delay and mismatch limits both raise the current. The stretch row is measured and printed.
     - The ``idd_mid`` stretch row of ``signoff run``. With the seed sizes the core draws 0.21 mA at tt, 27 °C and at most 0.62 mA (ff, 125 °C), far below the estimate, because the weak device of every seed cell has the least width.
   * - R10
     - The d0 expression of the plan is still a serial chain, so on the rising step ``t24`` passes an ``and2b``, a ``buf_2`` and four ``xor2``. At 0.16 ns a gate that path takes 2.06 ns with a 0.9 ns cell, over the 2 ns settle row.
     - serious
     - d1 is formed as (g1 xor g2) xor (g3 xor g4), and each cell's delay limit is the settle budget less the simulated encoder delay from its own thermometer input.
     - The encoder was rebuilt for row R19, and no Gray bit now passes more than two XOR gates to ``d0``. ``tests/test_netlist.py`` counts the gates from t1, t31 and t15 to ``d0``, and Encoder delay gives 1.474 ns for the slowest event on the RC extraction. The delay limit of each cell from its own encoder path is not built yet (``arum size``, row R27).
   * - R11
     - The crossing list never runs fast transistors with high R and C, which is the worst case for the supply straps (highest current and highest strap resistance).
     - moderate
     - The crossing study adds ff with high R and C, ss with low R and C, and ff at 125 °C and 1.62 V, on the extracted DC and step benches.
     - ``make crossings`` on commit 2cf4de7 (Crossings outside the sign-off corners) runs the DC ramp and the encoder delay bench with every extracted resistor scaled. At ff, 125 °C with R x 1.179 the worst DNL is -0.434 LSB and INL -0.566 LSB, and at ff, 125 °C and 1.62 V -0.338 LSB and -0.583 LSB. The step bench and the capacitor corners are not run (``arum:crossings``).
   * - R12
     - Pass 1 of the sizing asks for 0.53 V of range with cell 31 capped at 1.15 V, while cell 1 meets its delay only near 0.63 V, which leaves 0.52 V. A smaller LSB also slows cell 1 further.
     - serious
     - Cell 31 may go above 1.15 V, up to the highest threshold that meets its delay and mismatch limits, and both end cells are solved together with the LSB they give at ss, 125 °C as overdrive.
     - Pass 0 placed the window where the slower end cell is fastest, 0.63 V to 1.18 V, and pass 1 sized each end cell to its end of that window with its delay at 1 LSB of overdrive at ss, 125 °C. Cell 1 takes 1.23 ns and cell 31 0.72 ns in Sizing on SKY130, and the sign-off run gives 0.5545 V of range at tt, 27 °C.
   * - R13
     - The plan puts sizes on a 5 nm grid, but the kit's device generator draws L and the width of each finger on a 10 nm grid. A seeded nfet of 0.435 µm was drawn 0.44 µm, 1.15% off, past the 1% that LVS allows.
     - serious
     - The sky130 kit takes a 10 nm grid for L and for the width of each finger, and the seed steps widths finger by finger on it. Every command refuses a sizes file with a finger width or L off that grid before it writes anything.
     - ``tests/test_layout_errors.py`` (``test_size_off_the_generator_grid_is_refused``, a size off the grid stops ``arum layout`` with exit 2), ``tests/test_spice.py`` (a finger off the grid is refused), and LVS of ``tiq_core`` in ``signoff run``.
   * - R14
     - The RC extraction keeps one labelled point of each supply port, so the benches see each strap fed from one end, with four times the far-end drop of a feed at both ends. At 3 mA and 0.54 Ω end to end that is about 0.8 mV on each rail, close to the 1 mV supply-drop item.
     - moderate
     - None in the layout, which is fed at both ends with a labelled pin piece at each end. The extracted benches are pessimistic, and the DNL rows are judged on them.
     - The ``dc`` rows of ``signoff run`` on the RC extraction of ``tiq_adc``.
   * - R17
     - Schematic netlists gave a device of several fingers as one instance with ``nf`` above 1. ngspice picks the model bin of such an instance by the width of one finger only under ``ngbehavior=hsa``, and the sign-off configuration unsets hsa, so the bin followed the total width. A schematic run of the seeded block at tt, 27 °C gave 0.4525 V of range, 2.75 LSB of DNL, 7.9 LSB of INL and 3 missing codes, against 0.599 V, 0.115 LSB, 0.096 LSB and none with hsa.
     - serious
     - Every netlist that the project writes holds one instance for each finger with ``nf=1`` (``ng=1`` on SG13G2), as the extraction does.
     - ``tests/test_schematic_span.py`` runs ``tests/cases/span/dc_span.sp`` (``tiq_adc`` from 0.78 V to 1.08 V in 0.25 mV steps, transitions T13 to T27, with two to four pfet fingers in cells 22 to 27) by ``signoff sim`` at tt, 27 °C with hsa unset. Against the extraction without resistance (``tests/cases/span/span_c.toml``) the schematic agrees to 0.00 mV at all 15 transitions, where the netlist with ``nf`` above 1 was 5.25 mV off at T22 and 12.5 mV off at T23. Against the RC extraction (``tests/cases/span/span_rc.toml``) it agrees within 0.51 mV from T13 to T19 (0.78 V to 0.92 V). T21 to T25 sit 1.25 mV to 1.75 mV above the schematic, because the RC extraction holds the contact columns of every source and drain, which the schematic netlist leaves out for LVS (row R33 of the Design review of the architecture, third round), and when the case was written also the single via on the core's ground (row R32 there). That case is marked as an expected failure in the test and is a listed miss in the ``arum:size:sky130`` row of ``signoff/pending``. LVS of ``tiq_core`` and ``tiq_adc`` in ``signoff run`` passes with the per-finger netlists.
   * - R15
     - Cells of two device families side by side drift apart over the corners. The seeded block changes length or flavour at codes 6, 14 and 25 and gives 1.58 LSB of DNL and 4.57 LSB of INL at ss, -40 °C after extraction.
     - serious
     - Every cell uses one family, which is one nfet flavour at one length and one pfet flavour at one length, chosen by simulation. Pass 0 of ``arum size`` scans 320 families (two nfet and three pfet flavours, lengths from each flavour's least L to 0.5 µm in 50 nm steps) at the 15 points and keeps the windows whose worst INL is at most 0.85 LSB and worst DNL at most 0.35 LSB. The committed block uses ``nfet_01v8_lvt`` and ``pfet_01v8_lvt``, both at L = 0.4 µm, in all 31 cells.
     - Pass 0 of ``arum size --kit sky130 --trials 128`` in Sizing on SKY130: 209 of 3498 windows pass at the 15 points. ``tests/test_window.py`` checks the DNL and INL arithmetic by hand, and ``tests/test_scan.py`` compares the interpolated thresholds with the drawn cells at ss, 125 °C within 1 mV. On the block sized in one family at one length pair, the ``dc`` rows of ``signoff run`` on commit 2cf4de7 give at most 0.375 LSB of DNL, 0.808 LSB of INL and no missing code at the 15 points.
   * - R16
     - In the ``nfet_01v8_lvt``/``pfet_01v8_lvt`` family a window that starts near 0.53 V gives cell 1 a width ratio near 75, and it takes 5.8 ns at ss, 125 °C with 1 LSB of overdrive.
     - serious
     - Both end cells of every passing window are simulated at ss, 125 °C with 1 LSB of that point's overdrive into ``and2b_1`` and 5 fF, and the window whose slower end cell is fastest is chosen among those with at least 0.53 V of range at tt, 27 °C.
     - The run of pass 0 chose ``nfet_01v8_lvt`` 0.3 µm with ``pfet_01v8_lvt`` 0.35 µm and 0.63 V to 1.18 V, with end cells of 1.38 ns and 0.87 ns. The window of the probe runs, 0.77 V to 1.32 V at 0.5/0.35 µm, gives 1.34 ns and 1.33 ns but 1.363 LSB of INL in ``arum size --family nfet_01v8_lvt:0.5:pfet_01v8_lvt:0.35 --fixed-range 0.77:1.32``, so it is not taken. ``tests/test_window.py`` tests the pick in both orders, and ``tests/test_size.py`` the overdrive and edge of each end cell. The step bench is not built yet.
   * - R18
     - A uniform 4 mV sigma limit with a cap on each cell's footprint makes the end cells infeasible by construction, and a mismatch-first ranking breaks the core area row.
     - serious
     - The mismatch coefficient of each cell position is measured from 40 fixed-seed runs at two sizes, and the 3% yield budget (the summed swap probability of the 30 neighbour pairs) is split to minimise the summed gate area. The footprint of the predicted sizes is taken from the cell template and checked against 2790 µm², with no cap on one cell.
     - The run of pass 0: sigma limits of 3.69 mV to 5.01 mV, 167.9 µm² of gate, and 1506.1 µm² of columns, so the two hold together. ``tests/test_budget.py`` has the swap probability against a hand calculation at one sigma, unequal coefficients in both orders and a case just past 3%. ``tests/test_size.py`` compares the footprint of the seed sizes with the signed-off core (1424.5 µm²), and the swap sum from the seed sizes' sigmas (4.10 a run) with the 4.95 missing codes a run of the 40 Monte Carlo runs of ``signoff run``. On the sized block the ``mc_no_missing`` row gave 36 of 40 runs without a missing code with the first encoder, exactly at the limit, and 38 of 40 with the rebuilt one (``.ci/run`` on commit c9776d7), and the ``core_area`` row 1632.1 µm².
   * - R19
     - The first encoder took 2.522 ns from t6 rising to ``d0`` on its RC extraction at ss, 125 °C (``and2b_1``, ``or4_1``, ``buf_2`` and three ``xor2_1``), and more than 1.3 ns from every input, against 0.60 ns in the timing budget. The plan gives 2.87 ns for the same path. The encoder delay bench of this project, with 10 fF on each output as the bench definition asks, gives 2.522 ns, and the same bench with 20 fF on each output, run once outside the project, reproduces the plan's figures within 2% on the rising events and 4% on t1 falling, so the plan's probe most likely carried twice the load. The bench's figure stands. With end cells of 1.1 ns to 1.5 ns the settle row misses by about 1 ns.
     - serious
     - The encoder was restructured in four recorded attempts: ``nand2b_1`` terms, NAND trees with the terms of t1 and t31 at the last gate of g0, ``xor3_1`` for the binary bits, no OR gate or Gray-bit buffer in any path, and stronger cells on the g2, g3 and g4 nets. The best, kept, takes 1.474 ns at its slowest event (t24 falling) and 0.692 ns from t1 falling. The 0.60 ns item is out of reach with these cells, because the parity of five Gray bits needs two XOR levels for some of them and each ``xor3_1`` stage takes 0.4 ns to 0.6 ns on the extraction. It stays on ``signoff/pending`` as ``arum:encoder:delay`` with its best figure.
     - ``make encoder-delay`` (Encoder delay, every input on both edges, before and after), the attempts table of Thermometer-to-binary encoder, ``tests/test_netlist.py`` (every code, one bubble on at most one Gray bit, gate counts to ``d0``), DRC and LVS of ``tiq_encoder`` and ``tiq_adc`` in ``signoff run``, and the ``settle`` row of ``signoff run`` (2.869 ns at ss, 125 °C).
   * - R21
     - A length band of -20% around 0.35 µm reaches 0.28 µm, under the least L of ``pfet_01v8_lvt``, so about a quarter of the trials would have no model bin.
     - moderate
     - Every scanned length starts at the flavour's own least L, and every sample is checked against the kit's model bins before it enters a deck.
     - ``tests/test_scan.py`` (the lengths of each flavour, and every sample of the ``pfet_01v8_lvt`` families in bin). ``tests/test_passes.py::test_length_band`` draws the band of passes 1 and 2 for ``nfet_01v8_lvt`` at 0.3 µm and ``pfet_01v8_lvt`` at 0.35 µm and finds every length on the grid and in bin, and one step under the pfet band refused.
   * - R23
     - ``pfet_01v8_hvt`` at L = 0.5 µm in its 0.42 µm to 0.55 µm bin (``phighvt_model.45``) has no operating point at ff, 27 °C and ff, 125 °C, and one such inverter stops a deck of sixteen families.
     - moderate
     - A failed scan deck is run again in halves, by family and then by stretch of one finger count and bin, and a stretch that still fails is left out of its family at every point and listed in the sizing report.
     - ``tests/test_scan.py::test_a_segment_without_an_operating_point_is_left_out``, and the 32 stretches listed in Sizing on SKY130.
   * - R24
     - The scan takes the shorted inverter's operating point as the threshold, but ``t`` crosses vdd/2 only when ``mid`` sits at the second inverter's own input for vdd/2, so the cell switches about (Vm - vdd/2)/A² below Vm. In the window 0.78 V to 1.33 V of ``nfet_01v8_lvt`` 0.5 µm with ``pfet_01v8_lvt`` 0.35 µm at ss, 125 °C this is -0.3 mV at cell 1 and -3.7 mV at cell 31, 0.2 LSB.
     - moderate
     - None in pass 0, because the offset grows smoothly from cell to cell and the endpoint line takes up most of it. Passes 1 and 2 place every cell with DC sweeps of the whole cell.
     - ``tests/test_scan.py::test_interpolated_thresholds_against_the_cells_at_half_supply``, a listed miss marked as an expected failure, and the ``arum:size:sky130`` row of ``signoff/pending``.
   * - R25
     - At the least size the stronger device of a cell near equal widths moves on the 10 nm grid by about 1% of its width, so its threshold can sit up to 2 mV from the placed value (cell 6 of the window above, 0.424 µm drawn as 0.42 µm).
     - moderate
     - None in pass 0, whose figures are those of the interpolation. Passes 1 and 2 size both devices up and place each cell by simulation within 0.05 LSB.
     - ``tests/test_scan.py::test_interpolated_thresholds_against_the_drawn_shorted_inverters`` compares at each cell's drawn width ratio.
   * - R20
     - Inner cells are sized in order against the cell below, so code 30, between cells 30 and 31, is never held to the neighbour limit. Cells 29 and 30 at 0.25 LSB and 0.55 LSB above the line pass both limits while code 30 is 0.45 LSB wide, a DNL of -0.55 LSB.
     - serious
     - Pass 2 holds cell 30 against cell 31 as well as against cell 29, with the same step limit of 0.35 LSB at every point.
     - ``tests/test_passes.py::test_last_code_width_is_held_by_cell_30`` builds that case at all nine points and must refuse it, while the goal without cell 31 passes it.
   * - R22
     - The straps were sized for 3 mA along 220 µm. Cells sized for mismatch draw more, so the 1 mV supply-drop item could grow to several millivolts.
     - moderate
     - ``arum size`` measures every cell's current at mid-scale at ff, 125 °C and gives the least strap width for 1 mV between any two columns of the row as drawn, with met4 and met5 in parallel, fed at both ends. ``arum layout`` stops when the drawn straps are narrower than that.
     - ``tests/test_strap_width.py`` (the drop against hand values for uniform and single-column loads, unequal loads in both orders, and the least width just meeting 1 mV), ``tests/test_strap.py`` (the drawn strap resistance by hand against the RC extraction), and the strap figures of Sizing on SKY130.
   * - R26
     - The kit's device generator names a cell by a short hash of its parameters. In one Magic run ``pfet_01v8_lvt`` W 3.45 µm in 2 fingers and W 3.46 µm in 6 fingers, both at L 0.38 µm, got the same name, Magic kept the first, and the second was read with the first's drawing. The first full run of passes 1 and 2 stopped there after 44 minutes.
     - moderate
     - ``arum layout`` refuses two devices of one name in a run. The footprint stage of ``arum size`` draws a batch again one trial a run when its Magic run fails, and a trial that still fails is a failed trial with the message kept.
     - The second full run of ``arum size --kit sky130``, which drew every footprint. No test plants the collision.
   * - R27
     - No encoder delay table exists yet, so a cell's delay limit cannot be the settle budget less its own encoder path less 0.15 ns.
     - moderate
     - Each cell's limit on each edge is now 2.0 ns less its own encoder path from the encoder delay table (``make encoder-delay``) less 0.15 ns, and the end-cell item of the timing budget holds only where no table exists.
     - ``tests/test_passes.py`` (``test_encoder_limits``, ``test_delay_limit_of_each_edge`` just past and inside each edge's limit, and the limit without a table), and the delay column of Sizing on SKY130.
   * - R28
     - Pass 2 sizes every cell in parallel, because each cell's measures do not depend on the cell below. The sampler is therefore told the step against the endpoint line at the cell below, not against the cell below as built, which is known only when that cell is finished.
     - minor
     - The pick of each cell waits for the cell below and judges every trial against it as built, so the chosen trial meets the step limit against the real neighbour or the cell is named as infeasible. Telling the line keeps the study independent of run order, so the same seed gives the same sizes.
     - ``tests/test_size.py::test_the_same_seed_gives_the_same_sizes``, and the tracking column of Sizing on SKY130.
   * - R29
     - The mismatch sigma of a trial comes from 40 copies in one fixed-seed run, which is good to about 11%, so a trial near its limit can pass or fail by the draw.
     - moderate
     - Each study starts from the pass 0 size and from the same with 1.5 times the area. The yield is scored on the signed-off block by the 40 Monte Carlo runs of ``signoff run``, not by the sizing's own sigmas.
     - The ``mc_no_missing`` row of ``signoff run`` on the sized block.
   * - R30
     - The RC extraction puts the diffusion and contact resistance of each device's source and drain in series with it, 640 Ω at the 0.62 µm pfet of cell 1 and 225 Ω at the 0.57 µm nfet of cell 31, about inversely with the width. The sized cells draw up to 0.3 mA each, so an operating point of the extracted ``tiq_core`` at tt, 27 °C with ``vin`` at 0.85 V puts 8.9 mV across one such resistor. The extracted thresholds sit 0 mV to 13 mV above those of the sizing's decks at ff, 125 °C and up to 9 mV at tt, 27 °C, most in cells 11 to 16, which raises the worst INL from 0.77 LSB in the sizing to 1.06 LSB at ff, 125 °C, over the INL row. The figures are from the sign-off of the first sized block and the runs on its RC extraction recorded with it in commit d82a47d, before the supply feed was mended. The extraction of that block also held the single via2 on the core's ``vss`` of row R32, which put 3.7 Ω in series with all 31 cells and lifted the nfet sources of the mid cells 7.6 mV to 7.9 mV against the end cells at ff, 125 °C. Row R33 measured the contact columns as the cause of the rest.
     - serious
     - The sizing decks now carry the series resistance of each column (row R33), and the supply feed was mended (row R32), after which INL is 0.847 LSB at ff, 125 °C on the same sizes. The committed sizes were placed without the resistors and are sized again by the next change.
     - ``tests/test_contact_columns.py``, and the inl row of ``signoff run``.
   * - R31
     - At the skewed corners sf and fs, neighbouring cells of different lengths or model bins move apart. Code 10 sits between cell 10 (pfet 2.32/0.35 µm) and cell 11 (pfet 3.72/0.55 µm, another bin), and its DNL is -0.799 LSB at sf, -40 °C, +0.543 LSB at fs, 27 °C and +0.728 LSB at fs, 125 °C after RC extraction, while the nine locked points stay within 0.5 LSB.
     - serious
     - ``signoff/tiq_sky130.toml`` adds the corners ``sf`` and ``fs`` at 1.8 V, so the dnl, inl and missing-code rows hold at 15 points. All 31 cells now use one nfet length and one pfet length (``nfet_01v8_lvt`` and ``pfet_01v8_lvt`` at 0.4 µm), and the block was sized again at the 15 points. On its RC extraction the worst DNL is 0.375 LSB at ff, 125 °C and the worst INL 0.808 LSB at sf, -40 °C (``signoff run`` on commit 2cf4de7), so the dnl row is met, and the ``mid_pfet_half`` fault, re-drawn on cell 16's new pfet, is judged on it again.
     - The ``dc`` rows of ``signoff run`` at sf and fs. DC transfer of the SKY130 quantizer gives all 15 points from ``signoff sim`` on commit 8c0a31c.
   * - R32
     - ``tiq_adc`` fed the core's ``vss`` from a met2 strip at its left edge through one via2, 3.7 Ω in series with all 31 cells. At ff, 125 °C the nfet sources of the mid cells rose 7.6 mV to 7.9 mV against the end cells, which was most of the INL miss of 1.058 LSB.
     - serious
     - ``vss`` and ``vddq`` are met4 pins on the core's straps, and the encoder's ground reaches the ``vss`` strap by its own via2 and via3 stack. By hand the strap from the pin to the last columns is 0.447 Ω (``vss``, 132.9 µm) and 0.440 Ω (``vddq``, 131.0 µm); the RC extraction gives 0.506 Ω and 0.510 Ω. INL is now 0.847 LSB at ff, 125 °C and within 1 LSB at all 15 points.
     - ``tests/test_feed.py`` compares both figures on the built block within 15% or 0.1 Ω, which a single via4 cut (0.38 Ω) exceeds, with hand-made extractions that hold one extra via, a garbled resistor and pieces outside the strap. The inl row of ``signoff run``.
   * - R33
     - Each source and drain column has one column of licon cuts, 185 Ω (n+) or 585 Ω (p+) a cut, which the kit's transistor models do not hold. A 0.62 µm pfet sees 641 Ω, and the sizing decks had none of it (row R30). The GDS that ``signoff extract`` reads gives 1.81 to 2.86 times the resistance of the generator's own view at an end column with an even number of cuts (cell 13 nfet: 91.2 Ω against 32.0 Ω), and 0.99 to 1.00 times elsewhere.
     - serious
     - The sizing, seed and verify decks carry one resistor a column from the cut count that the generator draws, plus diffusion, mcon and metal1, and the LVS netlists stay without them. Pass 0 lumps the columns of an ``m`` instance. The deck value is within 2% of the ``.mag`` route in every column of cells 1, 13, 14, 16 and 31 (Contact resistance by extraction route). The sign-off judges the GDS route, so the end columns of even cut count carry up to 2.9 times the resistance that the sizing places the cells with. The dnl misses at sf and fs sit at code 10, between cells of different lengths (row R31), and no run has yet shown a row missed by the route difference alone, so no row carries a 'tool:' reason.
     - ``tests/test_contacts.py`` checks the cut rule against the GDS of generated devices, ``tests/test_contact_columns.py`` the threshold of a cell with odd cut counts from the decks against its RC extraction at tt, 27 °C and ff, 125 °C within 0.5 mV, and ``make contact-routes`` writes the comparison of both routes.
   * - R34
     - The end cells' delay bench took its levels from pass 0's interpolated thresholds, so cell 1 saw 1.29 LSB of overdrive and cell 31 1.52 LSB. Cell 1 was reported at 1.23 ns, inside the 1.25 ns item, and takes 1.46 ns at 1 LSB past its own threshold.
     - serious
     - Each batch runs a DC sweep at ss, 125 °C before its transient, and the transient steps between the step bench's own levels, T1 - 1 LSB + 1 mV and T31 + 1 LSB. In pass 1 the cell's own end of the span comes from its own threshold at that point, and the other end from the window.
     - ``tests/test_passes.py`` places an end cell's own threshold either side of the interpolated one, for cell 1 and cell 31, and checks the levels, and judges delays just past and just inside each edge's limit. Sizing on SKY130 gives each cell's delay beside its limit.
   * - R35
     - The yield split assumed a step of 1 LSB for every pair and took each sigma from 40 copies. Placement within 0.05 LSB still leaves steps 0.1 LSB apart, a step of 0.9 LSB turns the 3.00% split into 8%, and the least-area pick favours sigmas that came out low. The first sized block predicted about 0.6 runs in 40 with a missing code.
     - serious
     - A cell's mismatch limit is the largest sigma that keeps each pair it closes within that pair's share of the budget at the step as placed at tt, 27 °C, against the cell below as built (and cell 31 for cell 30). Sigma comes from at least 200 copies in one deck. The sizing ends with the predicted share of runs with a missing code and, with ``--mc``, the Monte Carlo of the sized schematic beside it.
     - ``tests/test_budget_placed.py`` (unequal steps in both orders, a sum just past 3%, and the committed sizes' prediction against the sign-off's 40-run count within a binomial interval that sigma times 2 or divided by 2 leaves), ``tests/test_passes.py`` (the allowed sigma by hand, the tighter of two pairs in both orders, a swapped pair). On the re-sized block the sizing predicts 0.78 runs in 40 with a missing code, its own Monte Carlo of the schematic gave 39 of 40 clean, and the sign-off's Monte Carlo on the RC extraction gave 39 of 40 (``signoff run`` on commit 2cf4de7).
   * - R36
     - A missing ngspice, a run past its guard time or a Magic time-out was folded into the result. Pass 0 exited with 1 and 'no window meets the INL and DNL limits' and listed every stretch as without an operating point, and passes 1 and 2 counted failed trials, so the sizes depended on the speed of the machine.
     - serious
     - A tool fault (ngspice or Magic missing, killed, silent, past its hang guard, or a model library that cannot be opened) stops every command with exit 3 and one line that names the run and its folder, and nothing is written. ngspice's own failure lines still count against the stretch or trial.
     - ``tests/test_tools.py`` runs ``arum size --pass 0`` and a pass 2 batch with ngspice off PATH, silent, killed and past a hang guard shortened by the test, and ``arum layout`` with Magic missing, hung, silent and killed, each exit 3.
   * - R37
     - The delay transient of a batch ran before its DC sweep at ss, 125 °C, so a candidate's own threshold there was not known when its delay was measured.
     - serious
     - The DC sweep at ss, 125 °C is the second stage of every batch, ahead of the transient.
     - As for R34, and ``tests/test_passes.py::test_only_trials_within_the_delay_limit_go_on``.
   * - R38
     - Every cell's falling step ended at T1 - 1 LSB, so cell 2, placed 0.65 LSB above cell 1 at ss, 125 °C, saw 1.65 LSB rather than 2 LSB, and the step bench's T1, found on a 1 mV grid, can leave cell 1 1 mV short of 1 LSB.
     - serious
     - The sizing steps between T1 - 1 LSB + 1 mV and T31 + 1 LSB at ss, 125 °C of pass 1's end cells, the levels the step bench gives each cell in the worst case of its grid.
     - ``tests/test_passes.py::test_bench_span_from_the_end_cells``. The comparison of the step bench with cell delay plus encoder delay at one point is not built (row R43).
   * - R39
     - The plan added sf and fs to the sign-off while the kit module, pass 0's filter, pass 1's endpoint lines and pass 2's later stage ran at nine points.
     - serious
     - The kit's corners hold sf and fs, so every pass, the sizes file and the report run over tt, ss, ff, sf and fs at -40, 27 and 125 °C. A short scan with ``--points`` is refused for passes 1 and 2.
     - Sizing on SKY130 gives the pass 0 table and the cell table over 15 points. ``tests/test_sizes.py`` reads and writes the 15 threshold columns.
   * - R40
     - ``--mc 40`` set the copies behind every candidate's sigma, so each sigma had an 11% standard error and the pick favoured low draws.
     - serious
     - ``--copies`` (at least 200, else exit 2) sets the copies, and ``--mc`` is the count of the whole-block Monte Carlo at the end. Pass 0's coefficients also come from ``--copies`` copies.
     - ``tests/test_size.py`` refuses ``--copies 199`` with exit 2 and prints the Monte Carlo count beside its prediction.
   * - R41
     - With per-cell delay limits from the encoder table, a cell on a slow encoder path may have no trial that meets delay, and with delay ranked ahead of footprint the least-violation pick would drift to the 80 µm bound.
     - serious
     - Among trials that miss, placement, tracking, mismatch and footprint rank first, then gate area, then delay. A batch in which no placed trial meets its delay goes on whole to the other points and the mismatch copies, so such a cell is still sized on its other limits, and its delay shortfall is reported.
     - ``tests/test_optimizer.py::test_every_trial_misses_delay_and_the_wider_one_is_faster`` and its neighbours, ``tests/test_passes.py::test_a_batch_that_misses_the_delay_limit_goes_on_whole``.
   * - R42
     - Pass 1 still searched lengths while the plan fixed them, and ``arum verify`` bisected decks without the contact resistors that set the sized thresholds.
     - moderate
     - Passes 1 and 2 search the total width only, at the family's lengths. Verify's decks carry the same contact-column resistors as the sizing decks.
     - ``tests/test_passes.py::test_the_search_holds_the_family_lengths``. ``arum verify --kit sky130`` on commit 2cf4de7 places every cell of the re-sized block within 0.5 mV of the sizes file (worst cell 29, -0.018 mV).
   * - R43
     - The cell delay bench of ``arum size`` simulates the schematic cell into ``and2b_1`` and 5 fF. In the extracted block sized on one length pair, cell 1 reaches vdd/2 2.110 ns after the falling step, against 1.653 ns in that bench at the step's own levels, and cell 31 1.856 ns against 1.462 ns on the rising step (``signoff run`` on commit 2cf4de7; the block before gave 1.889 ns against 1.460 ns and 1.187 ns against 0.818 ns). The bench has neither the contact resistance of the narrow devices nor the drawn ``t`` line, and the encoder now loads each cell with a ``nand2b_1`` or ``inv_4`` input, so every delay of the sizing is judged about 0.4 ns too fast at the end cells.
     - serious
     - None in this change. The cell delay bench must carry the contact resistance of review row R33 of the Design review of the architecture (third round), the cell's own encoder input and the extracted load of its ``t`` line, and its figure must be compared with the block at one point. It is listed in the ``arum:size:sky130`` row of ``signoff/pending``.
     - Full-scale step on SKY130 compares the cell bench, the encoder table and the block. The ``thermometer_fall_ns`` and ``thermometer_rise_ns`` figures of the step bench in ``signoff run`` give the block's side.
   * - R44
     - A short ``arum size`` run with ``--output`` in a scratch folder rewrote the committed sizing report, the README's seed flow replaced the sized ``designs/sky130/sizes.csv`` with seed sizes, ``--sizes`` without ``--cell`` was ignored, and an output that could not be written was found after the ngspice runs.
     - moderate
     - Every output is checked before the first ngspice run. The committed sizes and report are written only by the command on their first line, a partial run writes its report beside ``--output``, ``--sizes`` without ``--cell`` exits 2, and ``arum seed`` does not replace sizes that ``arum size`` wrote unless ``--replace`` is given.
     - ``tests/test_size_outputs.py``.
   * - R45
     - A window outside the family's reach was placed at the nearest segment end and ran through pass 1, and ``--fixed-range 0.1:0.2``, ``--range -0.2:2.5`` and ``--width-only`` with ``--cell`` were refused late or by another option's message.
     - moderate
     - A held window outside the family's reach exits 2 after pass 0's scan and before pass 1, naming the window and the reach. ``--range`` outside the rails, a NaN width and ``--width-only`` with ``--cell`` are refused by their own names before any run.
     - ``tests/test_size_outputs.py``.
   * - R46
     - A negative mid-scale current was clipped to 0 and fed the strap width, a threshold beyond its sweep was written to the sizes file as the sweep end, and ``arum layout`` skipped the strap check on a sizes file without sized columns.
     - moderate
     - A negative current exits 1 with the cell and point. The chosen trial's thresholds are measured again from 0 V to the supply when one lies beyond its sweep, and the sizes file never holds a sweep end. ``arum layout`` measures the mid-scale current at ff, 125 °C when the file holds none (0.560 mA on the seed case, 0.13 µm of strap needed) and checks the straps.
     - ``tests/test_measured.py``, ``tests/test_layout_straps.py``.
   * - R47
     - Single-line changes to the limits and picks of the window, the passes, the footprint, the mismatch coefficient, the point parser and the cell delay passed the fast tests of their files.
     - moderate
     - Each limit has a case just past it and each pick a case in both orders. Every listed change was planted in a scratch copy and fails at least one of the new tests, and the cell delay is held to the sizing report within 5%.
     - ``tests/test_window.py``, ``tests/test_passes.py``, ``tests/test_mismatch.py``, ``tests/test_scan.py``, ``tests/test_size_exits.py``, ``tests/test_celldelay.py``, ``tests/test_report.py``.
   * - R48
     - The sized thresholds away from tt, 27 °C and the cell delay were compared with no second calculation.
     - moderate
     - A cell's threshold at sf, -40 °C and at ss, 125 °C is bisected with ``.op`` runs in decks written by the test, and the end cells' delays at ss, 125 °C are compared with a direct transient of the cell schematic, each tight enough that a wrong corner, a factor of 2 or a swapped edge fails.
     - ``tests/test_second_calculations.py``.
   * - R49
     - The DC ramp swept 0.3 V to 1.5 V in 0.25 mV steps at every sign-off point, 4801 points a run, of which about half lie outside the codes. On two cores the sign-off took 71 min and CI as a whole more than 60 min.
     - moderate
     - The ramp runs a 2 mV sweep over the whole span, the coarsest that the plan allows, and a 0.25 mV sweep from 10 mV below the last coarse point at code 0 to 10 mV above the first at code 31. The post script takes every figure from the fine points and fails on a coarse code outside the fine span that differs from its end code and on a fine sweep that ends within 10 mV of T1 or T31. Coarse points inside the fine span are not compared with it, because in the CI run of 7a3904c a coarse point that landed on a transition of Monte Carlo sample 27 decoded code 28 where the fine sweep gave 30, and the comparison failed the run. A code that two cells open and close within 2 mV of each other outside the fine span is not seen, where the single sweep counted it, and the plan's rule counts a stray coarse code as out of sequence while the post script fails the run. With a 5 mV coarse step one run took 15% to 22% less at tt, 27 °C and 10% to 17% less at ff, 125 °C; the 2 mV step keeps less of that.
     - ``tests/test_measure.py`` (stray codes either side and inside, a margin just inside and outside, steps and files that are not the bench's). With the 5 mV coarse step, ``signoff sim signoff/tiq_sky130.toml dc --samples 0`` and ``dc --corner tt --samples 40`` on the committed sizes repeated every printed figure of the single sweep at the 15 points and the 39 of 40 clean Monte Carlo runs, and the fine points are the same with the 2 mV step.
   * - R50
     - Read as covering 1.62 V to 1.98 V, the crossing study left out ss and sf at -40 °C, 1.62 V, which miss DNL and INL.
     - minor
     - Documents give the rows at 1.8 V and list the miss.
     - ``arum:crossings``
