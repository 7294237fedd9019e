Sizing references
=================

The runs below were made with the first sizing method, in which the cells had their own lengths, and the first row is the block that the re-sizing on one length pair replaced (Sizing on SKY130 now gives 163.7 µm² of gate in 1412.6 µm² of columns on 0.64 V to 1.24 V). The references were not run again with the present method. The width-only run can no longer be repeated as written, because ``arum size`` now refuses a held window outside the family's reach, and ``nfet_01v8`` with ``pfet_01v8`` at 0.15 µm reaches only 0.5995 V to 1.0822 V (0.483 V) at tt, 27 °C, so it holds no window of 0.52 V or more. The table therefore labels that run by the window it was asked for, which its thresholds did not span.

The first committed SKY130 sizes are compared here with two other runs of ``arum size`` and with the Pelgrom bound. Each figure names the run that made it. The three runs used 8 cores, seed 7, 40 mismatch copies and 64 trials a cell. Their own reports are Sizing on SKY130 and its two siblings in this folder.

.. list-table::
   :header-rows: 1
   :widths: 28 14 12 12 18 16

   * - run
     - window at tt, 27 °C
     - gate area (µm²)
     - columns (µm²)
     - worst predicted INL and DNL (LSB)
     - cells without a feasible trial
   * - ``arum size --kit sky130`` (the committed sizes)
     - 0.63 V to 1.18 V
     - 196.5
     - 1632.1
     - 0.767 at ff, 125 °C and 0.333 at ss, -40 °C
     - 23 and 30 (mismatch)
   * - ``arum size --kit sky130 --family nfet_01v8_lvt:0.3:pfet_01v8_lvt:0.35 --fixed-range 0.55:1.15``
     - 0.55 V to 1.15 V
     - 197.5
     - 1675.4
     - 0.608 at ss, -40 °C and 0.424 at ss, 125 °C
     - 1 and 2 (delay), 30 (tracking)
   * - ``arum size --kit sky130 --width-only --fixed-range 0.63:1.18``
     - 0.63 V to 1.18 V
     - 540.1, predicted by pass 0
     - 4218.3, predicted by pass 0
     - 6.827 and 2.426 at ss, -40 °C, in pass 0
     - not sized, the footprint budget is broken
   * - Pelgrom bound, pass 0 of the first run
     - 0.63 V to 1.18 V
     - 167.9
     - 1506.1
     -
     -

The committed sizes hold 1.17 times the gate area of the Pelgrom bound, the least area that the yield split allows by itself in the chosen family with the lengths of pass 0. The difference comes from the corner tracking, the placement grid and the noise of a sigma from 40 copies, which the studies answer with more area.

The window held at 0.55 V to 1.15 V costs about the same area, but cell 1 then needs a width ratio near 75 and its best trial takes 3.66 ns at ss, 125 °C with 1 LSB of overdrive, against 1.25 ns. This is design review row R16 seen in the sized cells. That run held the chosen family instead of scanning every family for the held window, so it is a comparison of windows in one family.

The width-only reference keeps the plain ``nfet_01v8`` and ``pfet_01v8`` at 0.15 µm and sizes widths only, the classic way of drawing a TIQ comparator. In pass 0 its thresholds bow by 6.8 LSB of INL over the nine points, and its yield split needs 540.1 µm² of gate in columns of 4218.3 µm², over the 2790 µm² budget, so the command stopped before passes 1 and 2. Its area is therefore the prediction of pass 0, 2.75 times the committed gate area, and not a sized result. The widest cells near 1.18 V are held at the kit's 80 µm W, so their predicted sigma is above their share.
