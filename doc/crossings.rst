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

Every figure below comes from run X2, ``make crossings`` at commit 56dd186, on the extracted core
with the bias, common-mode loop, couplings, trim DAC and comparator as schematic. Each bench ran
once, without mismatch. The logs are build/crossings/BENCH.CROSSING.log. The first run, X1 at
commit cb33771, predates the wider quad, the common-mode loop and the present VLO level.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low
     - ss_cold_rc_low
     - ff_hot_rc_high
     - ss_cold_rc_low at 105 C, 1.65 V
     - ff_hot_rc_high at 105 C, 1.65 V
   * - conv gain, dB (at least 8)
     - 9.76
     - 10.77
     - 9.71
     - 10.58
     - 9.55
   * - headroom, least margin, mV (at least 50)
     - 66.2
     - 59.0
     - 90.8
     - 58.9 (PMOS source)
     - 71.3
   * - bias_loop loop gain (at most 0.8)
     - 0.517
     - 0.549
     - 0.580
     -
     -
   * - bias_start settling, us (at most 0.4)
     - 0.125
     - 0.163
     - 0.117
     -
     -
   * - bias_start coupling gates, us (at most 0.4)
     - 0.186
     - 0.218
     - 0.232
     -
     -
   * - cm_loop phase margin, degrees (at least 45)
     - 63.3
     - 61.8
     - 60.5
     -
     -
   * - cm_loop start-up, us (at most 0.4)
     - 0.142
     - 0.177
     - 0.132
     -
     -
   * - comparator IF level, V
     - 1.063
     - 0.975
     - 0.954
     -
     -
   * - comparator offset, nominal sample, mV
     - 0.1
     - 0.1
     - 0.1
     -
     -
   * - trim_range reach in the weaker direction, mV
     - 51.0
     - 33.7
     - 42.9
     -
     -
   * - trim_range LSB, mV
     - 1.64
     - 1.09
     - 1.38
     -
     -

Every block works at every crossing, and every project row is met there. The crossing that stayed
open after X1, slow silicon with low resistors at 105 C and 1.65 V, is now held by the crossings
configuration's own row sat_least_ss_hot_low_rc_low (at least 50 mV), which X2 meets at 58.9 mV.
Low resistors raise every bias current by the square of their ratio there, and the slow NMOS
needs the largest V_GS in the quad. Two changes closed it. The quad went to 4 x 240/0.15, which
lowered its V_GS and gave the RF pair 36 mV back (-23.1 to 12.6 mV, run H1 of doc/failures.rst,
commit 8a1890f, the headroom bench alone at this crossing on the extracted core). The VLO
replica's resistor went from 20.7 to 34 um, so the replica asks for more current than its PMOS
source gives. That PMOS runs just out of saturation at every corner, VLO sits 0.07 to 0.11 V below
VDD, and the RF drains take the quad's surplus, which left the RF pair 54.2 mV there (H1, commit 7b6c0e6). With the
common-mode loop in place the PMOS sources became the tightest device there (46.7 mV, H1, commit d917846), and the
PCAS divider's tap moved 2 % below the middle to share the room with the cascodes.

VLO so close to VDD lets the LO lift the quad's gates above VDD. At ff_hot with 450 mV of LO the
highest gate reaches 2.04 V against a VDD of 1.95 V (device_voltage bench). The gate-source,
gate-drain and drain-source voltages of every core device stay within the 1.95 V that the
SkyWater SKY130 PDK documentation gives for its 1.8 V devices (Device Details, "1.8V NMOS FET"
and "1.8V PMOS FET"), and the project's row device_voltage holds them to it at ff_hot. That
documentation gives no figure for the gate-to-body voltage, which reaches 2.04 V while the channel
is on.

The fast, hot, low-supply corner is held in CI by the rows gain_ff_hot_low and
sat_least_ff_hot_low, and typical silicon there by gain_tt_hot_low, sat_least_tt_hot_low and
compression_tt_hot_low.

Earlier attempts at the slow, hot, low-supply case
--------------------------------------------------

Before the quad was widened, three changes were tried on scratch copies of the circuit at commit
92e47a2 with ``signoff sim`` (the crossing with ``--corner ss_cold_rc_low --at temp=105 --at
vdd=1.65``, and the three CI corners without mismatch). The least margin there started at
-23.1 mV in the RF pair, with 497 mV in the quad, 78 mV in the tail and 58 mV in the tail cascode.
At ss_cold the tail and tail cascode had only 55 and 57 mV.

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
can't spare. The room is above the RF pair, in the quad, which is where the present design takes
it, with VLO just below VDD rather than at VDD, and the quad's V_GS lowered by its width.
