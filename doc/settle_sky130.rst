Full-scale step on SKY130
=========================

The settle row holds the time from a full-scale input step to a settled output code at ss, 125 °C after RC extraction. The step bench (``benches/step.sp``) finds T1 = 0.613 V, T31 = 1.246 V and an LSB of 21.1 mV at that corner, steps ``vin`` between 0.5919 V and 1.2671 V, and gives 2.120 ns on the rising step and 2.869 ns on the falling step, with ``d0`` the last bit on both edges. The row misses by 0.869 ns. The figures are from ``signoff sim signoff/tiq_sky130.toml step --corner ss`` on the committed sizes and the encoder of Thermometer-to-binary encoder.

.. image:: step_sky130.png

The figure shows both edges of that run with the settling time and the last thermometer crossing of each edge marked, and was drawn by ``python3 -m arum.plots step build/signoff/tiq_sky130.sim.step/spec/step/ss/step_wave.txt doc/step_sky130.png`` from the run of ``signoff sim signoff/tiq_sky130.toml step --corner ss``.

On a full-scale step every cell switches, and cell k sees 32 - k LSB of overdrive on the rising step and k LSB on the falling step. The thermometer therefore fills from t1 to t31 on the rise and empties from t31 to t1 on the fall, and the last event is t31 rising or t1 falling. The settling time is close to the delay of that cell plus the encoder's delay from its input.

Comparison
----------

The table compares the block with the sum of the cell delay bench of ``arum size`` and the encoder delay table. Delays are in ns from the 50% point of the input edge.

.. list-table::
   :header-rows: 1

   * - item
     - rising step, cell 31
     - falling step, cell 1
   * - cell delay bench, schematic cell into ``and2b_1`` and 5 fF, to ``t`` at vdd/2
     - 0.818
     - 1.460
   * - Encoder delay, that input to the last output at vdd/2
     - 0.694
     - 0.692
   * - sum
     - 1.512
     - 2.152
   * - block: that ``t`` at vdd/2
     - 1.187
     - 1.889
   * - block: from that ``t`` to the last output within 10% of its rail
     - 0.933
     - 0.980
   * - block: settling time
     - 2.120
     - 2.869

The block is 0.61 ns slower than the sum on the rise and 0.72 ns on the fall. Most of the gap is in the cell. In the extracted block cell 1 reaches vdd/2 0.43 ns later than in the cell bench, and cell 31 0.37 ns later, because the bench has neither the contact resistance of the narrow devices (the 0.62 µm pfet of cell 1 charges ``mid`` through about 640 Ω) nor the drawn ``t`` line through the channel to the encoder. The rest, 0.29 ns on the fall and 0.24 ns on the rise, lies between ``t`` and the output. It holds the encoder driven by the cell's slow ``t`` edge in place of the table's 100 ps edge, and the last output's swing from vdd/2 to 10% of its rail, which the table does not count. The gap is review row R43, and the cell delay bench is listed for it in the ``arum:size:sky130`` row of ``signoff/pending``.

Cell 1 alone takes 1.889 ns of the 2 ns, so the settle row cannot be met by the encoder. It needs a faster cell 1, which the sizing gives when its delay bench sees the block's load and resistance.

Runs
----

The cell delays are from the cell delay bench of ``arum size`` (``arum.celldelay.run``) for cells 1 and 31 of ``designs/sky130/sizes.csv`` between 0.5919 V and 1.2671 V at ss, 125 °C. The encoder delays are from ``make encoder-delay`` (Encoder delay). The block's figures are from the step bench in ``signoff sim signoff/tiq_sky130.toml step --corner ss``, whose post script prints the settling times and the time at which the last thermometer bit crosses vdd/2 on each edge.
