DC transfer of the SKY130 quantizer
===================================

The figure shows the DNL and the endpoint INL of every code of ``tiq_adc`` after RC extraction, with the sizes of ``designs/sky130/sizes.csv`` from ``arum size --kit sky130 --trials 128`` (one length pair, ``nfet_01v8_lvt`` and ``pfet_01v8_lvt`` at 0.4 µm), at the locked corners tt, ss and ff and at the project's skewed corners sf and fs, each at -40, 27 and 125 °C and 1.8 V. It was drawn by ``python3 -m arum.post.plots dc OUT/spec/dc doc/dc_sky130.png`` from the sweeps of ``signoff sim signoff/tiq_sky130.toml dc --samples 0 -j 8 --out OUT`` on commit 8c0a31c (2026-12-24). Every point meets the DNL, INL and missing-code rows: the worst DNL is 0.375 LSB at ff, 125 °C (code 12) and the worst INL 0.808 LSB at sf, -40 °C (code 17), and the range at tt, 27 °C is 0.598 V. The black lines are the specification's limits of 0.5 LSB and 1 LSB.

.. image:: dc_sky130.png

.. list-table::
   :header-rows: 1

   * - point
     - worst DNL, LSB (code)
     - worst INL, LSB (code)
     - missing codes
   * - tt, -40 °C
     - +0.239 (11)
     - +0.261 (9)
     - 0
   * - tt, 27 °C
     - -0.260 (12)
     - -0.213 (14)
     - 0
   * - tt, 125 °C
     - -0.294 (12)
     - -0.391 (14)
     - 0
   * - ss, -40 °C
     - +0.331 (1)
     - +0.622 (7)
     - 0
   * - ss, 27 °C
     - -0.328 (26)
     - +0.442 (9)
     - 0
   * - ss, 125 °C
     - -0.369 (26)
     - +0.289 (5)
     - 0
   * - ff, -40 °C
     - -0.354 (12)
     - -0.357 (14)
     - 0
   * - ff, 27 °C
     - -0.375 (12)
     - -0.440 (13)
     - 0
   * - ff, 125 °C
     - -0.375 (12)
     - -0.527 (13)
     - 0
   * - sf, -40 °C
     - +0.305 (4)
     - +0.808 (17)
     - 0
   * - sf, 27 °C
     - -0.257 (12)
     - +0.607 (9)
     - 0
   * - sf, 125 °C
     - -0.286 (12)
     - +0.375 (9)
     - 0
   * - fs, -40 °C
     - -0.249 (12)
     - -0.555 (14)
     - 0
   * - fs, 27 °C
     - -0.277 (12)
     - -0.620 (14)
     - 0
   * - fs, 125 °C
     - -0.292 (12)
     - -0.589 (13)
     - 0

The first sized block mixed nfet lengths of 0.26 µm to 0.41 µm and pfet lengths of 0.35 µm to 0.55 µm, and missed DNL at code 10 at three skewed points (-0.799 LSB at sf, -40 °C), where cells of different lengths and model bins moved apart. With one length pair the skew moves every threshold by a smooth function of the width ratio, and the worst skewed DNL is 0.305 LSB. The sizing predicted 0.349 LSB of DNL and 0.787 LSB of INL over the 15 points from the cells' own decks, so the extraction adds about 0.03 LSB and 0.02 LSB.
