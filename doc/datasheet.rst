Schimix datasheet
=================

Schimix converts a 1.8 GHz RF tone to a 10 MHz IF with a 1.79 GHz LO. An NMOS pair (320/0.5 each,
about 1.3 mA at tt) on a cascoded tail (600/0.5 twice) converts the RF voltage to current, and an
NMOS quad (240/0.15 each) commutates it. The quad's outputs are folded: PMOS sources (585/0.5)
supply the RF current plus a cascode current I_C, and PMOS cascodes (192/0.15, each in its own
n-well) pass I_C and the IF current into diode-connected NMOS loads (22/1). The gain is therefore

    G = (2/pi) * g_m,RF / g_m,L

times the losses of switching, coupling and loading. Both transconductances are NMOS, and every
current comes from one beta-multiplier reference, so the gain moves under 1 dB over the three
corners with no trim. This is the folded load of Colomines et al., "Design of High Performances
Gilbert-Cell Mixers for GSM/DCS Front-Ends", section "Real BiCMOS Gilbert mixer".

The load current I_L is set by a ratio, not left as the small difference of the PMOS source
current and the RF current. A common-mode loop beside the core (circuits/cm_loop.spice) senses
each IF node with one finger of the load (5.5/1), so the two sense devices carry a quarter of the
load current between them, and mirrors their sum onto the PMOS sources' gate against a sink in the
bias at the tail's density. The loop settles where the load current is twice that sink, so I_L
follows I_RF through matched mirrors at every corner, and I_C = I_L - I_DAC/2 follows it. The
sense gates load the IF with a few tens of fF and no resistance, and the DAC's injection is
differential, so it passes the loop untouched. The beta multiplier's PMOS pair is degenerated
(11.8 kohm each), since the absolute reference current also moves the gain.

Two stacks meet at each fold node. The NMOS stack (tail, tail cascode, RF pair, quad) hangs from
the LO's DC level VLO, which sits 0.07 to 0.11 V below VDD, so the RF drains take the quad's
surplus. The PMOS stack (source and cascode) shares the room between VDD and the loads' V_GS:
PCAS comes from a divider between VDD and a load replica, so the fold node sits about halfway and
each device keeps a margin at every corner and supply. The headroom bench prints the least
V_DS - V_dsat of every stacked device.

At start-up the bias settles, the LO runs with the RF quiet, and a SAR controller clocked at
10 MHz searches a 6-bit current DAC on the load nodes with a StrongARM comparator on the IF
outputs. A half-LSB cell is on during the search, so the residual lies within half an LSB of the
comparator's own offset. The comparator's clock stops when the search ends.

All figures below come from the CI run R7 named in the README, on the extracted core, unless a
line says otherwise.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.65 to 1.95 V
   * - RFP, RFN
     - input
     - RF, 1.8 GHz, AC-coupled on chip through 8 pF, biased through 1 kohm
   * - LOP, LON
     - input
     - LO, 1.79 GHz, 400 mV peak differential from 50 ohm, AC-coupled like the RF
   * - IFP, IFN
     - output
     - IF, 10 MHz, for a 0.5 pF and 10 kohm next stage
   * - CLK
     - input
     - 10 MHz calibration clock, 0 to VDD
   * - CMP_EN
     - input
     - from the controller: runs the comparator clock and the half-LSB cell
   * - T0 to T5
     - input
     - trim code from the controller (a larger code lowers V(IFP) - V(IFN))
   * - CMP
     - output
     - comparator decision, high when V(IFP) > V(IFN)

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply VDD
     - 1.65 to 1.95 V
   * - Temperature
     - -40 to 105 C
   * - RF source
     - 50 ohm per side, 1.8 GHz
   * - LO
     - 1.79 GHz sine, 400 mV peak differential EMF from 50 ohm per side
   * - IF load
     - 0.5 pF on each output and 10 kohm across them
   * - Calibration clock
     - 10 MHz, 0 to VDD from 50 ohm

The CI corners are tt (1.8 V, 27 C), ss_cold (ss, 1.65 V, -40 C, resistors and capacitors high)
and ff_hot (ff, 1.95 V, 105 C, resistors and capacitors low).

Characteristics
---------------

All figures are from the CI run R7 named in the README, with the core extracted from its layout and
the blocks around it as schematic. The model rows compare the Verilog-A model with that circuit.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - ss_cold
     - tt
     - ff_hot
   * - Conversion gain, dB
     - at least 8
     - 10.90
     - 11.17
     - 10.40
   * - Gain after start-up and trim, whole circuit, dB
     - at least 8
     - 10.81
     - 11.11
     - 10.36
   * - Input 1 dB compression at the pins, mV peak differential
     - at least 50
     - 76.4
     - 120.7
     - 182.7
   * - Compression, worst of 6 mismatch samples, mV
     - at least 50
     - 61.0
     -
     -
   * - Residual IF offset after trim, worst of 6 samples, mV
     - at most 10
     - 1.78
     -
     - 1.74
   * - IF offset before trim, largest of 6 samples, mV
     - printed
     - 7.80
     -
     - 9.03
   * - Input-referred noise at 10 MHz, nV/rtHz
     - at most 7
     - 5.36
     - 5.79
     - 6.62
   * - Supply current while mixing, mA
     - at most 7 at tt
     - 2.96
     - 4.88
     - 8.16
   * - Comparator offset sigma at the IF level, 30 samples, mV
     - at most 2.5
     -
     - 1.14
     -
   * - Least saturation margin of the stacked devices, mV
     - at least 50
     - 55.2
     - 69.9
     - 92.7
   * - Bias start-up after the supply reaches 90 %, us
     - at most 0.4
     - 0.27
     - 0.20
     - 0.16
   * - Model gain against the transistors, magnitude, dB
     - at most 0.5
     - 0.032
     - 0.019
     - 0.020
   * - IIP3 of the model at the pins, peak differential per tone, mV
     - at least 250 (stretch)
     - 1104
     - 755
     - 888

The supply current at ff_hot is above 7 mA, where the specification sets no limit. At 105 C and
1.65 V the gain is 10.92 dB at tt and 10.05 dB at ff, with least margins of 70.4 and 65.4 mV.

.. image:: img/gain_corners.png

Gain over temperature and supply
--------------------------------

``make gain-temperature`` runs the conv bench at -40, -10, 27, 60 and 105 C and at 1.65 and
1.95 V for each of the three process corners, each keeping its own resistor and capacitor corner,
and records every run in doc/data/gain_temperature.csv, failures too (run S1, at commit d289eef,
whose circuits are those of R7). All 30 runs gave a figure. The gain stays between 10.05 dB (ff,
1.65 V, 105 C) and 11.49 dB (ss, 1.95 V, 105 C). Fast silicon loses the most gain at the hot end.

.. image:: img/gain_temperature.png

Compression
-----------

The compression bench steps the RF amplitude up by 1.4 times from 30 mV EMF until the gain falls
1 dB below its value at 5 mV, then refines the crossing, in at most nine runs, and prints the
least PMOS cascode current of the run nearest the answer. In R7 that current falls from 321 to
3.4 uA at tt and from 156 to 0.6 uA at ss_cold, so there the gain drops where the cascode cuts off
on the peaks of the IF current. At ff_hot 49 uA of 600 uA is left, so the fast corner compresses
before cut-off.

.. image:: img/compression.png

Offset trim
-----------

The trim DAC steers binary-weighted PMOS currents between the two loads, so its step at the IF is
a current over the load's g_m and scales with the load overdrive. Its range at ss_cold is therefore
a little over half that at ff_hot, while the untrimmed offset does not scale with it. The trim_range
bench takes the range and step from operating points at codes 0, 32 and 63 with the LO quiet, and
the untrimmed offset at code 32 with the half-LSB cell on from a short transient with the LO
running and the RF quiet, averaged over ten LO periods. The first four rows are single runs without
mismatch (run T1, ``signoff sim signoff/schimix.toml trim_range --corner C --samples 0`` at commit
0af4e2f), and the last two are from the 30 samples of run R7. All are on the extracted core.

.. list-table::
   :header-rows: 1

   * - Figure, mV differential
     - ss_cold
     - tt
     - ff_hot
   * - Range, code 0 to code 63
     - 59.5
     - 83.2
     - 117.7
   * - Step (LSB)
     - 0.94
     - 1.32
     - 1.87
   * - Half-LSB cell
     - 0.47
     - 0.66
     - 0.93
   * - Reach from code 32, positive and negative offsets
     - 29.3 and 30.2
     - 40.9 and 42.2
     - 57.9 and 59.8
   * - Reach in the weaker direction, least of 30 samples
     - 24.3
     -
     - 52.4
   * - Untrimmed offset sigma, 30 samples
     - 3.42
     -
     - 4.48

The reach must be at least four times the untrimmed sigma at both corners. It is 7.1 times at
ss_cold and 11.7 times at ff_hot.

Noise estimate
--------------

ngspice has no periodic noise analysis and its devices are silent in transient, so the figure is
an estimate from .noise, built in three parts at each corner from the noise bench's own operating
point. In V^2/Hz at the pins,

    S_in = (pi/2)^2 * (S_ahead + S_after + S_coupling) + S_white + S_flicker + S_cap

The bench drives the core directly, with the RF gates fed from VRF through noiseless 50 ohm and the
LO gates held at VLO + 200 mV and VLO - 200 mV, so the quad is fully switched in one state. A .noise
at 10 MHz on v(IFP, IFN) gives each device's contribution. We sort the devices by the nets on their
terminals, so the same grouping works on the schematic and on the extracted core:

- S_ahead holds the thermal part only of every device reached from the quad's sources without
  crossing the quad (RF pair, tail cascode, tail). Their flicker is moved to f_LO +- f_IF by the
  switching, where it is negligible, as Colomines et al. note for the RF NMOS ("Design of High
  Performances Gilbert-Cell Mixers for GSM/DCS Front-Ends", section "Real BiCMOS Gilbert mixer").
- S_after holds every device after the quad whole (PMOS sources and cascodes, loads, DAC, bias and
  the IF load), at 10 MHz.
- S_coupling is the RF coupling's own noise at 1.8 GHz. A second .noise at 1.8 GHz through the
  coupling into a copy of the chain gives it, and the coupling's gain G_c refers everything to
  the pins.

The held quad's own noise is left out of the bracket. It is replaced by the switching terms, which
follow the physical picture of Darabi and Abidi ("Noise in RF-CMOS Mixers: A Simple Physical
Model"). A pair steers its current only while both devices conduct, so what matters is the pair's
differential transconductance G(v) averaged over the LO waveform that reaches the gates through the
LO coupling. The bench takes G(v) from a DC sweep of the balanced quad over +-450 mV, averages it
over whole LO periods to give <G>, and takes each device's g_m, thermal and flicker density with
the quad balanced (each device at I_RF/2 with equal gates). For a short crossing <G> reduces to
4 I_pair f_LO / S, the pair current over the LO slope S. With K = (pi/2)^2 r / (|H|^2 |G_c|^2),
where H is the held core's gain at 10 MHz and r the ratio of the fold nodes' impedance held to
balanced,

- S_white = K * sum over pairs of <G> * sum of N_thermal / g_m (white noise, which is only
  passed while the pair crosses),
- S_flicker = K * sum over pairs of <G>^2 * sum of N_flicker / g_m^2 (slow gate noise shifts both
  crossings of a period the same way),
- S_cap = K * sum over pairs of [(<G> + 2 f_LO C_P)^2 - <G>^2] * sum of N_flicker / g_m^2, where
  C_P is the capacitance at the pair's common source at 1.79 GHz. Each crossing steps that node
  by the gate noise, and the bench takes the whole charge through the device turning on, so this
  term is an upper bound.

In R7 the parts were, in nV/rtHz at the pins:

.. list-table::
   :header-rows: 1

   * - Part
     - ss_cold
     - tt
     - ff_hot
   * - Static bracket, before (pi/2)^2
     - 2.64
     - 2.83
     - 3.04
   * - Switching, white
     - 1.09
     - 1.36
     - 1.82
   * - Switching, flicker
     - 1.31
     - 1.91
     - 2.94
   * - Switching, common-source capacitance (upper bound)
     - 2.93
     - 2.87
     - 3.03
   * - input_nv
     - 5.36
     - 5.79
     - 6.62
   * - First cut's estimate, input_old_nv
     - 7.49
     - 8.00
     - 8.58

.. image:: img/noise_parts.png

The bench prints every part and, beside the figure, the first cut's all-at-10-MHz estimate with a
flat 3 dB allowance (input_old_nv) as a conservative bound. The quad's white noise that leaks to
the IF through C_P between crossings is not in the three terms. A hard-switching estimate puts it
below a sixth of S_white, some 0.06 nV/rtHz on the figure at ff_hot.

Start-up and trim
-----------------

.. list-table::
   :header-rows: 1

   * - Time, us
     - Event
   * - 0 to 0.1
     - VDD ramps up, and the LO and the clock run from the start
   * - 0.25
     - the controller's reset is released, and it holds code 32 for four clocks
   * - 0.5 to 0.6
     - the untrimmed offset is read over 179 LO periods
   * - 0.6
     - CMP_EN rises and the half-LSB cell turns on
   * - 0.65 to 1.15
     - six decisions, one per rising clock edge, the code moving on each falling edge
   * - 1.2
     - DONE rises, CMP_EN falls, the clock gate closes
   * - 1.25 to 1.35
     - the residual offset is read
   * - 1.35
     - the RF tone starts
   * - 1.45 to 1.55
     - gain window, supply current averaged

The bias settles in 0.16 to 0.27 us after the supply reaches 90 %, and the coupling gates in
0.18 to 0.31 us (bias_start bench, R7).

.. image:: img/system_tt.png

The gain, compression, noise, two-tone and whole-circuit plots are drawn by doc/plots.py from
R7's own files (``make plots RUN=R7`` on that run's folder), and the temperature plot from S1's CSV.

Behaviour model
---------------

model/schimix.va is a Verilog-A model of the whole IP for OpenVAF (``make model`` compiles it,
and signoff loads the OSDI file in every run). It has the IP's analog pins, VDD, VSS, RFP, RFN,
LOP, LON, IFP and IFN, plus the trim code T0 to T5 and HALF as inputs. It reads as the circuit's
equations, in order from the pins:

- Each pin sees a conductance and a capacitance to VSS (g_rf, c_rf, g_lo, c_lo), the couplings'
  input admittance at 1.8 and 1.79 GHz, so the 50 ohm sources load the model as they load the
  chip.
- The gates see v_g = a_rf V(RFP, RFN) and v_lo = a_lo V(LOP, LON), the couplings' transfers.
- The RF pair gives i_pair = i_sat tanh(gm v_g / i_sat).
- The quad multiplies it by s = tanh(v_lo / v_sw), so each fold node takes i_pair s / 2.
- The fold split passes k_fold of that current on, through a first-order pole at f_fold
  (the fold capacitors and the cascodes' input).
- Each branch current is i_branch +- i_os/2 less the folded signal, clipped smoothly at zero,
  which is where the PMOS cascode cuts off.
- The DAC adds i_lsb (63 - code) + i_half HALF to IFP and i_lsb code to IFN.
- Each load is the diode's own law, I = (beta/2)(V - v_t)^2, that is V_GS = v_t +
  sqrt(2 I / beta), beside c_out, and g_cross across IFP and IFN is the conductance that the
  switching quad adds through the cascodes.

The model uses no cross, timer, transition, idtmod or absdelay, since OpenVAF is continuous-time
only. Logic inputs pass through a tanh of 50 mV width about VDD/2.

The model bench (``measure.model``, decks in benches/model/) characterises every parameter at the
run's corner from its blocks: the drawn core from its extraction, and the bias, couplings and DAC
as schematic. The extracted netlist carries the schematic's names for the core's inner nets, so
the bench copies the extracted core with the fold nets fp and fn brought out as ports and changes
nothing else. It then runs:

.. list-table::
   :header-rows: 1

   * - Run
     - Conditions
     - Parameters
   * - blocks_ac
     - operating point, then AC of each coupling into the core's gates
     - a_rf, g_rf, c_rf, a_lo, g_lo, c_lo, and the operating point that the other runs hold
   * - fold
     - quad held in one state, AC currents into the fold nodes and then the IF nodes
     - k_fold, f_fold, c_out
   * - blocks_dc
     - fold and IF nodes held, gates swept +-300 mV
     - gm, i_sat (tanh fitted within +-200 mV), i_lsb, i_half
   * - load
     - fold nodes free, IFP swept from 600 mV below to 80 mV above its operating point
     - i_branch (at cut-off), beta and v_t (through the current and slope at the operating
       point), i_os
   * - quad
     - RF and LO running as in conv, IF nodes held with a 10 mV differential probe at 20 MHz
     - v_sw, from the quad's fundamental a1 = 2 I_IF / (gm v_g k_fold), and g_cross
   * - conv_transistors and conv_model
     - conv's deck through the run's netlist, and the model in the same conditions
     - gain_error_db
   * - two_tone_5000 and two_tone_10000
     - the model with tones at 1.800 and 1.802 GHz of 5 and 10 mV EMF each
     - iip3_mv, from the 5 mV run. The bench fails if the products do not grow as the third
       power (slope 2.5 to 3.5)

The quad run lets the fold nodes move, so the current that the quad passes between them at its
crossings counts in a1, together with the loss in its common-source capacitance at 1.8 GHz. The
parameters at each corner, from R7 (each run folder keeps them in model_parameters.txt):

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Unit
     - ss_cold
     - tt
     - ff_hot
   * - a_rf
     - RF coupling, pins to gates at 1.8 GHz
     - ratio
     - 0.8902
     - 0.8803
     - 0.8672
   * - g_rf
     - RF pin conductance
     - uS
     - 1346
     - 1287
     - 1285
   * - c_rf
     - RF pin capacitance
     - fF
     - 980.6
     - 955.8
     - 941.3
   * - a_lo
     - LO coupling, pins to gates at 1.79 GHz
     - ratio
     - 0.9656
     - 0.9618
     - 0.9564
   * - g_lo
     - LO pin conductance
     - uS
     - 1079
     - 1180
     - 1305
   * - c_lo
     - LO pin capacitance
     - fF
     - 307.7
     - 306
     - 310.1
   * - gm
     - RF pair, differential transconductance
     - mS
     - 15.14
     - 18.3
     - 21.71
   * - i_sat
     - RF pair, tanh limit
     - mA
     - 1.682
     - 2.892
     - 5.347
   * - v_sw
     - quad, switching width
     - mV
     - 216.2
     - 219.4
     - 273.9
   * - k_fold
     - fold split at low frequency
     - ratio
     - 0.9481
     - 0.9471
     - 0.9338
   * - f_fold
     - fold split pole
     - MHz
     - 295.6
     - 465.8
     - 667.6
   * - i_branch
     - branch current into each load
     - uA
     - 186.8
     - 369.5
     - 667.6
   * - i_os
     - offset current, IFP less IFN
     - nA
     - -262.7
     - -199
     - -154.2
   * - beta
     - load, square-law beta
     - mA/V^2
     - 6.792
     - 4.631
     - 3.084
   * - v_t
     - load, threshold
     - mV
     - 632
     - 545.9
     - 431.9
   * - c_out
     - IF node capacitance of core and DAC
     - fF
     - 314.8
     - 378.5
     - 450.5
   * - g_cross
     - conductance across IFP and IFN
     - uS
     - 6.952
     - 20.24
     - 72.34
   * - i_lsb
     - DAC unit current
     - uA
     - 0.9249
     - 1.51
     - 2.501
   * - i_half
     - half-LSB cell current
     - uA
     - 0.9352
     - 1.516
     - 2.502

The runs are without mismatch, so i_os is only the residual of the load law fitted on IFP and used
on IFN, about 0.1 mV at the IF. With mismatch the same readout gives the sample's offset.

The gain error is 0.032, 0.019 and 0.020 dB at ss_cold, tt and ff_hot (R7, model against the
extracted core), against 0.5. The IIP3 from the two-tone run is 1104, 755 and 888 mV at the pins,
peak differential per tone (stretch limit 250). It is the intercept of the weak nonlinearity (the
pair's tanh and the loads' square law). The cascode cut-off is a hard limit that sets in where the
quad's current into one fold node peaks at about i_branch / k_fold, well below any IIP3 figure, so
two tones whose summed peak nears the single-tone 1 dB point (76 mV at ss_cold) are clipped there. The model leaves out the fold
split's dependence on the cascode current and the quad's own nonlinearity beyond s.

.. image:: img/model_two_tone.png

Calibration controller
----------------------

rtl/sar_ctrl.sv holds code 32 for four clocks after reset, then decides one bit per rising clock
edge from the MSB down and moves the code on the falling edge, so the DAC has half a period to
settle. Its testbench (tb/sar_ctrl_tb.sv, ``make logic``) runs it in Icarus against a behavioural
trim loop (tb/analog_loop.sv) with the DAC step and half-LSB cell at their tt values (1.32 and
0.66 mV), a comparator offset of +-1.14 mV and seeded noise of 0.1 mV sigma clipped at 4 sigma.
It sweeps the IF offset from -48 to +48 mV in 0.25 mV steps for both comparator offsets, and adds
22 searches interrupted by a reset at each falling edge on either clock phase, 792 cases in all.
Each case's wait, trial bits, done and CMP_EN are checked edge by edge, and the final code must lie
between the ideal codes for the comparator's offset +-0.4 mV, or at code 0 or 63 on the right side
past the range. A reset test starts from unknown inputs and clock and counts unknown or floating
output bits over twelve clocks after release and at the end of the search. In R7 the testbench
reported 0 failures of 792 cases and the reset test 0 unknown bits.

The controller goes through the kit's stock OpenROAD flow (flow/, platform sky130hd) in a
60 x 60 um die. In R7 it placed 64 standard cells, 17 of them flip-flops, and 30 taps, 37 % of the
core. The flow repairs at the slow and fast corners and the script times the routed design at each with its
extracted parasitics and a 5 % derate at 10 MHz. In R7 the worst setup slack was 28.45 ns (slow
corner), the worst hold slack 0.206 ns (fast corner), with no routing DRC or antenna violations.

Layout
------

The core is drawn by layout/mixer_core.py (``make layout``) and passes Magic's and KLayout's DRC and
netgen's LVS in R7. The PMOS sources and the fold-node capacitors are at the top, then the PMOS
cascodes, the RF pair beside the quad, the tail pair, and the loads at the bottom.

.. image:: img/mixer_core_layout.png
