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

Attempts at the slow, hot, low-supply case
------------------------------------------

The headroom bench gives every stacked device's margin in seconds, so three changes were tried on
scratch copies of the circuit at commit 92e47a2 with ``signoff sim`` (the crossing with ``--corner
ss_cold_rc_low --at temp=105 --at vdd=1.65``, and the three CI corners without mismatch). The least
margin there starts at -23.1 mV in the RF pair, with 497 mV in the quad, 78 mV in the tail and
58 mV in the tail cascode. At ss_cold the tail and tail cascode have only 55 and 57 mV.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Crossing, least margin, mV
     - tt
     - ss_cold
     - ff_hot
   * - 1. RF gate replica resistor from 18.9 to 17.2 um long (VRF about 30 mV lower)
     - 12.4 (RF pair)
     - 43.2
     - 35.5
     - 49.6
   * - 2. as 1, and the tail cascode's replica resistor from 7.4 to 6.6 um
     - 13.3 (RF pair)
     - 52.6
     - 43.2
     - 68.3
   * - 3. LO coupling biased from VDD in place of VLO
     - 67.6 (tail cascode)
     - 70.0
     - 55.4
     - 93.6

Moving the tail node down only trades the RF pair's margin against the tail's, which ss_cold
can't spare. The room is above the RF pair, where the quad has half a volt, but VLO can't rise
past its PMOS source's V_dsat below VDD. Attempt 3 gives the quad that room, and the VLO replica
and its 24 I_REF would go. It has not been adopted. The LO would then peak 0.2 V above VDD at the
quad's gates, which needs a look at the devices' gate voltage limits, and the gain, noise,
compression, start-up and whole-circuit benches would all have to run again at every corner.
