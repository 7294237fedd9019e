Thermometer-to-binary encoder
=============================

``tiq_encoder`` turns the 31 thermometer bits of ``tiq_core`` into the binary code ``d4`` to ``d0`` through a Gray code. Each thermometer bit drives exactly one gate input, so it is read at one logic threshold, and a single bubble in the thermometer word changes at most one Gray bit. The gates are sky130_fd_sc_hd cells in one row above the core, and the netlist is written by ``arum netlist`` from the gate list in ``arum/encoder.py``.

Logic
-----

Every Gray bit below the top one is an OR of AND-NOT terms (t_high and not t_low). Each term is one ``nand2b_1``, with t_low on the inverting input ``A_N`` and t_high on ``B``, so its output is the complement of the term. The Gray bits are then formed by NAND trees, and the binary bits by XOR gates with the latest Gray bit on the fastest pin (``C`` of ``xor3_1``).

.. list-table::
   :header-rows: 1

   * - net
     - function
     - gates
   * - ``x0_1`` to ``x0_8``, ``x1_1`` to ``x1_4``, ``x2_1``, ``x2_2``
     - complement of each term
     - ``nand2b_1``, one a term
   * - ``x3`` (g3 inverted)
     - not (t8 and not t24)
     - ``nand2b_2``, because it drives four XOR inputs across the row
   * - ``n4`` (g4 inverted)
     - not t16
     - ``inv_4``
   * - ``g2``
     - (t4 and not t12) or (t20 and not t28)
     - ``nand2_2``
   * - ``g1``
     - four terms
     - ``nand4_1``
   * - ``g0``
     - eight terms
     - ``nand3_1`` of the terms of t1 and t31 and of ``y0``, which is ``nor2_1`` of two ``nand3_1`` over the other six terms
   * - ``d4``
     - g4
     - ``inv_2`` of ``n4``
   * - ``d3``
     - g3 xor g4
     - ``xor2_1``, and a second ``xor2_1`` for the copy ``q3`` that feeds ``d1``
   * - ``d2``
     - g2 xor g3 xor g4
     - ``xor3_1``
   * - ``d1``
     - g1 xor g2 xor g3 xor g4
     - ``xor3_1`` of ``q3``, ``g2`` and ``g1``
   * - ``d0``
     - g0 xor ``d1``
     - ``xor3_1`` of ``d2``, ``g1`` and ``g0``

The terms of t1 and t31 enter the last gate of g0 directly, so that t1 falling and t31 rising, which are the last thermometer events of a full-scale step, reach ``d0`` through three gates. A term in the middle of g0 passes five gates. ``tests/test_netlist.py`` checks every code against the gate list, that every Gray bit depends on its own terms only, that a single bubble changes at most one Gray bit, and the gate counts from t1 and t31 to ``d0``.

Floorplan
---------

The row is placed above the core, with the term gates centred over their two core columns where there is room, and the trees and XOR gates in the space between them. A tap cell sits at most 10 µm from the next one. Inner nets run on met3 tracks above the row, and the thermometer inputs leave the row downwards to the channel of ``tiq_adc``. The row is 141.14 µm wide against 140.70 µm of core, so ``tiq_adc`` is 0.25 µm wider than the core.

Timing
------

The encoder delay of an event runs from the vdd/2 point of one thermometer input to the last vdd/2 crossing of any output, with 100 ps input edges and 10 fF on each output, on the RC extraction of ``tiq_encoder`` at ss, 1.8 V, 125 °C. ``make encoder-delay`` runs it and writes the table of all 62 events to Encoder delay (``doc/encoder_delay_sky130.rst``). The table of the first encoder is kept in ``doc/encoder_delay_first.rst``.

The timing budget gives the encoder 0.60 ns from any input. It is not met. The worst event is t24 falling at 1.474 ns, against 2.522 ns (t6 rising) for the first encoder. Only t29 rising, at 0.533 ns, is inside the budget.

Attempts
--------

Each attempt was drawn, passed DRC and LVS of ``tiq_encoder`` and ``tiq_adc`` in ``signoff run signoff/tiq_sky130.toml --only drc,lvs``, and was timed by the bench of ``make encoder-delay``, copied into a checkout of the attempt's commit where the commit is older than the bench. The figures are in ns.

.. list-table::
   :header-rows: 1

   * - attempt
     - commit
     - structure
     - worst event
     - worst
     - t1 falling
     - t2 falling
     - t30 rising
     - t31 rising
   * - first encoder
     - 6875d8c
     - ``and2b_1`` terms, OR trees of ``nor4_1``, ``nand2_1``, ``or4_1`` and ``or2_1``, a ``buf_2`` on every Gray bit, ``xor2_1`` chain
     - t6 rising
     - 2.522
     - 1.663
     - 2.181
     - 2.244
     - 1.337
   * - 1
     - 071a297
     - ``nand2b_1`` terms, NAND trees, t1 and t31 terms at the last gate of g0, ``xor3_1`` for ``d0`` to ``d2``, a copy of g2 xor g3 xor g4 placed beside ``out0``, 70 µm from its inputs
     - t8 rising
     - 1.674
     - 0.714
     - 1.065
     - 1.187
     - 0.719
   * - 2, kept
     - 8babd52
     - as 1, with ``nand2b_2`` for g3, ``nand2_2`` for g2 and ``inv_4`` for t16, and ``d0`` fed from ``d2`` in place of the copy
     - t24 falling
     - 1.474
     - 0.692
     - 1.061
     - 1.178
     - 0.694
   * - 3
     - ed08235
     - as 2, with a copy of g2 xor g3 xor g4 for ``d0`` placed beside its inputs, ``d1`` fed from ``d3``, and ``g1`` on the slow pin of the ``d0`` gate
     - t24 rising
     - 1.495
     - 0.681
     - 1.200
     - 1.165
     - 0.719
   * - 4
     - 4c12646
     - as 2, with ``g1`` and ``d2`` swapped on the ``d0`` gate and a row order that keeps the encoder inside the core's width
     - t24 falling
     - 1.504
     - 0.699
     - 1.172
     - 1.143
     - 0.712

Attempt 2 is kept because it has the lowest worst event and the fastest t2 falling of the four. The attempts differ by less than 0.05 ns in the worst event once the g3 and g4 nets are driven by stronger cells, so the remaining delay is set by the logic depth and not by the floorplan.

The events fall into classes by the number of gates they pass. t29 rising passes the ``B`` input of its ``nand2b_1``, the last ``nand3_1`` of g0 and one ``xor3_1``, and takes 0.533 ns. A term in the middle of g0 adds the inverting input and two more NAND and NOR stages (t15 rising, 1.228 ns). Events of g2, g3 and g4 pass two XOR levels on the way to ``d0`` (t24 falling, 1.474 ns). A transient of the extraction of attempt 2 at the same corner, with t12 falling alone and the inner nets probed, gave 0.24 ns to ``x2_1``, 0.15 ns more to ``g2``, 0.44 ns more to ``d2`` (``xor3_1`` pin ``C``) and 0.64 ns more to ``d0`` (pin ``A``). That run was a copy of the bench deck outside the project. The parity of five Gray bits needs two XOR levels for at least three of them, so at least one class of events passes two XOR stages and a Gray-bit gate, and no arrangement of these cells brings every event under 0.60 ns. The target stays on ``signoff/pending`` as ``arum:encoder:delay`` with the best figure, 1.474 ns.

Load of the thermometer nets
----------------------------

The cells of the core now drive the input of a ``nand2b_1`` (``A_N`` for the low bit of a term, ``B`` for the high bit) or, for t16, of an ``inv_4``. The cell delay bench of ``arum size`` still loads every cell with the ``A_N`` input of ``and2b_1`` and 5 fF, so it does not see the load of the new encoder. This is listed in the ``arum:size:sky130`` row of ``signoff/pending``.
