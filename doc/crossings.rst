Crossings
=========

The sign-off run holds every block at tt, ss_cold and ff_hot. The specification's ranges also allow
corners that mix those extremes, so each block's shortest bench is run once at the crossings below,
outside CI, with ``make crossings``. It uses crossings/schimix_crossings.toml, which adds three
corners to the main configuration. Slow and cold is the corner ss_cold itself.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply, V
     - Temperature, C
     - Resistors and capacitors
   * - ff_hot_low
     - ff
     - 1.65
     - 105
     - low
   * - ss_cold_rc_low
     - ss
     - 1.65
     - -40
     - low
   * - ff_hot_rc_high
     - ff
     - 1.95
     - 105
     - high

The rows of the main configuration that carry ``at = {temp = 105, vdd = 1.65}`` add a run at 105 C
and 1.65 V to every corner that a bench visits, so each crossing also ran hot at the low supply.
Those runs are the last three columns of the table.

Every figure below comes from run X1, ``make crossings`` at commit cb33771, on the extracted core
with the bias, couplings, trim DAC and comparator as schematic. Each bench ran once, without
mismatch. The logs are build/crossings/BENCH.CROSSING.log.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low
     - ss_cold_rc_low
     - ff_hot_rc_high
     - ss_cold_rc_low at 105 C, 1.65 V
     - ff_hot_rc_high at 105 C, 1.65 V
   * - conv gain, dB (at least 8)
     - 10.05
     - 11.92
     - 10.30
     - 10.52
     - 10.11
   * - headroom, least margin, mV (at least 50)
     - 65.4
     - 61.2
     - 81.3
     - -23.1 (RF pair)
     - 66.7
   * - bias_loop loop gain (at most 0.8)
     - 0.627
     - 0.609
     - 0.579
     -
     -
   * - bias_start settling, us (at most 0.4)
     - 0.203
     - 0.233
     - 0.178
     -
     -
   * - bias_start coupling gates, us (at most 0.4)
     - 0.215
     - 0.243
     - 0.238
     -
     -
   * - comparator IF level, V
     - 1.036
     - 0.932
     - 1.018
     -
     -
   * - comparator offset, nominal sample, mV
     - 0.1
     - 0.1
     - 0.1
     -
     -
   * - trim_range reach in the weaker direction, mV
     - 57.5
     - 38.2
     - 44.0
     -
     -
   * - trim_range LSB, mV
     - 1.85
     - 1.23
     - 1.42
     -
     -

Every block works at every crossing. One case misses a project row: slow silicon with low
resistors at 105 C and 1.65 V leaves the RF pair 23 mV below saturation. Low resistors raise every
bias current by the square of their ratio, the slow NMOS needs 0.84 V of V_GS in the quad, and
VLO can't rise above 1.54 V there, because its PMOS source is then out of saturation. The gain
still holds at 10.5 dB. The case is listed in signoff/pending as headroom_ss_hot_low_rc_low.

The fast, hot, low-supply corner is held in CI by the rows gain_ff_hot_low and
sat_least_ff_hot_low, and typical silicon there by gain_tt_hot_low, sat_least_tt_hot_low and
compression_tt_hot_low.
