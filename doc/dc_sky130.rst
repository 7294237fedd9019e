DC transfer of the SKY130 quantizer
===================================

The figure shows the DNL and the endpoint INL of every code of ``tiq_adc`` after RC extraction, at tt, ss and ff and at -40, 27 and 125 °C, with the seed sizes of ``designs/sky130/sizes.csv``. It was drawn by ``python3 -m arum.plots dc build/signoff/tiq_sky130/spec/dc doc/dc_sky130.png`` from the sweeps of the ``signoff run signoff/tiq_sky130.toml`` started at 07:04 UTC on 2026-12-23. The black lines are the specification's limits of 0.5 LSB and 1 LSB.

.. image:: dc_sky130.png

At tt, 27 °C every code is within 0.1 LSB. Away from it, the seed sizes do not track, and the largest errors sit at codes 6, 14 and 25, where the seed changes a device between two neighbouring cells. The worst DNL is 1.58 LSB at code 14 at ss, -40 °C.

.. list-table::
   :header-rows: 1

   * - code
     - cells on its edges
     - change between the two cells
   * - 6
     - 6 and 7
     - pfet length steps from 0.5 µm to 0.15 µm
   * - 14
     - 14 and 15
     - nfet width steps from 0.6 µm to 0.43 µm, close to the least width of 0.42 µm
   * - 25
     - 25 and 26
     - nfet length steps from 0.15 µm to 0.5 µm

At other points the length step at code 25 shows as a DNL step. At ss, -40 °C it moves the thresholds so far that cells 26 and 27 switch before cells 24 and 25, and the transfer runs backwards there. As ``vin`` rises past T23, the code falls below 23 while ``t26`` and ``t27`` are high and ``t24`` and ``t25`` are still low, and it then jumps to 27 when cells 24 and 25 switch. Codes 24 to 26 never appear, which gives the three missing codes of that point, and the figure draws them at -1 LSB. Code 25 is missing there and is not a DNL step.

The seed places each cell at tt, 27 °C only and does not hold the thresholds of neighbouring cells together over corners, so the INL bows by up to 4.6 LSB at ss, -40 °C. Corner tracking is the job of ``arum size``.
