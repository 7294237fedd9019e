Sizing against sign-off on SKY130
=================================

The sizing predicts each row of the specification from schematic decks that carry the contact columns. The sign-off measures the same rows on the RC extraction of ``tiq_adc``. The table sets the figures of the committed sizes side by side. The predictions are from ``arum size --kit sky130 --trials 128`` (Sizing on SKY130), and the sign-off figures from ``signoff run signoff/tiq_sky130.toml`` on commit 2cf4de7.

.. list-table::
   :header-rows: 1

   * - row
     - predicted by the sizing
     - signed off
     - gap
   * - input range at tt, 27 °C
     - 0.600 V (window 0.64 V to 1.24 V)
     - 0.598 V
     - -0.002 V
   * - worst DNL over 15 points
     - 0.349 LSB at ss, 125 °C
     - 0.375 LSB at ff, 125 °C
     - +0.026 LSB
   * - worst INL over 15 points
     - 0.787 LSB at sf, -40 °C
     - 0.808 LSB at sf, -40 °C
     - +0.021 LSB
   * - Monte Carlo runs without a missing code
     - 39.2 of 40 (39 of 40 in the sizing's own Monte Carlo of the schematic)
     - 39 of 40
     - within the count's spread
   * - core area
     - 1412.6 µm²
     - 1412.6 µm²
     - none
   * - current at mid-scale, ff, 125 °C
     - 2.043 mA
     - 2.094 mA
     - +2.5%
   * - cell 1, falling step, to ``t`` at vdd/2
     - 1.653 ns (1.686 ns at the step bench's own levels)
     - 2.110 ns
     - +0.42 ns
   * - cell 31, rising step, to ``t`` at vdd/2
     - 1.462 ns (1.468 ns at the step bench's own levels)
     - 1.856 ns
     - +0.39 ns
   * - settling time
     - not predicted
     - 3.074 ns
     -

The DC figures agree within the 0.15 LSB of INL margin that the sizing keeps for extraction (0.85 LSB against the 1 LSB row). The delay does not. The sizing's cell bench is 0.4 ns fast at both end cells, which is review row R43, and the settle row stays open (Full-scale step on SKY130).
