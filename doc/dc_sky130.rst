DC transfer of the SKY130 quantizer
===================================

The figure shows the DNL and the endpoint INL of every code of ``tiq_adc`` after RC extraction, with the sizes of ``designs/sky130/sizes.csv`` from ``arum size --kit sky130``, at the locked corners tt, ss and ff and at the project's skewed corners sf and fs, each at -40, 27 and 125 °C and 1.8 V. The core's supply pins sit on its met4 straps. It was drawn by ``python3 -m arum.plots dc OUT/spec/dc doc/dc_sky130.png`` from the sweeps of ``signoff sim signoff/tiq_sky130.toml dc --samples 0 -j 3 --out OUT`` on commit 558a6c7 (2026-12-24, 9.6 min on three cores). The black lines are the specification's limits of 0.5 LSB and 1 LSB.

.. image:: dc_sky130.png

.. list-table::
   :header-rows: 1

   * - point
     - worst DNL, LSB (code)
     - worst INL, LSB (code)
     - missing codes
   * - tt, -40 °C
     - -0.337 (13)
     - -0.443 (14)
     - 0
   * - tt, 27 °C
     - +0.259 (23)
     - +0.238 (13)
     - 0
   * - tt, 125 °C
     - -0.379 (14)
     - +0.602 (14)
     - 0
   * - ss, -40 °C
     - -0.377 (13)
     - -0.641 (14)
     - 0
   * - ss, 27 °C
     - +0.266 (20)
     - -0.398 (29)
     - 0
   * - ss, 125 °C
     - +0.446 (10)
     - +0.537 (11)
     - 0
   * - ff, -40 °C
     - +0.367 (23)
     - +0.299 (29)
     - 0
   * - ff, 27 °C
     - +0.447 (23)
     - +0.424 (13)
     - 0
   * - ff, 125 °C
     - +0.495 (23)
     - +0.847 (14)
     - 0
   * - sf, -40 °C
     - -0.799 (10)
     - +0.834 (21)
     - 0
   * - sf, 27 °C
     - -0.360 (10)
     - +0.692 (10)
     - 0
   * - sf, 125 °C
     - +0.405 (23)
     - +0.838 (13)
     - 0
   * - fs, -40 °C
     - +0.411 (10)
     - -0.760 (17)
     - 0
   * - fs, 27 °C
     - +0.543 (10)
     - -0.692 (19)
     - 0
   * - fs, 125 °C
     - +0.728 (10)
     - +0.604 (14)
     - 0

INL is within 1 LSB at all 15 points, worst 0.847 LSB at ff, 125 °C, and no code is missing. With the ``vss`` pin on a met2 strip and one via2 the same sizes gave 1.058 LSB there. DNL holds at the nine locked points and misses at three skewed ones, every time at code 10: -0.799 LSB at sf, -40 °C, +0.543 LSB at fs, 27 °C and +0.728 LSB at fs, 125 °C. Cell 10 has a 0.35 µm pfet and cell 11 a 0.55 µm pfet from another model bin, so the two thresholds move apart when the nfet and the pfet are skewed. At sf, -40 °C code 10 is 0.2 LSB wide. The sizing must place all 31 cells on one nfet length and one pfet length, and until then the dnl row stays on ``signoff/pending``.

At sf the INL curves lie above zero over most codes and at fs below it, by up to 0.83 LSB and 0.76 LSB.
