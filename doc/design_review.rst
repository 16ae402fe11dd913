Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked
concrete cases through it by hand and reported the faults that they could show. A second reading of
the plan added S1 and S2, and the review of the first-cut circuit added the V rows. The table
keeps each case, what was changed, the run that covers it now and what that run gives. The R and
S rows give the figures of the first cut's schematic, in sign-off run R1 at commit 2e421d9. The V
rows give figures of the extracted core in run R5, the CI run named in the README, unless a row
names another run. Every row may name another run, as R8 does. The W rows come from the review of
the signed-off circuit (run R10, commit a400ec2), and the Y rows from the review of the common-mode
loop and the wider quad. The Q rows come from the review of the quadrature pair's plan. Where the
R, W, Y and Q rows give today's result, it comes from run R20, the CI run named in the README, with
the core (the core pair for the Q rows), trim DAC and comparator extracted, unless a row names
another run.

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
     - in R20 5.45, 5.08 and 6.09 nV/rtHz at tt, ss_cold and ff_hot, against 7, from the estimate of
       V1
   * - R2
     - Compression was budgeted against the load swing only. The cascode cuts off when the IF
       current reaches I_C, about 30 to 44 mV at ss_cold in the first plan.
     - serious
     - The cut-off identity G_ideal * A_co = V_ov,L * I_C / I_L set the load overdrive. The
       compression bench searches the 1 dB point at each corner and prints the least cascode
       current. In the runs the diode loads' square law expands the gain while the cascode cuts
       off, so the 1 dB point lies well above the cut-off amplitude.
     - compression row, every corner
     - in R20 89.3 mV at ss_cold, 116.6 at tt and 159.4 at ff_hot, against 50, with the least
       cascode current near the answer 0.69, 4.97 and 53.8 uA
   * - R3
     - Square-law g_m overstated the gain by about 2 dB, and the coupling divider, fold-node split and
       IF load were missing from the budget.
     - serious
     - Sized from the kit's g_m/I_D. The RF pair (240/0.5) sits in moderate inversion at
       6.25 uA/um. Gain is measured, not budgeted.
     - gain and system_gain rows
     - in R20 conv 10.02 to 10.75 dB and system 9.93 to 10.68 dB, a spread of 0.73 dB
   * - R4
     - A long-L PMOS cascode needs its gate below VSS at ss_cold, and the NMOS stack's VLO does not
       fit at the fast, hot, low-supply crossing.
     - serious
     - Short-L PMOS cascodes in their own n-wells tied to the fold nodes. PCAS, VLO and VRF come from
       replicas on res_high_po. conv prints the least V_DS - V_dsat of every stacked device.
     - conv at every corner, and the rows gain_tt_hot_low and compression_tt_hot_low
     - in R20 the least margin is 56.0 mV at ss_cold, 75.0 at tt and 97.0 at ff_hot, and 72.5 and
       66.2 mV at tt and ff at 105 C and 1.65 V (V2)
   * - R5
     - A model with an ideal voltage output and one fixed switching constant can't follow the
       transistors within 0.5 dB.
     - serious
     - The model's output is a current into the diode loads' own law beside c_out (V9), and its
       switching width comes from a transient of the quad at each corner.
     - model_gain_error row
     - 0.042, 0.028 and 0.012 dB at ss_cold, tt and ff_hot in run T4 (the model of W3), against
       0.5
   * - R6
     - The whole-circuit run was under-budgeted at 12 to 19 minutes.
     - serious
     - The run is 1.55 us with 100 ns windows. One run took 7.8 to 8.7 minutes of wall time in
       R1 with every core busy, and the bench sets minutes = 20. Faults are to go on short benches.
     - CI wall time in the README
     - in R20 each system run took 7.0 to 7.6 minutes with 8 cores busy, and CI 57 minutes
       (W4, Q3)
   * - R7
     - The DAC range and step scale with the load overdrive while the untrimmed offset does not,
       a SAR leaves up to one LSB, and the comparator samples one LO phase every time.
     - moderate
     - The DAC has a half-LSB cell on during the search only. The comparator has a 3 ns RC filter
       at its inputs, which leaves under 0.1 mV of a 10 mV LO ripple.
     - offset_residual at ss_cold and ff_hot, 6 samples each
     - in R20 the residual is at most 2.31 mV over 12 samples, against 10
   * - R8
     - Both bias rows passed on a dead bias.
     - moderate
     - Both bias benches print no figure unless I_REF lies within 20 % of the beta multiplier's
       own solution at that corner, which an open-loop copy of its reference pair gives apart from
       the bias under test. bias_start runs a fast and a slow ramp and also needs each run to end
       settled. The planted fault startup_never_fires ties the start-up's sense gate to NB1.
     - bias_start and bias_loop_gain rows, the fault startup_never_fires
     - in R20 settling 0.06 to 0.08 us and loop gain 0.57 to 0.63, and the fault printed no
       settling at any of the three corners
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
     - closed by V2: the least margin there is 70 mV on the extracted core
   * - V1
     - The noise estimate counted the RF pair's 10 MHz flicker, which the quad moves to
       f_LO +- f_IF, and multiplied a guessed 3 dB onto every contributor, while the quad's own
       noise was never computed.
     - serious
     - The static .noise keeps only the thermal part of the devices ahead of the quad, every device
       after it whole, and the coupling at 1.8 GHz, times (pi/2)^2 in power. A switching term after
       Darabi and Abidi is computed from the balanced quad at the bench's own operating point. The
       contributions are grouped by the nets on each device's terminals, so the bench runs on the
       extracted core. Each part and the old figure are printed.
     - noise row, every corner
     - 5.79 / 5.36 / 6.62 nV/rtHz at tt / ss_cold / ff_hot, against 7; the old figure beside it
       8.00 / 7.49 / 8.58
   * - V2
     - The core's headroom was misallocated: the quad kept 0.5 to 0.7 V, while the RF pair, the tail
       cascode and the PMOS cascode fell into triode at 105 C and 1.65 V.
     - serious
     - Wider tail pair and RF pair, L = 0.5 bias mirrors so VLO can rise, replica resistors at
       1.6 times the tail's V_dsat, and PCAS from a divider between VDD and a load replica so the
       PMOS source and cascode share the room at every corner (doc/failures.rst). The headroom
       bench prints the least margin of every stacked device.
     - rows sat_least (every corner), sat_least_tt_hot_low, sat_least_ff_hot_low,
       gain_ff_hot_low; make crossings
     - least margin 55 mV at ss_cold, 70 at tt, 93 at ff_hot, 70 and 65 mV at tt and ff at 105 C and
       1.65 V, on the extracted core; slow silicon with low resistors at 105 C and 1.65 V stays
       listed at -23 mV (doc/crossings.rst)
   * - V3
     - The DAC's range against the untrimmed spread rested on 12 whole-circuit samples, and the
       range shrinks with the load overdrive at ss_cold.
     - moderate
     - The trim_range bench takes the range and step at the IF from operating points at codes 0, 32
       and 63, with the half-LSB cell on and off, and the untrimmed offset from a 15.7 ns
       transient with the LO running. A goal at each of ss_cold and ff_hot holds the least reach
       of 30 samples to at least four times the offset's sigma.
     - goals trim_reach_margin_ss_cold_mv and trim_reach_margin_ff_hot_mv
     - reach 24.3 mV against a sigma of 3.42 mV at ss_cold, 52.4 against 4.48 at ff_hot
   * - V4
     - The comparator bench held its inputs at 1.0 V, while the IF common mode runs from 0.92 V
       at ss_cold to 1.23 V at ff_hot.
     - moderate
     - The comparator bench first takes the IF level from an operating point of the mixer chain
       at the run's corner and sample, then runs the comparator's ramp at that level. The chain
       stays out of the 20 us transient, which would otherwise take several times as long.
     - comparator_offset row
     - 1.14 mV sigma at tt over 30 samples; levels of 0.93 to 1.04 V at the crossings (run X1)
   * - V5
     - A co-simulation smoke deck sat outside make and CI, with a scratch folder under /tmp.
     - minor
     - Removed. The controller's own self-checking bench takes its place with the logic.
     - CI
     - no file refers to it
   * - V6
     - bias_start keyed its design current by the supply voltage, so at another process or
       temperature on those supplies it compared against the wrong value and at a crossing
       printed nothing.
     - moderate
     - The 2 % band is taken around an operating point of the bench itself, with the start-up held
       released, and the dead-bias guard of R8 uses the open-loop solution instead of a table.
     - bias_start and bias_loop_gain rows
     - settling 0.16 to 0.27 us and loop gain 0.58 to 0.63 at the three corners, and figures at every crossing (doc/crossings.rst)
   * - V7
     - Once the core is drawn, every bench simulates the extracted core, whose devices are
       renumbered finger by finger, so a probe of a device inside it voids the run.
     - serious
     - No deck probes a device inside the core. The saturation margins, the compression search's
       cascode current and the noise bench's groups find their devices in the netlist by the nets
       on their terminals (measure/netlist.py, measure/core.py). conv only reads labelled nets.
     - every bench of signoff/schimix.toml, run on the extracted core at tt with signoff sim
     - every bench printed its figures on the extracted core at every corner in R5
   * - V8
     - The extraction slows every transient, so the whole-circuit run could pass its time limit and
       CI its two hours.
     - serious
     - The core is drawn with fingers of 24 to 30 um, so the extracted core has 144 active fingers and 18 dummies, not
       370. One extracted system run at tt took 13.9 minutes of wall time with three other runs
       beside it, and the bench now allows 30. The DAC's range is taken at DC, and the compression
       point is searched in at most nine runs.
     - CI wall time in the README
     - R5 took 43 min 54 s on 8 cores; its system runs took 15.0 to 16.4 minutes each
   * - V9
     - A model whose output is the current i·s into 1/g_m,L, with a switching width from a DC sweep
       and compression in a tanh of the RF pair, can't come within 0.5 dB at every corner. It
       leaves out the fold split, misses the quad's common-source capacitance at 1.8 GHz, and
       compresses in the RF pair while the transistors compress where the PMOS cascode cuts off.
     - serious
     - model/schimix.va follows the circuit's equations: coupling transfer and pin admittance,
       the pair's tanh law, a tanh switching function whose fundamental comes from a transient of
       the quad at 1.79 GHz with its source capacitance and the folded load attached, a first-order
       fold split, a branch current clipped smoothly at zero, the diode law beside C_out, and the
       offset and DAC currents. The model bench characterises each from its block at the run's
       corner.
     - model_gain_error row, every corner
     - 0.032, 0.019 and 0.020 dB at ss_cold, tt and ff_hot (run R7), against 0.5
   * - V10
     - iip3 is a stretch row and gates nothing, so a planted fault aimed at it can never be caught.
     - moderate
     - The model's fault rf_coupling_on_lo_bias is aimed at model_gain_error. It ties the RF
       coupling's bias to VLO in the chain that the transistors' conversion run uses, which the
       model's block runs don't use.
     - fault rf_coupling_on_lo_bias
     - caught in R7, gain error 1.64 to 3.00 dB over the three corners
   * - W7
     - The gain moves with mismatch. I_L was the small difference of the PMOS source current and
       the RF current (about 0.2 of 1.0 mA at ss_cold), each mirrored from small reference devices
       in the bias, so a 1 % mirror error moved I_L about 5 %. conv over 12 mismatch samples at
       ss_cold gave 9.84 to 11.62 dB, sigma 0.515 dB (run M1, commit a400ec2).
     - serious
     - A common-mode loop (circuits/cm_loop.spice) senses each IF node with one finger of the load
       and steers the PMOS sources' gate until the load current is twice a sink in the bias at the
       tail's density, so I_L follows I_RF by a ratio and I_C follows I_L. The beta multiplier's
       PMOS pair is degenerated on 11.8 kohm, since the absolute current also moves the gain. Five
       attempts are in doc/failures.rst. The cm_loop bench shows the loop's phase margin and
       start-up from zero at every corner.
     - project rows gain_mismatch and gain_mismatch_sigma (conv, 12 samples, every corner),
       cm_loop_phase_margin and cm_loop_start
     - in R20 the least sample gives 9.90, 10.69 and 10.28 dB at ss_cold, tt and ff_hot, with a
       sigma of 0.070, 0.047 and 0.015 dB, phase margin 62.9, 60.2 and 57.7 degrees and start-up
       in 0.11, 0.10 and 0.10 us, all met (R17 gave a sigma of 0.110, 0.071 and 0.021 dB on the
       same seeds, which drew other devices before the bias was split). R12, with the DAC and comparator as schematic, gave a
       sigma of 0.134, 0.085 and 0.027 dB on the same seeds
   * - W1
     - The gain depends on the LO amplitude where the quad carries most current. At ff_hot conv gave
       9.71, 10.40 and 10.88 dB at 350, 400 and 450 mV of LO with the quad at 4 x 120/0.15.
     - serious
     - The quad is 4 x 240/0.15 (lo_quad.spice and layout/mixer_core.py's table), and the lo_drive
       bench runs conv's chain at 350, 400 and 450 mV and prints the largest change from the 400 mV
       gain. 480 and 960 um were tried on the schematic core and did worse (doc/failures.rst, "Gain
       against LO drive at ff_hot"): the quad stays in moderate inversion at ff_hot, and past
       480 um its gate load and common-source capacitance cost more than the sharper steering
       gains.
     - project row lo_drive, every corner
     - in R20 0.17, 0.25 and 0.60 dB at ss_cold, tt and ff_hot. It is open at ff_hot and listed in
       signoff/pending with its figure and three attempts
   * - W2
     - The crossing of slow silicon with low resistors at 105 C and 1.65 V left the RF pair 23.1 mV
       into triode, and the attempt that cleared it lifted the quad's gates above VDD with nothing
       checking device voltages.
     - serious
     - The wider quad of W1 gave the RF pair 36 mV back. The VLO replica's resistor went from 20.7
       to 34 um, so VLO sits 0.07 to 0.11 V below VDD and the RF drains take the quad's surplus.
       With the loop in place the PCAS divider's tap moved 2 % below the middle, so the PMOS
       sources and cascodes share the room there. The device_voltage bench prints the largest
       gate-source, gate-drain and drain-source voltage of every core device over LO cycles at
       ff_hot, held to 1.95 V, the operating maximum of the kit's 1.8 V devices (SkyWater SKY130
       PDK documentation, Device Details, "1.8V NMOS FET" and "1.8V PMOS FET").
     - crossings row sat_least_ss_hot_low_rc_low (crossings/schimix_crossings.toml) and project
       row device_voltage
     - 58.9 mV at that crossing in run X2 (``make crossings`` at commit 56dd186), met. The largest
       device voltage is 1.107 V at ff_hot in R20, met
   * - W3
     - The model's large-signal side was never compared with the transistors. It left out the fold
       split's fall as the branch current falls, where the transistors compress, and a two-tone
       run of the transistors at tt put their IIP3 about 4 dB below the model's 755 mV.
     - serious
     - Each fold node is a node of the model, with the PMOS cascode on the EKV law. Its inversion
       coefficient ic_fold is fitted to the fold split that the fold run measures with 0.5 and 0.85
       of the branch current drawn from the fold nodes (PBIAS held), and the law must meet each
       split within 0.01. The split and its pole while the quad switches come from a 30 MHz probe
       into the fold nodes of the quad run, and i_branch from the load's operating point. The
       common-mode loop is left out, since the compression points agree without it. The
       model_compression bench searches the model's and the transistors' 1 dB points at each
       corner, and ``make two-tone`` records the transistors' IIP3 at two amplitudes at the three
       corners beside the model's (doc/data/two_tone.csv). The IIP3 first came out 3.0 dB low at
       ss_cold. The loads now follow the alpha-power law with alpha from their curvature, and the
       RF pair's tanh takes the pair's slope and its cubic at 1.8 GHz from a two-tone run of the
       pair (doc/failures.rst, "Model's IIP3 at ss_cold", three attempts).
     - project row model_compression, every corner (runs R20, W3c and R17); make two-tone (run T4)
     - compression error 0.497, 0.574 and 0.515 dB at ss_cold, tt and ff_hot in R20 (0.498,
       0.574 and 0.515 in W3c), against 1 (0.097, 0.105 and 0.003 in R17 with the model before).
       The model's IIP3 is -0.57, +0.71 and +0.22 dB from the transistors' at ss_cold, tt and
       ff_hot in T4, within 1 dB
   * - W4
     - CI took 52 minutes against its 30-minute aim, and about 400 CPU minutes, 225 to 250 of them
       in the 15 whole-circuit runs at a 5 ps step over 1.55 us.
     - moderate
     - The convergence run C1 (doc/convergence.py, ``make convergence``, at commit 56dd186) put
       conv and system within 0.0064 dB and 3 uV of the 5 ps figures at a 10 ps step at every
       corner, so both run at 10 ps. At 20 ps conv moved 0.028 dB at ss_cold and every system run
       stopped with a time reversal in the co-simulation. The system run ends at 1.365 us, with
       the residual read at 1.22 to 1.24 us and the gain window at 1.265 to 1.365 us. The first
       decision stays at 0.65 us, 0.26 us after the latest measured settling (coupling gates at
       0.39 us after the supply starts, ss_cold, in R12). The compression search starts from a power-law
       prediction at 10 ps, trim_range's transient runs at 20 ps, the comparator's ramp stops
       at the read after Q holds, the bias start-up guard sweeps in 1 uA steps and the noise
       bench's quad sweep in 10 mV steps.
     - CI wall time and CPU minutes by bench in the README (doc/run_times.py)
     - in R13 (clean clone of c2c6c25, the same circuits and benches as R12) 28 min 14 s of wall
       time and 199.5 CPU minutes, against R10's 52 minutes and about 400; the 15 whole-circuit
       runs took 106 CPU minutes, 6.7 to 7.4 minutes each with 8 cores busy. R12 took 32 min
       29 s and 231 CPU minutes, and one whole-circuit run alone at tt between them 7 min 37 s,
       against the aim of 6, so the 30-minute aim was met in R13 within the machine's own
       variation. With the trim DAC and comparator extracted (W5), R17 took 58 min 59 s and 397.8
       CPU minutes, 199 of them in the 15 whole-circuit runs at 12.2 to 14.3 minutes each. With
       the pair added, one-finger DAC units and the KLU solver, R20 took 57 min 26 s and 357.8 CPU
       minutes (Q3). The aim is missed and listed in signoff/pending (ci_time), and the README's
       "CI time" says where the time goes
   * - W5
     - Only the core was drawn. Unequal wiring on a StrongARM's output and internal nodes gives a
       systematic offset, and a current DAC's gradients set its DNL, yet neither block's layout
       was extracted.
     - moderate
     - layout/trim_dac.py and layout/comparator.py draw both on Magic's generators, as the core is
       drawn. The DAC's units sit in one common-centroid array inside a ring of dummy units, and
       the comparator is mirrored about one axis with an ABBA input pair and shielded crossings
       (doc/datasheet.rst, "Layout"). Each has a configuration of its own, and the main
       configuration lists both with their layouts. The DNL over 30 samples at tt had been made a
       printed row once ss_cold missed, which eased its gate. It gated again at tt, with ss_cold
       and ff_hot printed and the miss at ss_cold listed, until the units of twice the area
       brought every corner under 0.5 LSB and the row gated at all three.
     - signoff/trim_dac.toml (dnl, monotonic_mismatch, dnl_mismatch), signoff/comparator.toml
       (offset sigma over 30 samples at every corner), and every bench of signoff/schimix.toml
     - in R20 both configurations end SIGNOFF PASS with DRC and LVS clean. The DAC's DNL is at
       most 0.0079 LSB, no step goes the wrong way in any of 90 samples, and the DNL over 30
       samples is at most 0.287, 0.321 and 0.257 LSB at tt, ss_cold and ff_hot, all gating, with
       the units of twice the area (0.482, 0.548 and 0.430 in R17). The
       comparator's sigma is 1.435, 1.539 and 1.716 mV at ss_cold, tt and ff_hot, and its offset
       with no mismatch 0.3, 0.4 and 0.6 mV (run K2). In the main configuration its sigma at the
       chain's IF level is 1.55 mV at tt, against 1.13 mV in R12 with the comparator as schematic
   * - W6
     - The "Result now" column of R1 to R8 gave the first cut's figures, the circuit comments'
       operating-point figures predated the layout's finger counts, and trim_range's DAC step with
       the LO running was never compared with its DC step.
     - minor
     - The column gives each row's figure in the CI run named above. The comments' figures were
       read again from the headroom bench's operating point on the extracted core at tt. trim_range prints the step
       at DC (lsb_dc_mv) and with the LO running (lsb_lo_mv), the latter from a second 15.7 ns
       transient at code 0 against code 32.
     - trim_range, every corner
     - in R20 the step with the LO running is 2 % above the DC step at ss_cold (0.889 against
       0.871 mV, means of 30 samples) and 8 % above it at ff_hot (1.920 against 1.773 mV), and
       4 % at tt in run D1 (1.332 against 1.275 mV), so the reach, taken at DC, errs low. The
       headroom bench's readout at tt gives the figures that the core's comments now quote
   * - Y1
     - lo_drive stays open at ff_hot after three attempts on the quad's width, and the LO can't
       reach the gates much better (at most 0.92 of the EMF through any coupling capacitor).
     - moderate
     - The lever left is the quad's current density, a PMOS bleed of part of the RF pair's current
       around the quad. It was held until the quadrature pair was built, as the three-attempt rule
       allows, and is the next work.
     - project row lo_drive, every corner
     - in R20 0.60 dB at ff_hot, open and listed (W1)
   * - Y2
     - The quadrature pair's supply budget predates the common-mode loop.
     - moderate
     - The pair's budget was recounted with the loop (two cores, loops and DACs with one bias, about
       8.6 mA before the comparators), and the pair has a supply row of its own at tt.
     - supply row of signoff/schimix_iq.toml
     - 8.63 mA at tt in R20, against 9
   * - Y3
     - The loop's 14.5 pF dominant-pole MIM is half the drawn core's area, and the pair needs two.
     - minor
     - Held until the loop is drawn. The loop is schematic in every bench today.
     - cm_loop rows once the loop is drawn
     - not built yet
   * - Y4
     - measure/model.py's op_pbias path had no pytest case, and the model's IIP3 at ss_cold fell
       from 1104 mV (R7) to 421 mV (R12) with no analysis.
     - minor
     - tests/test_model.py has known-answer cases for the operating point with op_pbias and for
       its missing line. The IIP3 is a near-cancellation of the RF pair's compressive cubic and
       the diode loads' expansive one, which scales as 1/i_branch^2. With the loop, i_branch at
       ss_cold rose from 186.8 to 231.6 uA, so the loads' cubic fell to 0.65 of its R7 share and
       cancelled less of the pair's. The wider quad's LO coupling and switching width moved it
       too.
     - pytest; run Y4a
     - the cases pass in R20. Run Y4a ran R12's model (commit b3319bb) with the parameter tables
       of R7 and R12 at ss_cold and gave 1103.9 and 421.0 mV, the two runs' own figures. R12's
       parameters with R7's i_branch give 833.1 mV, and with R7's LO coupling and v_sw as well
       1056.9 mV, so the loop's larger branch current moved 5.9 dB of the 8.4 dB and the wider
       quad's LO drive most of the rest
   * - Q1
     - Each load current is the small difference of two mirrored currents, so without the
       common-mode loop the core devices' mismatch gives about 0.11 dB of gain imbalance sigma at
       ss_cold, and a 0.2 dB row would pass ten samples about half the time.
     - serious
     - Each channel has its own common-mode loop and its own reference sink on its own PBIAS
       (bias_channel in circuits/bias.spice), so each loop sets its own channel's I_L. The
       imbalance limit comes from the rejection: 35 dB allows 0.3 dB with 0.2 degree.
     - gain_imbalance, phase_error and image_rejection at every corner and over 6 samples at
       ss_cold (signoff/schimix_iq.toml); make iq-sweep, 10 samples at each extreme
     - in R20 the imbalance over the 6 samples at ss_cold is at most 0.194 dB and the phase
       error 0.31 degree, leaving at least 38.9 dB of rejection. Over 10 samples at each extreme
       (run P2, make iq-sweep) the imbalance's sigma is 0.050 dB at ss_cold and 0.013 dB at
       ff_hot, and the least rejection 38.9 and 52.9 dB
   * - Q2
     - The bias has one DAC reference, and each DAC has its own eight-unit diode on it. Two DACs on
       one NDAC would halve each unit's current and each channel's reach, and the least reach of
       30 samples would fall below four sigma of the untrimmed offset.
     - serious
     - bias_iq has a DAC reference for each channel (NDACI and NDACQ). Each channel has a reach
       row at ss_cold and ff_hot against four times the offset budget's 6 mV sigma (24 mV), and a
       goal on its least reach over 10 samples against four times the sigma that those samples
       show. The slip is planted as dac_q_on_i_reference.
     - reach_i, reach_q and the four reach goals; planted fault dac_q_on_i_reference
     - in R20 the reach is 27.0 mV at ss_cold and 55.0 mV at ff_hot in both channels, and the
       goals' margins are 12.1 and 15.7 mV at ss_cold and 39.1 and 40.0 mV at ff_hot (I, Q). The
       fault left the Q channel's reach at 13.6 mV at ss_cold, and the row failed
   * - Q3
     - The pair's runs add about 220 core-minutes to CI, which would take it near 100 minutes.
     - serious
     - One extracted conv_iq and one system_iq run were timed first: one conv_iq run at tt took 1.1 CPU minutes, and one system_iq run at tt
       20.5, with the DAC's units still two fingers each. The DAC's units
       became one finger each (140 extracted devices against 248), the transient benches moved to
       the KLU solver, and the single channel's configuration runs beside the others in two lanes
       of make signoff, on 5 and 4 cores. CI keeps the nominal
       corners and the samples of the rows above; make iq-sweep runs the larger sweep.
     - CI's wall time and the README's table of CPU minutes by bench
     - R20 took 57 min 26 s and 357.8 CPU minutes; the pair's configuration was 152 of the 399
       run-minutes in the README's table, its 7 system_iq runs 119. R23 took 64 min 50 s and
       439.5 CPU minutes, over the 60-minute budget; listed in signoff/pending
   * - Q4
     - VRF and VLO each charge four 8 pF capacitors at start-up instead of two, about 75 to 90 ns
       more at ss_cold, where the couplings settled 0.40 us after the supply starts.
     - moderate
     - The first pair run settled in 0.441 us at ss_cold, late against the pair's 0.4 us row
       (doc/failures.rst). Doubling the replicas would cost about 0.9 mA, so the bias's start-up
       device went from 1/1 to 4/0.5 instead, which brings the bias up sooner and changes nothing
       once it runs. The first decision stays at 0.65 us in system_iq.
     - coupling_settle of the pair, both RF and both LO gates, every corner
     - in R20 0.257, 0.350 and 0.198 us at tt, ss_cold and ff_hot, against 0.4. The single
       channel's couplings settle in 0.16, 0.21 and 0.12 us and its bias in 0.08, 0.06 and 0.06 us
   * - Q5
     - Unpacked port arrays on the controller (cmp[2], trim[2][6]) pass Icarus and the flow but
       reach d_cosim as constant zeros with no warning.
     - moderate
     - sar_ctrl has packed ports, logic [CHANNELS-1:0] cmp and logic [CHANNELS-1:0][5:0] trim. The
       pair's logic bench runs a short d_cosim deck (tb/sar_ctrl_cosim.spice) that drives both
       comparator inputs with different patterns and checks all twelve trim bits, done and CMP_EN.
       A scratch image with unpacked ports gave cosim_failures = 10 there.
     - logic_cosim_failures (bash tb/run_logic.sh 2); planted fault logic_iq_crossed
     - in R20 no failure in the 792 cases, no unknown after reset and cosim_failures = 0; the
       planted fault logic_iq_crossed failed all 792 cases
