Full-scale step on SKY130
=========================

The settle row holds the time from a full-scale input step to a settled output code at ss, 125 °C after RC extraction. The step bench (``benches/step.sp``) finds T1 = 0.621 V, T31 = 1.322 V and an LSB of 23.4 mV at that corner, steps ``vin`` between 0.5976 V and 1.3454 V, and gives 2.794 ns on the rising step and 3.074 ns on the falling step, with ``d0`` the last bit on both edges. The row misses by 1.074 ns. The figures are from ``signoff run signoff/tiq_sky130.toml`` on commit 2cf4de7, with the block sized on one length pair and the encoder of Thermometer-to-binary encoder.

.. image:: step_sky130.png

The figure shows both edges of that run with the settling time and the last thermometer crossing of each edge marked, and was drawn by ``python3 -m arum.post.plots step build/signoff/tiq_sky130/spec/step/ss/step_wave.txt doc/step_sky130.png`` from that run.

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
     - 1.468
     - 1.686
   * - Encoder delay, that input to the last output at vdd/2
     - 0.694
     - 0.692
   * - sum
     - 2.162
     - 2.378
   * - block: that ``t`` at vdd/2
     - 1.856
     - 2.110
   * - block: from that ``t`` to the last output within 10% of its rail
     - 0.938
     - 0.964
   * - block: settling time
     - 2.794
     - 3.074

The block is 0.63 ns slower than the sum on the rise and 0.70 ns on the fall. Most of the gap is in the cell. In the extracted block cell 1 reaches vdd/2 0.42 ns later than in the cell bench, and cell 31 0.39 ns later. The bench now carries the contact columns as the generator draws them, but not the drawn ``t`` line through the channel to the encoder, nor the encoder's own input (a ``nand2b_1`` or ``inv_4`` in place of ``and2b_1``), nor the higher contact resistance that the GDS route gives at end columns of even cut count. The rest, 0.27 ns on the fall and 0.24 ns on the rise, lies between ``t`` and the output. It holds the encoder driven by the cell's slow ``t`` edge in place of the table's 100 ps edge, and the last output's swing from vdd/2 to 10% of its rail, which the table does not count. The gap is review row R43, and the cell delay bench is listed for it in the ``arum:size:sky130`` row of ``signoff/pending``.

Each end cell alone takes more than 2 ns in the block, so the settle row cannot be met by the encoder. The sizing on one length pair found no size of cell 1 or cell 31 within its delay limit even with its bench 0.4 ns fast (Sizing on SKY130).

Runs
----

The cell delays are from the cell delay bench of ``arum size`` (``arum.sizing.celldelay.run``) for cells 1 and 31 of ``designs/sky130/sizes.csv`` between 0.5976 V and 1.3454 V at ss, 125 °C. The encoder delays are from ``make encoder-delay`` (Encoder delay). The block's figures are from the step bench in ``signoff run signoff/tiq_sky130.toml`` on commit 2cf4de7, whose post script prints the settling times and the time at which the last thermometer bit crosses vdd/2 on each edge.
