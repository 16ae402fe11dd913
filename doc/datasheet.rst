Schimix datasheet
=================

Schimix converts a 1.8 GHz RF tone to a 10 MHz IF with a 1.79 GHz LO. An NMOS pair (240/0.5 each,
about 1.3 mA at tt) on a cascoded tail converts the RF voltage to current, and an NMOS quad (120/0.15 each)
commutates it. The quad's outputs are folded: PMOS sources (390/0.5) supply the RF current plus a
cascode current I_C, and PMOS cascodes (96/0.15, each in its own n-well) pass I_C and the IF current
into diode-connected NMOS loads (18/1). The gain is therefore

    G = (2/pi) * g_m,RF / g_m,L

times the losses of switching, coupling and loading. Both transconductances are NMOS, and every
current comes from one beta-multiplier reference, so the gain moves 1.2 dB over the three corners
with no trim. This is the folded load of Colomines et al., "Design of High Performances
Gilbert-Cell Mixers for GSM/DCS Front-Ends", section "Real BiCMOS Gilbert mixer".

At start-up the bias settles, the LO runs with the RF quiet, and a SAR controller clocked at
10 MHz searches a 6-bit current DAC on the load nodes with a StrongARM comparator on the IF
outputs. A half-LSB cell is on during the search, so the residual lies within half an LSB of the
comparator's own offset. The comparator's clock stops when the search ends.

All figures below are from the schematic, in the sign-off run R1 named in the README, unless a line
says otherwise.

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

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - ss_cold
     - tt
     - ff_hot
   * - Conversion gain, dB
     - at least 8
     - 10.53
     - 10.84
     - 9.64
   * - Gain after start-up and trim, whole circuit, dB
     - at least 8
     - 10.44
     - 10.78
     - 9.61
   * - Input 1 dB compression at the pins, mV peak differential
     - at least 50
     - 88.9
     - 142.1
     - 192.0
   * - Residual IF offset after trim, worst of 6 samples, mV
     - at most 10
     - 1.89
     -
     - 3.37
   * - Input-referred noise at 10 MHz, nV/rtHz
     - at most 7
     - 8.01
     - 8.67
     - 9.54
   * - Supply current while mixing, mA
     - at most 7 at tt
     - 2.95
     - 4.68
     - 7.53
   * - Comparator offset sigma at the IF level, mV (R3)
     - at most 2.5
     -
     - 1.21
     -

The noise figure misses its limit and is an open item. The supply current at ff_hot is above
7 mA, where the specification sets no limit.

.. image:: img/gain_corners.png

Offset trim
-----------

The trim DAC steers binary-weighted PMOS currents between the two loads, so its step at the IF is
a current over the load's g_m and scales with the load overdrive. Its range at ss_cold is therefore
a little over half that at ff_hot, while the untrimmed offset does not scale with it. The trim_range
bench takes the range and step from operating points at codes 0, 32 and 63 with the LO quiet, and
the untrimmed offset at code 32 with the half-LSB cell on from a short transient with the LO
running and the RF quiet, averaged over ten LO periods. The figures are from run R3 named in the
README. The first four rows are single runs without mismatch.

.. list-table::
   :header-rows: 1

   * - Figure, mV differential
     - ss_cold
     - tt
     - ff_hot
   * - Range, code 0 to code 63
     - 64.5
     - 88.1
     - 116.5
   * - Step (LSB)
     - 1.02
     - 1.40
     - 1.85
   * - Half-LSB cell
     - 0.51
     - 0.70
     - 0.93
   * - Reach from code 32, positive and negative offsets
     - 31.7 and 32.8
     - 43.4 and 44.8
     - 57.3 and 59.2
   * - Reach in the weaker direction, least of 30 samples
     - 28.7
     -
     - 52.3
   * - Untrimmed offset sigma, 30 samples
     - 3.30
     -
     - 4.33

The reach must be at least four times the untrimmed sigma at both corners. It is 8.7 times at
ss_cold and 12.1 times at ff_hot.

Noise estimate
--------------

ngspice has no periodic noise analysis, so the figure is an estimate from .noise. The noise bench
drives the core directly, with the RF gates fed from VRF through 50 ohm and the LO gates held at
VLO + 200 mV and VLO - 200 mV through 50 ohm, so the quad is fully switched in one state. The
bias, DAC and IF load are as in the IP, and the 50 ohm sources are noiseless. A .noise at 10 MHz
gives the density at the RF gates. A second .noise of the RF coupling alone at 1.8 GHz, into a copy
of the RF pair, gives the coupling's transfer and its own noise, which refer the figure to the pins.
The result is scaled by pi/2 (the static gain over the switching gain) and raised by a 3 dB
allowance for the quad's own switching noise, the term that the model of Darabi and Abidi ("Noise
in RF-CMOS Mixers: A Simple Physical Model") describes. That term has not been computed for this
quad, so the allowance is a stated figure, not a result.

.. list-table::
   :header-rows: 1

   * - Part, nV/rtHz
     - ss_cold
     - tt
     - ff_hot
   * - Static, at the RF gates
     - 3.33
     - 3.57
     - 3.83
   * - Coupling, referred to the pins
     - 0.05
     - 0.07
     - 0.10
   * - Static, at the pins
     - 3.61
     - 3.91
     - 4.30
   * - Times pi/2, plus 3 dB
     - 8.01
     - 8.67
     - 9.54

A breakdown by device at tt (R1's noise deck rerun with a summary point) puts 74 % of the output
noise in the RF pair, 57 % of that as flicker, 14 % in the PMOS sources and 12 % in the loads. The static method counts the RF pair's 10 MHz flicker,
which a running mixer moves to the LO's harmonics, so the estimate is pessimistic there.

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

The bias settles in 0.21 to 0.28 us after the supply reaches 90 %, and the coupling gates in
0.22 to 0.37 us (bias_start bench).

.. image:: img/system_tt.png

The plots are drawn by doc/plots.py from the run's own files (``make plots``).
