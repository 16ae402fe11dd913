Design failures
===============

Each entry is a failure met while building Schimix, with its cause and its fix. The runs named here
are runs of the schematic: scratch decks under ngspice, or ``signoff sim`` on one bench at one
corner, as each entry says.

Conversion gain below 8 dB at ff_hot
------------------------------------

The first core (RF pair 60/0.15, quad 80/0.15, loads 18/1) gave 10.2 dB at tt but 7.9 dB at ff_hot
in the conv conditions (scratch runs). A run with a 1 V LO showed that switching cost 1.1 dB at tt
and 1.9 dB at ff_hot, because the quad's overdrive grows at hot while the 400 mV LO does not. The
quad was widened to 120/0.15. The RF pair later moved to 240/0.5 for noise, which also brought the
spread over the corners down to about 1 dB, since its inversion level then tracks the loads'.

IF current lost in the fold node
--------------------------------

With 48/0.15 cascodes and the fold node 0.33 V below VDD, the cascode's 3.6 mS shared the IF current
with 0.49 mS of PMOS source output conductance, a loss of 1.1 dB (scratch run at tt). The cascodes
were widened to 96/0.15 and the PCAS replica moved the fold node down, so the source has more V_DS
and less output conductance.

Stacked devices at the edge of saturation
-----------------------------------------

Three times a change of bias level left one stacked device with no margin, seen in the saturation
margins that conv prints:

- With the RF gate level set for a 0.4 V tail node, the tail cascode kept 4 mV at tt. The VRF and VLO
  replica resistors were lengthened.
- When the VRF and VLO replicas went to 200 uA, the new resistor widths did not scale the resistance
  by exactly a quarter, so the tail node rose and the RF pair kept 0 mV at ff_hot. The VRF resistor
  was re-sized to 3.05/21, then 6.1/21 at about 385 uA.
- With the trim DAC's 50 uA per side in the loads, the PMOS cascode went 19 mV into triode at
  ff_hot. The PCAS replica resistor went from 18 to 16.5 um, which lifts the fold node and still
  leaves the PMOS sources 51 mV at ss_cold.

Flicker noise of the RF pair at 10 MHz
--------------------------------------

The noise bench read 6.5 nV/rtHz at the RF gates with the quad held, about 15 nV/rtHz after the pi/2
scaling and the 3 dB allowance, against the specification's 7. A sweep from 1 MHz to 1 GHz showed a
1/f slope down to a 2.9 nV/rtHz floor near 300 MHz. Three attempts followed (scratch runs at tt):

1. RF pair from 60/0.15 to 120/0.3, four times the gate area: 4.6 nV/rtHz at the gates.
2. RF pair 240/0.5 (120 um2 each) with 8 pF coupling capacitors: 3.57 nV/rtHz at the gates,
   8.7 nV/rtHz for the figure at tt and 9.8 at ff_hot.
3. The RF pair at 2 mA instead of 1.5 mA: 3.40 nV/rtHz at the gates, only 0.4 dB better for a
   third more tail current, so it was not kept.

A device breakdown (R1's noise deck at tt rerun with a summary point) shows the RF pair at 74 % of
the output noise, 57 % of that flicker. The static method counts the RF pair's 10 MHz flicker, which a running
mixer moves to the LO harmonics. The row stays open with the figure of attempt 2. The estimate was
later rebuilt (doc/datasheet.rst, "Noise estimate"): the RF pair's flicker is dropped, and the
quad's switching noise is computed in place of the 3 dB. On the extracted core it gives 5.8 to
6.6 nV/rtHz over the three corners, and the row is met.

Coupling gates settled in 1.2 to 1.8 us
---------------------------------------

With 8 pF coupling capacitors on 8.4 kohm, the RF and LO gates took 1.2 us (tt) to 1.8 us (ss_cold)
to settle after power-up, against the 0.4 us that the start-up sequence allows. The VRF and VLO
replicas, at 50 uA, had about 13 kohm of output resistance, which charged both capacitors of a pair.
The replicas now run at 16 I_REF (about 385 uA) on about an eighth of the resistance, and the
coupling resistors are 1 kohm. bias_start prints the gates' settling time, 0.27 / 0.37 / 0.22 us at tt / ss_cold / ff_hot
(``signoff sim`` at each corner), held by the project's row coupling_settle.

Start-up sense device with no ss model at zero bias
---------------------------------------------------

Every transient from zero supply at ss_cold stopped at its first time point (timestep too small),
while an .op at full supply converged. The start-up's pull-down, an nfet of 0.42/20, has a negative
Pclm in the ss model at that size, which ngspice rejects at zero bias. It is 0.5/20 now, and
bias_start runs from zero at all three corners.

Comparator hysteresis from its SR latch
---------------------------------------

The first comparator drove a NAND SR latch straight from the StrongARM outputs. The gate load on
each output depended on the latch state, so the comparator favoured its last decision: a mean of
+4.5 mV over 30 samples on a rising ramp, five of them outside +-8 mV. Inverters on both outputs
made the load independent of Q.

Comparator output glitches
--------------------------

Both StrongARM outputs dip to about 0.65 V before a small input resolves. Both inverters tripped,
set and reset were on together, and Q dropped for about 1 ns on decisions that should have left it
high, at every corner. The latch is now set and reset by NOR gates, SET = NOR(OUTP, OUTNB) and
RESET = NOR(OUTN, OUTPB), whose thresholds lie below the inverters', so the two can't be on
together.

Comparator offset above target
------------------------------

A 16 um2 input pair with a 2 um2 NMOS latch pair gave 2.45 mV of offset sigma over 30 samples, where
the design target is 1.5 mV. Switching off mismatch device by device showed the latch pair at
0.58 mV. The input pair went to 24/1 and the latch pair to 4 um2, which gives 1.1 to 1.2 mV at the
three corners over 30 samples (``signoff sim`` of the comparator bench).

Comparator bench time step
--------------------------

At the default reltol and a 2 to 5 ns step, one sample read -2.6 mV against +0.1 mV at 0.1 ns, from
a false one-cycle glitch on Q. The bench now runs at reltol 1e-4 with a 1 ns step, which agrees
with a 0.2 ns run at reltol 1e-5 to within one 0.1 mV ramp step, and it reads Q 45 ns after each
rising edge, where the controller reads it.

Every transient ran twice
-------------------------

In batch mode, ngspice runs the deck's ``.tran`` once for ``run`` in the control section and again
when the control section ends. The first whole-circuit run therefore took twice its time. The
decks that use ``run`` end their control section with ``quit``.

A missing controller image leaves the run going
-----------------------------------------------

With the d_cosim image missing, ngspice only warns about mismatched port counts and runs on with
every controller output low. The system bench measures the rise of DONE, and the supply figure
rests on that measure, so such a run has no figures and fails.

No headroom at typical process, 105 C and 1.65 V
-------------------------------------------------

At typical process, 105 C and 1.65 V, conv (sign-off run R1) gives 9.2 dB and the compression search
172.5 mV, both inside the limits, but the saturation margins show the RF pair 36 mV and the PMOS
cascode 44 mV below saturation, and the tail cascode at -1 mV. The fold node is set 0.37 V below
VDD by a resistor replica whose drop grows with temperature, while the diode loads' V_GS stays near
1.05 V, so the cascode runs out of room. The VLO replica's PMOS leg also nears triode at 1.65 V,
which pulls the RF drains down. One scratch attempt, loads of 9/0.5 in place of 18/1, made the
cascode's margin worse (-77 mV) and was dropped. The next entry closes the case.

Headroom at the hot end of the low supply, and the fix
------------------------------------------------------

The case above, and fast silicon at 105 C and 1.65 V (conv gave 7.34 dB there, below the 8 dB of
the specification, with the PMOS cascode 109 mV and the RF pair 32 mV into triode), were traced in
an operating-point sweep of the chain at five corners (scratch decks on the kit's models). Two
stacks meet at the fold node and failed for different reasons:

- The NMOS stack hangs from VLO, and VLO could not rise, because the PMOS mirrors of the bias
  (L = 1 at the reference's density) needed 0.27 V of V_DS at tt and 0.33 V at 105 C. The tail and
  tail cascode (300/0.5 each) needed 0.22 V each at 105 C, and the RF pair 0.2 V.
- The PMOS stack got all its room from a PCAS hung a fixed resistor drop below VDD, so the PMOS
  source kept its margin while the cascode took every volt that the supply lost and the loads'
  V_GS gained.

The fix, in four steps checked at each corner: the bias mirrors went to L = 0.5 at twice the width
(V_dsat 0.15 V at tt), the tail pair to 600/0.5 with its references doubled, and the RF pair to
320/0.5. The tail cascode's and RF gate's replica resistors came down to 1.6 times the tail's V_dsat
and 0.9 of the old tail node, which the ss_cold margins allow. The VLO replica runs at 24 I_REF on
two thirds of the resistance, so its PMOS leaves saturation with VLO still 0.14 V below VDD. PCAS
now comes from a divider between VDD and a load replica, with a cascode-density diode below its
midpoint, so the room splits between the PMOS source and cascode at every corner. With the
cascodes at 192/0.15, the sources at 585/0.5 and the loads at 22/1 (overdrive 12 % lower), the
least margin on the extracted core is 55 mV at ss_cold and 65 to 70 mV at both hot low-supply
crossings, held by the rows sat_least, sat_least_tt_hot_low and sat_least_ff_hot_low.

Extracted margins differ from the schematic's
---------------------------------------------

The first headroom run on the extracted core gave the RF pair 24 mV more margin at 105 C and
1.65 V than the schematic. The schematic had 5 um fingers and the layout 27 to 30 um fingers, and
the kit's models are binned by finger width, so the two simulated different thresholds. The
schematic's finger counts now follow the layout script's split.

Cascode current of the extracted core read zero
-----------------------------------------------

The compression search's cascode current read about 1e-18 A on the extracted core. Magic draws
some fingers with drain and source swapped, and ngspice gives [id] in each finger's own conduction
sense, so the sum that negated the swapped fingers cancelled. The readout now adds every finger on
the IF node's side as it is.

Model gain 3.3 dB below the transistors
---------------------------------------

The first model bench gave 7.8 dB at tt against the transistors' 11.17 dB (``signoff sim
signoff/schimix.toml model --corner tt``). Two characterisations were wrong. The fold split came
from an AC run with the LO quiet, where the balanced quad passes fold current across to the other
side through its second device, so k_fold read 0.75. With the quad held in one state, as it is for
most of each LO cycle, it reads 0.95. The load law was a parabola fitted over +-80 mV with the fold
nodes held, where the PMOS cascode's short channel is not degenerated by the fold node, so the
cascode's output conductance put V_T at 0.2 V and the branch current at 0.94 mA. The load law now
goes through the load's current and slope at the operating point, with the branch current read at
cut-off from a sweep down to 0.37 V with the fold nodes free (0.37 mA at tt).

Model gain 0.54 dB above the transistors at ff_hot
--------------------------------------------------

With those fixed, the model was 0.14 dB high at tt and 0.54 dB at ff_hot, where the limit is 0.5.
Running the quad with the IF nodes held showed that the fold nodes pass part of the quad's current
at the crossings between the two sides, which the held-fold quad run missed, and that the IF
conductance is higher while the quad switches than with it held. The quad run now lets the fold
nodes move and divides its IF current by k_fold, and a 20 MHz probe on the held IF nodes gives the
extra conductance, which the model places across IFP and IFN (g_cross). The errors came to 0.02 to
0.03 dB at the three corners.

Controller synthesised for a 100 ps clock
-----------------------------------------

While flow/config.mk was written, the flow read the SDC's ``-period 100`` for ABC as 100 ps and
synthesised the controller for speed. flow/config.mk now sets ABC_CLOCK_PERIOD_IN_PS to 100000,
so synthesis works to the 10 MHz clock that the SDC gives the timing.
