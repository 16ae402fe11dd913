Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked
concrete cases through it by hand and reported the faults that they could show. A second reading of
the plan added S1 and S2. The table keeps each case, what was changed, the run that covers it now
and what that run gives. Figures are from the schematic, in the sign-off run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 14 16

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - Result now
   * - R1
     - The quad can't be held through the AC-coupled LO pins, and at 10 MHz the RF coupling
       resistor's noise reaches the gate unshunted, so a .noise through the pins is meaningless.
     - serious
     - The noise bench drives mixer_core directly, RF gates through noiseless 50 ohm from VRF,
       LO gates held at VLO +- 200 mV. A second .noise of the coupling alone at 1.8 GHz refers the
       figure to the pins. The bench prints each part.
     - noise row, every corner
     - 8.7 nV/rtHz at tt, 9.5 at ff_hot, against 7: open, see doc/failures.rst
   * - R2
     - Compression was budgeted against the load swing only. The cascode cuts off when the IF
       current reaches I_C, about 30 to 44 mV at ss_cold in the first plan.
     - serious
     - The cut-off identity G_ideal * A_co = V_ov,L * I_C / I_L set the load overdrive. The
       compression bench searches the 1 dB point at each corner and prints the least cascode
       current. In the runs the diode loads' square law expands the gain while the cascode cuts
       off, so the 1 dB point lies well above the cut-off amplitude.
     - compression row, every corner
     - 88.9 mV at ss_cold, 142 at tt, 192 at ff_hot, against 50
   * - R3
     - Square-law g_m overstated the gain by about 2 dB, and the coupling divider, fold-node split and
       IF load were missing from the budget.
     - serious
     - Sized from the kit's g_m/I_D. The RF pair (240/0.5) sits in moderate inversion at
       6.25 uA/um. Gain is measured, not budgeted.
     - gain and system_gain rows
     - conv 9.6 to 10.8 dB, system 9.6 to 10.8 dB, spread 1.2 dB
   * - R4
     - A long-L PMOS cascode needs its gate below VSS at ss_cold, and the NMOS stack's VLO does not
       fit at the fast, hot, low-supply crossing.
     - serious
     - Short-L PMOS cascodes in their own n-wells tied to the fold nodes. PCAS, VLO and VRF come from
       replicas on res_high_po. conv prints the least V_DS - V_dsat of every stacked device.
     - conv at every corner, and the rows gain_tt_hot_low and compression_tt_hot_low
     - least margin 46 mV at ss_cold and 22 mV at ff_hot, see S2 for 105 C at 1.65 V
   * - R5
     - A model with an ideal voltage output and one fixed switching constant can't follow the
       transistors within 0.5 dB.
     - serious
     - Not built yet. The model's output is to be a current into 1/g_m,L with C_out, and its
       switching constant comes from a DC sweep of the quad at each corner.
     - model_gain_error row
     - pending, no model yet
   * - R6
     - The whole-circuit run was under-budgeted at 12 to 19 minutes.
     - serious
     - The run is 1.55 us with 100 ns windows. One run took 7.8 to 8.7 minutes of wall time in
       R1 with every core busy, and the bench sets minutes = 20. Faults are to go on short benches.
     - CI wall time in the README
     - each system run 7.8 to 8.7 minutes under full load, the whole sign-off run 22 minutes on 8 cores
   * - R7
     - The DAC range and step scale with the load overdrive while the untrimmed offset does not,
       a SAR leaves up to one LSB, and the comparator samples one LO phase every time.
     - moderate
     - The DAC has a half-LSB cell on during the search only. The comparator has a 3 ns RC filter
       at its inputs, which leaves under 0.1 mV of a 10 mV LO ripple.
     - offset_residual at ss_cold and ff_hot, 6 samples each
     - residual at most 3.4 mV over 12 samples, against 10
   * - R8
     - Both bias rows passed on a dead bias.
     - moderate
     - Both bias benches print no figure unless I_REF is within 20 % of its design value at that
       corner. bias_start runs a fast and a slow ramp and also needs each run to end settled.
       Checked by hand with the start-up device removed: bias_start printed no figure.
     - bias_start and bias_loop_gain rows
     - settling 0.21 to 0.28 us, loop gain 0.58 to 0.63
   * - R9
     - The DAC's complement inputs had no source.
     - moderate
     - Each DAC cell has its own inverter.
     - system bench, 6 mismatch samples at ss_cold and ff_hot
     - the trim converges in every sample
   * - S1
     - The cascode current is a small difference of two mirrored currents, and compression was
       never run with mismatch.
     - moderate
     - The tail and the PMOS sources are both mirrored from NBIAS through 20/0.5 and 40/0.5
       references. The project's row compression_mismatch runs the compression search over six
       fixed-seed samples at ss_cold.
     - compression_mismatch row
     - least 73.3 mV over six samples, against 50
   * - S2
     - Typical silicon at 105 C and 1.65 V runs out of headroom, and no corner runs it.
     - moderate
     - The project's rows gain_tt_hot_low and compression_tt_hot_low run conv and the
       compression search at tt with 105 C and 1.65 V.
     - gain_tt_hot_low, compression_tt_hot_low
     - rows met, 9.2 dB and 172.5 mV, but conv shows the RF pair 36 mV and the PMOS cascode 44 mV into triode there: still open, listed in signoff/pending
