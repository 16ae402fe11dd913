Schimix datasheet
=================

Schimix converts a 1.8 GHz RF tone to a 10 MHz IF with a 1.79 GHz LO. An NMOS pair (320/0.5 each,
about 1.3 mA at tt) on a cascoded tail (600/0.5 twice) converts the RF voltage to current, and an
NMOS quad (120/0.15 each) commutates it. The quad's outputs are folded: PMOS sources (585/0.5)
supply the RF current plus a cascode current I_C, and PMOS cascodes (192/0.15, each in its own
n-well) pass I_C and the IF current into diode-connected NMOS loads (22/1). The gain is therefore

    G = (2/pi) * g_m,RF / g_m,L

times the losses of switching, coupling and loading. Both transconductances are NMOS, and every
current comes from one beta-multiplier reference, so the gain moves under 1 dB over the three
corners with no trim. This is the folded load of Colomines et al., "Design of High Performances
Gilbert-Cell Mixers for GSM/DCS Front-Ends", section "Real BiCMOS Gilbert mixer".

Two stacks meet at each fold node. The NMOS stack (tail, tail cascode, RF pair, quad) hangs from
the LO's DC level VLO, which a quad-density replica puts 0.7 V above the RF drains at tt. The PMOS
stack (source and cascode) shares the room between VDD and the loads' V_GS: PCAS comes from a
divider between VDD and a load replica, so the fold node sits about halfway and each device keeps
a margin at every corner and supply. The headroom bench prints the least V_DS - V_dsat of every
stacked device.

At start-up the bias settles, the LO runs with the RF quiet, and a SAR controller clocked at
10 MHz searches a 6-bit current DAC on the load nodes with a StrongARM comparator on the IF
outputs. A half-LSB cell is on during the search, so the residual lies within half an LSB of the
comparator's own offset. The comparator's clock stops when the search ends.

All figures below come from the CI run R5 named in the README, on the extracted core, unless a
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

Characteristics
---------------

All figures are from the CI run R5 named in the README, with the core extracted from its layout and
the blocks around it as schematic.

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

The supply current at ff_hot is above 7 mA, where the specification sets no limit. At 105 C and
1.65 V the gain is 10.92 dB at tt and 10.05 dB at ff, with least margins of 70.4 and 65.4 mV.

.. image:: img/gain_corners.png

Offset trim
-----------

The trim DAC steers binary-weighted PMOS currents between the two loads, so its step at the IF is
a current over the load's g_m and scales with the load overdrive. Its range at ss_cold is therefore
a little over half that at ff_hot, while the untrimmed offset does not scale with it. The trim_range
bench takes the range and step from operating points at codes 0, 32 and 63 with the LO quiet, and
the untrimmed offset at code 32 with the half-LSB cell on from a short transient with the LO
running and the RF quiet, averaged over ten LO periods. The first four rows are single runs without
mismatch (run T1, ``signoff sim signoff/schimix.toml trim_range --corner C --samples 0`` at commit
0af4e2f), and the last two are from the 30 samples of run R5. All are on the extracted core.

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

In R5 the parts were, in nV/rtHz at the pins:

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
0.18 to 0.31 us (bias_start bench, R5).

.. image:: img/system_tt.png

The gain and whole-circuit plots are drawn by doc/plots.py from R5's own files (``make plots``
on that run's folder).

Layout
------

The core is drawn by layout/mixer_core.py (``make layout``) and passes Magic's and KLayout's DRC and
netgen's LVS in R5. The PMOS sources and the fold-node capacitors are at the top, then the PMOS
cascodes, the RF pair beside the quad, the tail pair, and the loads at the bottom.

.. image:: img/mixer_core_layout.png
