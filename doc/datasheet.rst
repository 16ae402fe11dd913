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

All figures below come from the CI run R20 named in the README, with the core, trim DAC and
comparator extracted from their layouts and the bias, common-mode loop, couplings and clock gate as
schematic, unless a line says otherwise.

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

All figures are from the CI run R20 named in the README, with the core, trim DAC and comparator
extracted and the other blocks as schematic. The model rows compare the Verilog-A model with that
circuit, and the DAC and comparator rows come from their own configurations, on each block alone.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - ss_cold
     - tt
     - ff_hot
   * - Conversion gain, dB
     - at least 8
     - 10.02
     - 10.75
     - 10.30
   * - Gain over 12 mismatch samples, least, dB
     - at least 8
     - 9.90
     - 10.69
     - 10.28
   * - Gain sigma over the same samples, dB
     - at most 0.15
     - 0.070
     - 0.047
     - 0.015
   * - Gain change at 350 and 450 mV of LO from 400 mV, dB
     - at most 0.5
     - 0.17
     - 0.25
     - 0.60 (open)
   * - Gain after start-up and trim, whole circuit, dB
     - at least 8
     - 9.93
     - 10.68
     - 10.25
   * - Input 1 dB compression at the pins, mV peak differential
     - at least 50
     - 89.3
     - 116.6
     - 159.4
   * - Compression, worst of 6 mismatch samples, mV
     - at least 50
     - 86.1
     -
     -
   * - Residual IF offset after trim, worst of 6 samples, mV
     - at most 10
     - 2.31
     -
     - 2.16
   * - IF offset before trim, largest of 6 samples, mV
     - printed
     - 5.88
     -
     - 6.84
   * - Input-referred noise at 10 MHz, nV/rtHz
     - at most 7
     - 5.08
     - 5.45
     - 6.09
   * - Supply current while mixing, mA
     - at most 7 at tt
     - 3.16
     - 4.91
     - 7.76
   * - Comparator offset sigma at the IF level, 30 samples, mV
     - at most 2.5
     -
     - 1.55
     -
   * - Comparator alone, offset sigma, 30 samples, mV
     - at most 2.5
     - 1.44
     - 1.54
     - 1.72
   * - Trim DAC alone, largest DNL, LSB
     - at most 0.5
     - 0.0079
     - 0.0026
     - 0.0006
   * - Trim DAC alone, steps the wrong way in 30 samples
     - at most 0
     - 0
     - 0
     - 0
   * - Trim DAC alone, largest DNL over 30 samples, LSB
     - at most 0.5
     - 0.321
     - 0.287
     - 0.257
   * - Least saturation margin of the stacked devices, mV
     - at least 50
     - 56.0
     - 75.0
     - 97.0
   * - Largest terminal voltage of a core device, 450 mV of LO, V
     - at most 1.95
     -
     -
     - 1.107
   * - Bias start-up after the supply reaches 90 %, us
     - at most 0.4
     - 0.063
     - 0.076
     - 0.058
   * - Common-mode loop phase margin, degrees
     - at least 45
     - 62.9
     - 60.2
     - 57.7
   * - Common-mode loop start-up after the supply reaches 90 %, us
     - at most 0.4
     - 0.11
     - 0.10
     - 0.10
   * - Model gain against the transistors, magnitude, dB
     - at most 0.5
     - 0.042
     - 0.027
     - 0.033
   * - Model 1 dB compression against the transistors', magnitude, dB
     - at most 1
     - 0.497
     - 0.574
     - 0.515
   * - IIP3 of the model at the pins, peak differential per tone, mV
     - at least 250 (stretch)
     - 400
     - 471
     - 530
   * - IIP3 of the transistors at the pins, two-tone run T4 (DAC before its redraw), mV
     - printed
     - 427
     - 434
     - 517

The supply current at ff_hot is above 7 mA, where the specification sets no limit. At 105 C and
1.65 V the gain is 10.51 dB at tt and 9.76 dB at ff, with least margins of 72.5 and 66.2 mV. The
gain's change with LO drive at ff_hot is open (see "Gain against LO drive" below). The
transistors' IIP3 comes from run T4, before the DAC's units were redrawn, and the model's IIP3 in
R20 equals T4's to the printed digit. The model's IIP3 lies within 1 dB of the transistors' at
every corner.

.. image:: img/gain_corners.png

Gain over temperature and supply
--------------------------------

``make gain-temperature`` runs the conv bench at -40, -10, 27, 60 and 105 C and at 1.65 and
1.95 V for each of the three process corners, each keeping its own resistor and capacitor corner,
and records every run in doc/data/gain_temperature.csv, failures too (run S2, on the tree
committed as c973ab8, whose circuits are those of R12). All 30 runs gave a figure. The gain stays
between 9.76 dB (ff, 1.65 V, 105 C) and 11.29 dB (ss, 1.95 V, 105 C). Fast silicon loses the most
gain at the hot end.

.. image:: img/gain_temperature.png

Common-mode loop
----------------

The loop (circuits/cm_loop.spice) senses each IF node with a 5.5/1 NMOS, one finger of the 22/1
load at the load's gate, so each sense device carries a quarter of its side's load current. A
240/0.5 PMOS mirror, degenerated on 240 ohm, returns their sum to PBIAS, the PMOS sources' gate,
against a sink in the bias (46/0.5, cascoded, on NBIAS). The loop settles where the load current
is twice the sink, so I_L follows the tail current through NMOS mirrors at one density, and the
cascode current I_C follows I_L. The sense gates load the IF with gate capacitance only. The DAC's
current is differential and passes the loop. A 14.5 pF MIM capacitor on PBIAS sets the dominant
pole, and 1.8 pF holds PCAS, whose divider is a 10 kohm node.

The cm_loop bench breaks the loop at the sense gates (closed for DC through 1 MH, driven for AC
through 1 F, with a copy of the two sense devices on the IF nodes) and ramps the supply from zero,
fast and slow, for the start-up.

.. list-table::
   :header-rows: 1

   * - Figure (cm_loop bench, R20)
     - ss_cold
     - tt
     - ff_hot
   * - Unity-gain frequency, MHz
     - 42.8
     - 53.3
     - 65.7
   * - Phase margin, degrees (at least 45)
     - 62.9
     - 60.2
     - 57.7
   * - Start-up from the supply at 90 %, us (at most 0.4)
     - 0.11
     - 0.10
     - 0.10
   * - IF common mode, V
     - 0.910
     - 0.966
     - 1.085
   * - Replica level, V
     - 0.906
     - 0.964
     - 1.084

Before the loop the load current was the small difference of the PMOS source current and the RF
current, and conv's gain over 12 mismatch samples at ss_cold spread from 9.84 to 11.62 dB (sigma
0.515 dB, run M1, commit a400ec2). With the loop and the degenerated reference, 12 seeds give
9.90 to 10.13 dB at ss_cold (sigma 0.070 dB), 10.69 to 10.82 dB at tt (0.047) and 10.28 to 10.33
dB at ff_hot (0.015), all in R20. R17 gave sigmas of 0.110, 0.071 and 0.021 dB on the same seeds,
which drew other devices before the bias was split into shared and per-channel parts. The largest contributions left, read from per-device
sensitivities on the schematic before the quad was widened (doc/failures.rst), are the beta
multiplier's NMOS pair and the loop's reference sink.

Gain against LO drive
---------------------

The lo_drive bench runs conv's chain at 350, 400 and 450 mV of LO (peak differential EMF from
50 ohm) and prints the largest change from the 400 mV gain. The quad is 4 x 240/0.15, twice the
first cut's width. In R20:

.. list-table::
   :header-rows: 1

   * - Gain, dB
     - ss_cold
     - tt
     - ff_hot
   * - LO 350 mV
     - 9.86
     - 10.50
     - 9.70
   * - LO 400 mV
     - 10.02
     - 10.75
     - 10.30
   * - LO 450 mV
     - 10.16
     - 10.91
     - 10.72
   * - Largest change, dB (at most 0.5)
     - 0.17
     - 0.25
     - 0.60 (open)

At ff_hot the constant-g_m bias gives the quad its largest current, and the quad stays in moderate
inversion, so 350 mV of LO no longer switches it fully. The LO reaches the gates at 0.85 to 0.89
of its EMF (noise bench, lo_gate_mv), since each side's 50 ohm drives the gates of two 240 um
devices. Wider quads were tried and did worse (doc/failures.rst, "Gain against LO drive at
ff_hot"), so the row stays open in signoff/pending.

VLO sits 0.07 to 0.11 V below VDD, so at ff_hot the LO lifts the quad's gates to 2.043 V, above
the 1.95 V supply. The device_voltage bench runs the chain at 450 mV of LO at ff_hot and prints
the largest gate-source, gate-drain and drain-source voltage of every core device over four LO
periods. The largest is 1.107 V, at a load, against the 1.95 V operating maximum of the kit's
1.8 V devices (SkyWater SKY130 PDK documentation, Device Details, "1.8V NMOS FET" and "1.8V PMOS
FET"). The quad's largest is 0.853 V.

Compression
-----------

The compression bench measures the gain at 5 mV EMF, then steps up from 50 mV, each step going to
where a power law through the two highest runs' gain drops puts the 1 dB crossing, but at least
1.5 and at most 2.25 times up. It then refines the bracket, in at most nine runs, and prints the least PMOS
cascode current of the run nearest the answer. In R20 it took six runs at tt and ss_cold and seven
at ff_hot. The least cascode current falls from 274 to 4.9 uA at tt and from 169 to 0.7 uA at
ss_cold, so there the gain drops where the cascode cuts off on the peaks of the IF current. At
ff_hot 54 uA of 472 uA is left, so the fast corner compresses before cut-off.

.. image:: img/compression.png

Offset trim
-----------

The trim DAC steers binary-weighted PMOS currents between the two loads, so its step at the IF is
a current over the load's g_m and scales with the load overdrive. Its range at ss_cold is therefore
about half that at ff_hot, while the untrimmed offset does not scale with it. The trim_range
bench takes the range and step from operating points at codes 0, 32 and 63 with the LO quiet, and
the untrimmed offset at code 32 with the half-LSB cell on from a short transient with the LO
running and the RF quiet, averaged over ten LO periods. A second transient at code 0 gives the
step with the LO running, which the table sets beside the DC step. The first five rows are single
runs without mismatch (run D1, ``signoff sim signoff/schimix.toml trim_range --corner C --samples
0`` on the tree of commit 1f5c426, with the DAC's units as two 1 um fingers before their
redraw), and the last two are from the 30 samples of R20. All are on the extracted core and DAC.
The redraw lowered the reach and the DC step at ss_cold by 0.45 % (27.04 against 27.17 mV of reach
in a run at ss_cold without mismatch), since the new unit's larger source-gate voltage leaves the
bias's DAC sink 50 mV less.

.. list-table::
   :header-rows: 1

   * - Figure, mV differential
     - ss_cold
     - tt
     - ff_hot
   * - Range, code 0 to code 63
     - 55.2
     - 80.3
     - 112.0
   * - Step (LSB) at DC
     - 0.876
     - 1.275
     - 1.778
   * - Step with the LO running, code 32 to code 0
     - 0.894
     - 1.332
     - 1.926
   * - Half-LSB cell
     - 0.44
     - 0.64
     - 0.89
   * - Reach from code 32, positive and negative offsets
     - 27.2 and 28.0
     - 39.5 and 40.8
     - 55.1 and 56.9
   * - Reach in the weaker direction, least of 30 samples
     - 24.7
     -
     - 52.1
   * - Untrimmed offset sigma, 30 samples
     - 2.97
     -
     - 3.77

With the LO running, the step is 2 % larger at ss_cold, 4 % at tt and 8 % at ff_hot, the same in
every one of R20's samples to within 0.4 %. The reach is taken at DC, so it errs low. The reach
must be at least four times the untrimmed sigma at both corners. It is 8.3 times at ss_cold and
13.8 times at ff_hot.

The DAC alone (signoff/trim_dac.toml, both IF nodes held at 0.97 V, a 12.5 uA reference) has a
largest DNL of 0.0026, 0.0079 and 0.0006 LSB at tt, ss_cold and ff_hot in R20. Over 30 mismatch
samples at each corner no step goes the wrong way, and the largest DNL is 0.287 LSB at tt, 0.321 at
ss_cold and 0.257 at ff_hot, each held to 0.5 LSB. Units of 2.85/2.85, twice the earlier area,
brought the DNL's sigma at the major carry from about 0.2 to about 0.14 LSB (0.482, 0.548 and
0.430 LSB in R17).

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
LO coupling. The bench takes G(v) from a DC sweep of the balanced quad over +-450 mV in 10 mV steps, averages it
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

In R20 the parts were, in nV/rtHz at the pins:

.. list-table::
   :header-rows: 1

   * - Part
     - ss_cold
     - tt
     - ff_hot
   * - Static bracket, before (pi/2)^2
     - 2.65
     - 2.83
     - 3.04
   * - Switching, white
     - 1.09
     - 1.38
     - 1.84
   * - Switching, flicker
     - 0.94
     - 1.35
     - 2.02
   * - Switching, common-source capacitance (upper bound)
     - 2.52
     - 2.48
     - 2.59
   * - input_nv
     - 5.08
     - 5.45
     - 6.09
   * - First cut's estimate, input_old_nv
     - 7.56
     - 8.04
     - 8.61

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
   * - 1.22 to 1.24
     - the residual offset is read over 36 LO periods, and the code at 1.23
   * - 1.245
     - the RF tone starts
   * - 1.265 to 1.365
     - gain window, supply current averaged

The bias settles in 0.058 to 0.076 us after the supply reaches 90 %, the coupling gates in 0.12 to
0.21 us (bias_start bench) and the common-mode loop in 0.10 to 0.11 us (cm_loop bench, both R20).
The latest, the coupling gates at ss_cold, falls about 0.30 us after the supply starts in the
system run, whose supply reaches 90 % at 0.09 us, so the first decision at 0.65 us comes 0.35 us
after it, and the untrimmed read at 0.5 us 0.20 us after it. In the pair the couplings settle
later, 0.44 us after the supply starts at ss_cold (see "Quadrature pair").
The run ends at 1.365 us, 0.185 us shorter than the first cut's, with the gaps before the residual
read and the gain window cut. The largest time step is 10 ps, from the convergence run C1
(``make convergence``, doc/data/convergence.csv): at every corner the gain at 10 ps is within
0.006 dB of the 5 ps figure and both offsets within 3 uV. At 20 ps every run stopped with a time
reversal in the co-simulation (doc/failures.rst).

.. image:: img/system_tt.png

The gain, compression, noise, two-tone and whole-circuit plots are drawn by doc/plots.py from
R20's own files (doc/plots.py on that run's folder with RUN=R20, as ``make plots`` does on
build/signoff/schimix), and the temperature plot from S2's CSV.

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
- The RF pair gives i_pair = i_sat tanh(gm v_g / i_sat). gm is the pair's small-signal slope, and
  i_sat is set so that the tanh's cubic, -gm^3 / (3 i_sat^2), is the pair's own at 1.8 GHz.
- The quad multiplies it by s = tanh(v_lo / v_sw), so the fold nodes take +-i_pair s / 2.
- Each fold node is a node of the model. Its voltage y is the PMOS cascode's source voltage
  expressed in amperes of the cascode's g_m at rest. The quad's current there meets three others:
  the cascode's change from its rest current, the loss into the PMOS source's output conductance
  and the quad's crossings, y (1 - k_fold) / k_fold, and the fold capacitance,
  (dy/dt) / (2 pi f_fold k_fold). For small signals this is the split k_fold / (1 + j f / f_fold).
- The cascode follows the EKV interpolation of its current against its source voltage,
  I = (I_rest / ic_fold) ln(1 + e^u)^2, with u shifted so that I = I_rest and dI/dy = 1 at y = 0.
  ic_fold is the cascode's inversion coefficient at rest. As the quad takes current from a fold
  node, the cascode's g_m falls, the loss takes a larger share of the IF current, and the branch
  current into the load falls smoothly toward zero. This is where the transistors compress.
- The rest currents are i_branch +- i_os / 2.
- The DAC adds i_lsb (63 - code) + i_half HALF to IFP and i_lsb code to IFN.
- Each load follows the alpha-power law, I = (beta/2)(V - v_t)^alpha, beside c_out. alpha is 2
  for a square-law device and falls toward 1 as velocity saturation and mobility degradation set
  in. It sets the curvature of the load's V(I), whose expansion cancels part of the pair's
  compression. g_cross across IFP and IFN is the conductance that the switching quad adds through
  the cascodes.

The model uses no cross, timer, transition, idtmod or absdelay, since OpenVAF is continuous-time
only. Logic inputs pass through a tanh of 50 mV width about VDD/2. The common-mode loop is not in
the model. It holds the PMOS sources' gate, whose value at the operating point is in the other
parameters, and the model's compression points agree with the transistors' without it.

The model bench (``measure.model``, decks in benches/model/) characterises every parameter at the
run's corner from its blocks: the drawn core and DAC from their extraction, and the bias, loop and
couplings as schematic. The extracted netlist carries the schematic's names for the core's inner
nets, so the bench copies the extracted core with the fold nets fp and fn brought out as ports and
changes nothing else. It then runs:

.. list-table::
   :header-rows: 1

   * - Run
     - Conditions
     - Parameters
   * - blocks_ac
     - operating point, then AC of each coupling into the core's gates
     - a_rf, g_rf, c_rf, a_lo, g_lo, c_lo, and the operating point that the other runs hold,
       PBIAS among it
   * - fold_0, and two more with a draw
     - quad held in one state, PBIAS held, AC currents into the fold nodes and then the IF nodes,
       with no DC draw and with 0.5 and 0.85 of the branch current drawn from each fold node
     - the held split and pole, c_out, and ic_fold, fitted to the split at the three branch
       currents. The fit must meet each split within 0.01
   * - blocks_dc
     - fold and IF nodes held, gates swept +-300 mV
     - gm (slope of an odd fit to the fifth power within +-60 mV), i_lsb, i_half
   * - pair_rf
     - quad held in one state, fold and IF nodes held, two tones at 1.800 and 1.810 GHz of 40 mV
       EMF each through the RF coupling, read over 120 to 220 ns
     - i_sat, from the pair's third-order products against the gate's fundamentals (the
       fundamentals' own compression taken off)
   * - load
     - fold nodes free, IFP swept from 600 mV below to 80 mV above its operating point
     - beta, v_t and alpha (through the current, slope and curvature at the operating point), and
       i_branch and i_os from the current balance at the operating point
   * - quad
     - RF and LO running as in conv, IF nodes held with a 10 mV differential probe at 20 MHz, and
       a 40 uA differential probe at 30 MHz into the fold nodes
     - k_fold and f_fold while the quad switches (the 30 MHz split, with the held fold
       capacitance), v_sw from the quad's fundamental a1 = 2 I_IF / (gm v_g k_fold), and g_cross
   * - conv_transistors and conv_model
     - conv's deck through the run's netlist, and the model in the same conditions
     - gain_error_db
   * - two_tone_5000 and two_tone_10000
     - the model with tones at 1.800 and 1.802 GHz of 5 and 10 mV EMF each
     - iip3_mv, from the 5 mV run. The bench fails if the products do not grow as the third
       power (slope 2.5 to 3.5)

While the quad switches, its crossings conduct between the two fold nodes, so the split is lower
than with the quad held: 0.896 against 0.955 at ss_cold, 0.862 against 0.950 at tt and 0.777
against 0.937 at ff_hot in run T4 (below). The fold runs give the split's fall with the branch
current, which the law follows within 0.0064:

.. list-table::
   :header-rows: 1

   * - Corner
     - Branch current, uA
     - Split held
     - Law
     - Pole, MHz
     - Law's pole, MHz
   * - ss_cold
     - 222.4, 118.1, 48.1
     - 0.9545, 0.9303, 0.8609
     - 0.9545, 0.9287, 0.8622
     - 319.9, 189.1, 86.4
     - 319.9, 204.3, 105.7
   * - tt
     - 345.4, 185.0, 77.4
     - 0.9497, 0.9251, 0.8558
     - 0.9497, 0.9231, 0.8574
     - 410.7, 249.5, 118.3
     - 410.7, 268.6, 144.7
   * - ff_hot
     - 555.1, 303.0, 133.2
     - 0.9372, 0.9065, 0.8085
     - 0.9372, 0.9001, 0.8140
     - 528.7, 322.2, 157.4
     - 528.7, 332.3, 178.4

The law holds the fold capacitance fixed, and its pole lies 3 to 22 % above the measured one at
the lower currents. At 10 MHz that moves the split by under 0.3 %. The parameters at each corner
come from the model bench's runs in T4 (``make two-tone`` at commit 8e7b320, which runs the model
bench at each corner beside the transistors' two-tone), and each run folder keeps them in
model_parameters.txt:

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
     - 0.8933
     - 0.8828
     - 0.8695
   * - g_rf
     - RF pin conductance
     - uS
     - 1279
     - 1271
     - 1282
   * - c_rf
     - RF pin capacitance
     - fF
     - 952.4
     - 936.2
     - 924.6
   * - a_lo
     - LO coupling, pins to gates at 1.79 GHz
     - ratio
     - 0.9373
     - 0.9307
     - 0.9214
   * - g_lo
     - LO pin conductance
     - uS
     - 1017
     - 1106
     - 1212
   * - c_lo
     - LO pin capacitance
     - fF
     - 559.5
     - 553.5
     - 557.2
   * - gm
     - RF pair, small-signal differential transconductance
     - mS
     - 14.81
     - 17.72
     - 20.9
   * - i_sat
     - RF pair, tanh limit from its cubic at 1.8 GHz
     - mA
     - 1.993
     - 3.271
     - 5.632
   * - v_sw
     - quad, switching width
     - mV
     - 169.1
     - 165.6
     - 167.8
   * - k_fold
     - fold split at i_branch while the quad switches
     - ratio
     - 0.896
     - 0.8615
     - 0.7768
   * - f_fold
     - fold split pole while the quad switches
     - MHz
     - 340.8
     - 452.8
     - 637.9
   * - ic_fold
     - PMOS cascode, inversion coefficient at i_branch
     -
     - 2.129
     - 2.771
     - 0.7766
   * - i_branch
     - branch current into each load
     - uA
     - 222.5
     - 345.5
     - 555.1
   * - i_os
     - offset current, IFP less IFN
     - nA
     - -223.6
     - -159.3
     - -106
   * - beta
     - load, alpha-power law coefficient
     - mA/V^alpha
     - 6.807
     - 4.869
     - 3.804
   * - alpha
     - load, alpha-power law exponent
     -
     - 1.91
     - 1.767
     - 1.656
   * - v_t
     - load, threshold
     - mV
     - 653.2
     - 610.6
     - 572.5
   * - c_out
     - IF node capacitance of core and DAC
     - fF
     - 415.5
     - 571.9
     - 761.5
   * - g_cross
     - conductance across IFP and IFN
     - uS
     - 10.27
     - 26.48
     - 82.59
   * - i_lsb
     - DAC unit current
     - uA
     - 0.9394
     - 1.465
     - 2.318
   * - i_half
     - half-LSB cell current
     - uA
     - 0.9487
     - 1.471
     - 2.32

The runs are without mismatch, so i_os is only the residual of the load law fitted on IFP and used
on IFN, about 0.1 mV at the IF. With mismatch the same readout gives the sample's offset.

The gain error is 0.042, 0.028 and 0.012 dB at ss_cold, tt and ff_hot (T4, model against the
extracted core), against 0.5.

The model_compression bench characterises the model as the model bench does, then searches the
1 dB point of the model and of the transistors at the run's corner, each in its own runs. The
transistors' search starts just below the model's answer to save runs, and still brackets and
refines its own answer. In run W3c (``signoff sim signoff/schimix.toml model_compression --corner C
--samples 0`` at commit 8e7b320):

.. list-table::
   :header-rows: 1

   * - Input 1 dB compression at the pins, mV
     - ss_cold
     - tt
     - ff_hot
   * - Model
     - 94.5
     - 124.5
     - 169.1
   * - Transistors
     - 89.2
     - 116.5
     - 159.3
   * - Difference, dB (project row, at most 1)
     - 0.498
     - 0.574
     - 0.515

In R17, before the pair's tanh took its cubic at 1.8 GHz and the loads the alpha-power law, the
differences were 0.097, 0.105 and 0.003 dB. The tanh fitted over +-200 mV then had 1.37 times the
pair's small-signal cubic. Now the tanh saturates at a higher current (i_sat
1.99 mA against 1.68 at ss_cold), so the model's compression lies 0.5 to 0.6 dB high, within
the row, and its IIP3 is near the transistors'.

The model's IIP3 from the two-tone run is 400, 471 and 530 mV at the pins, peak differential per
tone, at ss_cold, tt and ff_hot (stretch limit 250), with third-order slopes of 3.01, 3.01 and
3.00. ``make two-tone`` runs the transistors' two-tone on the extracted core outside CI
(doc/two_tone.py, tones at 1.800 and 1.801 GHz of 20 and 40 mV EMF each, a 1 us window after
20 ns) beside the model bench at each corner, and records both in doc/data/two_tone.csv. In run T4
(``make two-tone`` at commit 8e7b320):

.. list-table::
   :header-rows: 1

   * - IIP3 at the pins, mV per tone
     - ss_cold
     - tt
     - ff_hot
   * - Transistors
     - 427
     - 434
     - 517
   * - Third-order slope of the transistors
     - 3.50
     - 3.10
     - 3.03
   * - Model
     - 400
     - 471
     - 530
   * - Model less transistors, dB
     - -0.57
     - +0.71
     - +0.22

The model is within 1 dB of the transistors at every corner. At ss_cold the transistors' products
grow with a slope of 3.50 between 20 and 40 mV per tone, so higher orders already add to them
there. The IIP3 is where the RF pair's compressive cubic and the diode loads' expansive one nearly
cancel, and the loads' cubic scales as 1/i_branch^2, so a small error in either moves the
intercept far. Three attempts are recorded in doc/failures.rst ("Model's IIP3 at ss_cold"). The
model had been 3.0 dB below the transistors at ss_cold with a tanh fitted over +-200 mV and
square-law loads. The loads' alpha-power law and the pair's small-signal cubic brought that to
1.13 dB (run W3a, at commit f1e25d7), and the pair's cubic at 1.8 GHz, 7.4 % below the DC sweep's
there, to 0.57 dB.

The same cancellation explains why the model's IIP3 at ss_cold fell from 1104 mV in R7 to 421 mV
in R12. In run Y4a, R12's model (commit b3319bb) with R12's parameters at ss_cold gave 421.0 mV,
and with R7's i_branch (186.8 against 231.6 uA) 833.1 mV. With R7's LO coupling and v_sw as well it
gave 1056.9 mV, so the common-mode loop's larger branch current made most of the fall and the
wider quad's LO drive most of the rest. The cascode cut-off is a hard limit that sets in where the
quad's current into one fold node nears the branch current, well below any IIP3 figure, so two
tones whose summed peak nears the single-tone 1 dB point are clipped there.

The plot below is R20's model run at tt, with the model of the third attempt.

.. image:: img/model_two_tone.png

Calibration controller
----------------------

rtl/sar_ctrl.sv holds code 32 for four clocks after reset, then decides one bit per rising clock
edge from the MSB down and moves the code on the falling edge, so the DAC has half a period to
settle. Its testbench (tb/sar_ctrl_tb.sv, ``make logic``) runs it in Icarus against a behavioural
trim loop (tb/analog_loop.sv) with a DAC step and half-LSB cell of 1.32 and 0.66 mV (their tt
values before the common-mode loop; 1.27 and 0.64 mV now), a comparator offset of +-1.14 mV (the
schematic comparator's sigma at tt; the drawn one's is 1.54 mV) and
seeded noise of 0.1 mV sigma clipped at 4 sigma.
It sweeps the IF offset from -48 to +48 mV in 0.25 mV steps for both comparator offsets, and adds
22 searches interrupted by a reset at each falling edge on either clock phase, 792 cases in all.
Each case's wait, trial bits, done and CMP_EN are checked edge by edge, and the final code must lie
between the ideal codes for the comparator's offset +-0.4 mV, or at code 0 or 63 on the right side
past the range. A reset test starts from unknown inputs and clock and counts unknown or floating
output bits over twelve clocks after release and at the end of the search. In R20 the testbench
reported 0 failures of 792 cases and the reset test 0 unknown bits, at both widths.

The controller goes through the kit's stock OpenROAD flow (flow/, platform sky130hd) in a
60 x 60 um die. In R12 it placed 64 standard cells, 17 of them flip-flops, and 30 taps, 37 % of the
core. The flow repairs at the slow and fast corners and the script times the routed design at each with its
extracted parasitics and a 5 % derate at 10 MHz. In R20 the worst setup slack was 28.45 ns (slow
corner), the worst hold slack 0.206 ns (fast corner), with no routing DRC or antenna violations.
The pair's two-channel controller, through the same flow in the same die, gave 28.38 and 0.209 ns
and no violation.

Layout
------

The core is drawn by layout/mixer_core.py (``make layout``) and passes Magic's and KLayout's DRC and
netgen's LVS in R20. The PMOS sources and the fold-node capacitors are at the top, then the PMOS
cascodes, the RF pair beside the quad, the tail pair, and the loads at the bottom.

.. image:: img/mixer_core_layout.png

The pair's two cores are drawn as one block by layout/mixer_iq.py from the core's GDS: the Q core
is the I core mirrored about the vertical axis on which the RF gates arrive, with both cores' port
sides facing an 8.4 um gap. GP runs up the axis on met3 and lands on a met2 bar that reaches both
cores' GP tracks, and GN comes as two mirrored met3 branches onto its own bar, so each RF gate net
reaches both cores with the same length, layers and vias. Each core's LO trunks run straight up to
the top edge, away from the RF feed, so LIP and LQP (and LIN and LQN) have the same length and the
same neighbours. The extraction bears this out: every I and Q counterpart capacitance is the same,
for example 2.288 fF from GP to LIP and to LQP. The pair is 194.9 by 158.0 um (30791 um2), its
extraction holds 360 devices, and signoff/mixer_iq.toml holds it to DRC, LVS and both channels'
gain on the extracted pair.

.. image:: img/mixer_iq_layout.png

The trim DAC is drawn by layout/trim_dac.py and the comparator by layout/comparator.py, each on
Magic's generators in the same way, and each has a sign-off configuration of its own
(signoff/trim_dac.toml and signoff/comparator.toml, kind analog) with its DRC, LVS and its rows on
the block alone at the three corners. Both passed DRC and LVS and ended SIGNOFF PASS in R20. The
main configuration lists both with their layouts beside the core, so every bench there simulates the
three blocks extracted.

The DAC's 63 unit sources, the reference diode's eight and the half-LSB cell's unit fill an array of
6 rows by 12 places. Each unit is one finger of W = L = 2.85 um, and two units share an island with
VDD in the middle and a drain at each side, so any two units can share one and neighbouring islands
share a guard-ring strip. Every bit's units are point-symmetric about the array's centre (top row
first, digits are bits, R the reference, H the half-LSB cell):

.. code-block:: text

   5 5 R 3 4 5 5 4 3 R 5 5
   4 5 2 4 4 5 5 4 4 2 5 4
   R 3 5 5 5 H 1 5 5 5 3 R
   R 3 5 5 5 1 0 5 5 5 3 R
   4 5 2 4 4 5 5 4 4 2 5 4
   5 5 R 3 4 5 5 4 3 R 5 5

The two units of bit 1 straddle the centre, bit 0 and H sit half a row and half a place either side
of it, and every other bit is centred exactly. The symmetry also gives every bit of more than one
unit as many units left of their island's VDD stripe as right of it. A full row of dummy units runs
above and below the array and a dummy unit ends every row, all on VDD. The steering switches and the
inverters sit in two rows below the array, and the shared nets run on met3 trunks at the left. The
DAC is 79.2 by 114.6 um (9071 um2), and its extraction holds 140 devices, against 248 when each unit
was two 1 um fingers (doc/failures.rst, "Trim DAC DNL over mismatch at ss_cold, and the DAC's share
of CI time").

.. image:: img/trim_dac_layout.png

The comparator is mirrored about one vertical axis, with P and N nets swapped across it, so OUTP and
OUTN, DIP and DIN and the filter's nodes see the same wiring. From the bottom: the filter (MIM
capacitors outside, resistors beside the axis), the tail switch as one finger on each side, the
input pair as ABBA in one row with a dummy finger on TAIL at each end, the NMOS and then PMOS latch
pairs with the precharge devices beside them, and the output inverters, set and reset gates and
NOR latch in two mirrored rows above. Tracks that cross the axis run in pairs between VSS shields,
and the pair member nearer its row alternates from channel to channel. The comparator is 58.1 by
134.8 um (7836 um2).

.. image:: img/comparator_layout.png

Quadrature pair
---------------

schimix_iq puts an I and a Q channel on one RF input, one bias and one calibration controller, for
a receiver whose 10 MHz IF leaves the image only 20 MHz from the wanted channel, where no RF filter
can reach it. The image is rejected by matching, when the two IF outputs are combined with a 90
degree shift after the mixer. Each channel is a whole Schimix signal path (LO coupling, mixer core,
common-mode loop, trim DAC and comparator), and the two cores are drawn as one block, mixer_iq.

::

                       +-> RF pair I -> quad I -> loads I -> IFIP, IFIN -> comparator I -> CMPI
   RFP, RFN -> two RF couplings        ^ LOIP, LOIN -> LO coupling I     ^ trim DAC I <- TI0..TI5
                       +-> RF pair Q -> quad Q -> loads Q -> IFQP, IFQN -> comparator Q -> CMPQ
                                       ^ LOQP, LOQN -> LO coupling Q     ^ trim DAC Q <- TQ0..TQ5
   bias_iq: one reference, shared levels, a loop sink and a DAC reference per channel
   sar_ctrl with CHANNELS = 2: both searches on the same clock edges

What the channels share and what they don't follows from what each block sets:

- Two RF pairs on one pair of gates double the gate load, from about 0.85 to 1.7 pF per side. Two
  coupling instances in parallel (16 pF and 500 ohm per side) keep the single channel's divider,
  so the gain and the noise of each channel stay those of the single channel.
- Each common-mode loop holds its own channel's load current, so each needs its own reference sink
  on its own PMOS sources' gate. On one PBIAS the two loops would hold only the mean of the two
  load currents, and each gain would again rest on the small difference of two mirrored currents.
- Each trim DAC's eight-unit reference diode needs its own 12.5 uA. Two diodes on one NDAC would
  halve each unit's current and each channel's reach.
- One clock buffer and one AND gate clock both comparators, so both decide on the same edge and
  both DACs move on the same falling edges. The controller trims both offsets in the single
  channel's seven clocks.

The bias (circuits/bias.spice) is split for this into bias_lines, the reference and the levels
that every channel shares, and bias_channel, the loop sink and the DAC reference of one channel.
The single channel's bias is one of each, and bias_iq is bias_lines with two bias_channel
instances.

Pins of the pair
~~~~~~~~~~~~~~~~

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
     - RF, 1.8 GHz, AC-coupled on chip through two 8 pF couplings in parallel, biased through 500 ohm
   * - LOIP, LOIN
     - input
     - I channel's LO, 1.79 GHz, 400 mV peak differential from 50 ohm per side
   * - LOQP, LOQN
     - input
     - Q channel's LO, the same, lagging LOIP by 90 degrees
   * - IFIP, IFIN, IFQP, IFQN
     - output
     - I and Q IF, 10 MHz, each for a 0.5 pF and 10 kohm next stage
   * - CLK
     - input
     - 10 MHz calibration clock, 0 to VDD
   * - CMP_EN
     - input
     - from the controller: runs both comparators' clock and both half-LSB cells
   * - TI0 to TI5, TQ0 to TQ5
     - input
     - the two trim codes from the controller, trim[0] and trim[1] of its packed port
   * - CMPI, CMPQ
     - output
     - the two comparator decisions, cmp[0] and cmp[1] of the controller

The operating conditions are those of the single channel, with two LO sines of 400 mV peak
differential each, Q lagging I by 90 degrees, and a load on each IF pair.

Results of the pair
~~~~~~~~~~~~~~~~~~~

All figures of this section come from run R20, the CI run named in the README, in its own
configuration signoff/schimix_iq.toml, with mixer_iq, both trim DACs and both comparators
extracted from their layouts and bias_iq, the couplings, the common-mode loops and the clock gate
as schematic, unless a line says otherwise. The rows are the project's own.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Conversion gain, I and Q, dB
     - at least 8
     - 10.64, 10.64
     - 9.86, 9.86
     - 10.29, 10.29
   * - Gain imbalance, dB
     - at most 0.3
     - 0.0001
     - 0.0001
     - 0.0000
   * - Phase error from 90 degrees, degrees
     - at most 1
     - 0.000
     - 0.001
     - 0.001
   * - Image rejection from those two, dB (100 is measure.iq's cap)
     - at least 35
     - 100.0
     - 100.0
     - 100.0
   * - Gain imbalance, worst of 6 samples, dB
     - at most 0.3
     -
     - 0.194
     -
   * - Phase error, worst of 6 samples, degrees
     - at most 1
     -
     - 0.308
     -
   * - Image rejection, least of 6 samples, dB
     - at least 35
     -
     - 38.9
     -
   * - Image rejection measured at 1.78 GHz, dB (at the cap)
     - at least 35
     - 100.0
     -
     -
   * - Formula against the image run, Q LO 1 degree late, dB
     - at most 0.5
     - 0.015
     -
     -
   * - Gain after power-up and the shared trim, I and Q, dB
     - at least 8
     - 10.57, 10.57
     - 9.77, 9.76
     - 10.24, 10.24
   * - Residual IF offset, I and Q, mV
     - at most 10
     - 0.68, 0.67
     - 0.37, 0.35
     - 1.15, 1.16
   * - Residual offset, worst of 2 samples, I and Q, mV
     - at most 10
     -
     - 0.33, 1.93
     - 0.80, 1.78
   * - Supply current of the pair while mixing, mA
     - at most 9
     - 8.63
     -
     -
   * - Trim reach at code 32, weaker direction, I and Q, mV
     - at least 24
     -
     - 27.0, 27.0
     - 55.0, 55.0
   * - Least reach of 10 samples less 4 sigma of their untrimmed offset, I and Q, mV
     - at least 0
     -
     - 12.1, 15.7
     - 39.1, 40.0
   * - Couplings settled, both RF and both LO gates, us
     - at most 0.4
     - 0.257
     - 0.350
     - 0.198
   * - Input-referred noise at 10 MHz, I and Q, nV/rtHz
     - at most 7
     - 5.43, 5.43
     - 5.06, 5.06
     - 6.07, 6.07
   * - Controller with two channels: failures, unknowns after reset, d_cosim check
     - 0
     - 0, 0, 0
     -
     -
   * - Routed two-channel controller: setup slack, hold slack (ns), violations
     - at least 0, at least 0, 0
     - 28.38, 0.209, 0
     -
     -

With no mismatch the two channels are the same circuit drawn as mirror images, so their gains agree
to about 1e-4 dB and their IF tones lie within a thousandth of a degree of 90 degrees, and the
rejection prints at measure.iq's 100 dB cap at every corner. That says only that the drawing is
symmetric. What sets the rejection is mismatch. At ss_cold the imbalance over the 6 samples in CI
reaches 0.194 dB, which leaves 38.9 dB of rejection against the 35 dB row. The phase error over the
same samples stays under 0.31 degree and costs little beside it, since the rejection goes as
4 / (delta^2 + phi^2) for a small gain error delta and phase error phi in radians. The common-mode
loop of each channel holds that channel's load current, so what remains is the matching of the RF
pairs, quads and loads themselves.

The rejection is computed from each channel's gain and phase in one FFT window (measure/iq.py),
as IRR = (1 + 2 e cos(phi) + e^2) / (1 - 2 e cos(phi) + e^2) with e the ratio of the two IF
amplitudes. The image_iq bench checks that formula: it runs the pair with the RF at 1.8 GHz and
then at the image, 1.78 GHz, combines the two IF outputs with the Q tone turned back by 90 degrees
(the quarter-period shift of a single tone), and takes the ratio of the two combined outputs. With
the pair as drawn the image lies more than 100 dB down, past the cap, where the transient's own
accuracy would set the reading, so the bench repeats the pair of runs with its Q LO one degree
late. There the formula and the measured rejection of 40.7 dB differ by 0.015 dB.

The supply current of the whole pair while mixing is 8.63 mA at tt, against the single channel's
4.91 mA: two cores, loops and DACs with one bias. The comparators draw nothing once their clock
stops. At ss_cold and ff_hot, where no row applies, the same runs print 5.53 and 13.76 mA.

The pair's couplings settle later than the single channel's, since VRF and VLO each charge four
8 pF capacitors. The first run settled 0.441 us after the supply reached 90 % at ss_cold, and the
bias's start-up device went from 1/1 to 4/0.5 (doc/failures.rst). In system_iq the couplings are
settled about 0.44 us after the supply starts at ss_cold, 0.21 us before the first decision at
0.65 us.

The noise estimate of each channel follows the single channel's method (benches/noise_iq.sp and
``measure.noise --pair``): each channel's .noise with its own quad held and the other channel's
held too, and both couplings counted. The steering of each quad over the LO swing comes from a
slow ramp of the LO difference rather than a DC sweep, which took 4 s a point here since every
point needed gmin stepping. At tt the ramp moved the figure by 0.004 % against the sweep. Each
channel's figure lies about 0.02 nV/rtHz below the single channel's, almost all of it in the
common-source capacitance term.

Over mismatch
~~~~~~~~~~~~~

``make iq-sweep`` runs conv_iq and system_iq over 10 fixed-seed mismatch samples at ss_cold and at
ff_hot and writes doc/data/iq_sweep.csv (generated by doc/iq_sweep.py). Run P2 is ``make iq-sweep``
at commit a42ff6a, on the extracted pair, DACs and comparators, started beside R20 at the lowest
priority. Its first six samples at ss_cold are CI's own, so they repeat R20's figures. signoff sim
ended with exit status 1 there, since the supply row, set at tt alone, misses at ff_hot once the
corners are given on the command line, and the generator then stopped; it now accepts that status
and fails on any missing sample instead, and ``doc/iq_sweep.py --collect`` wrote the CSV from P2's
folder.

.. list-table::
   :header-rows: 1

   * - Figure, over 10 samples
     - ss_cold
     - ff_hot
   * - Gain imbalance, worst, dB (at most 0.3)
     - 0.194
     - 0.039
   * - Phase error from 90 degrees, worst, degrees (at most 1)
     - 0.308
     - 0.075
   * - Image rejection, least, dB (at least 35)
     - 38.9
     - 52.9
   * - Image rejection, mean, dB
     - 47.7
     - 59.8
   * - Residual offset after the shared trim, worst, I and Q, mV (at most 10)
     - 1.50, 1.93
     - 1.77, 2.61

Every sample meets every row. The spread is widest at ss_cold, where the currents are least: the
imbalance's sigma there is 0.050 dB, about the 0.05 dB that the loop was expected to leave, against
0.013 dB at ff_hot, and the rejection's mean falls from 59.8 to 47.7 dB. The one sample under 40 dB,
the sixth at ss_cold, has 0.194 dB of imbalance and 0.25 degree of phase error.
