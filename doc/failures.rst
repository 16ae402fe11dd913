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

Gain over mismatch with the common-mode loop alone
--------------------------------------------------

Before the loop, the load current was the difference of the PMOS source current and the RF
current, and conv's gain over 12 mismatch samples at ss_cold spread from 9.84 to 11.62 dB (sigma
0.515 dB, ``signoff sim signoff/schimix.toml conv --corner ss_cold --samples 12`` on the extracted
core at commit a400ec2). The loop alone brought the sigma to 0.262 dB (scratch runs of the same
samples). Per-device sensitivities on the schematic showed the rest coming from the bias itself:
the beta multiplier's PMOS pair (16/0.5, about 2 mV of V_T sigma) moved I_REF by 7 to 9 %, and the
gain follows the absolute current by about 0.019 dB per % at ss_cold. Four attempts followed, each
over the same 12 samples at ss_cold:

1. the loop only: 0.262 dB
2. the pair degenerated on 9.5 kohm, with an 80/0.5 loop mirror: 0.126 dB
3. the PB1 diode's NMOS widened, then a 240/0.5 loop mirror and a larger PBIAS capacitor: 0.123 dB
4. the pair on 11.8 kohm, with the tail reference on the same degenerated gate: 0.120 dB

The fourth is kept. The largest contributions left are the beta multiplier's NMOS pair and the
loop's reference sink (0.02 to 0.05 dB each).

Common-mode loop sense in triode
--------------------------------

With a 40/1 PMOS mirror in the loop, the sense node sat at 0.41 V at tt, which left the sense
devices in triode, so they no longer copied the loads. At ff, 105 C and 1.65 V the same effect
raised I_L against I_RF by 15 % and took the gain to 9.20 dB. The mirror is now 240/0.5 on 240 ohm,
so the sense node stays at 0.45 V or more, and the gain there is back to 9.7 dB.

Common-mode loop unstable
-------------------------

The first closed loop reached 135 MHz of unity gain with -25 degrees of phase margin (cm_loop
bench, tt). PCAS is a 10 kohm node, so the cascodes' gates followed a common-mode step above
20 MHz, and the core's PBIAS-to-IF transfer peaked near 100 MHz. A 1.8 pF capacitor holds PCAS,
and the PBIAS capacitor sets the dominant pole, for 43 to 66 MHz of unity gain and 59 to 63
degrees of margin.

Common-mode loop start-up
-------------------------

With the PBIAS capacitor to VDD, the loop took 0.33 us to settle at ss_cold, because the reference
sink alone slewed PBIAS down by 1.2 V. The capacitor now goes to VSS, so PBIAS starts low, the
sources start on and the sense pulls PBIAS up at once. It settles in 0.21 us at ss_cold.

Bias levels short after the PB1 diode was regenerated
-----------------------------------------------------

Once the beta multiplier's PMOS pair was degenerated, the PMOS mirrors took their gate from a new
PB1 diode fed from NB1. At the same size as XMN1, its drain sat lower than NB1's, so NCAS, VRF and
VLO came out 3.5 % short and the least saturation margin fell to 48.4 mV at ss_cold (headroom
bench). XMN3 is 4 % wider than XMN1, and the margin is 56 mV.

Core configuration lost the loop
--------------------------------

signoff/mixer_core.toml lists only mixer_core, so its conv run stopped with "unknown subckt
cm_loop" once the chain instantiated the loop. benches/chain.spice now includes the loop's
netlist, which a configuration that lists cm_loop replaces with its own.

Gain against LO drive at ff_hot
-------------------------------

At ff_hot the constant-g_m bias raises the quad's current about 1.7 times, and conv's gain moved
from 9.71 to 10.40 and 10.88 dB at 350, 400 and 450 mV of LO (lo_drive bench on the extracted
core, quad 4 x 120/0.15). The project's row holds the largest change from the 400 mV gain to
0.5 dB. Three attempts at ff_hot:

1. quad 4 x 240/0.15 on the extracted core: 0.578 dB (kept), and 0.612 dB once VLO was raised for
   the crossing below
2. 4 x 480/0.15 on the schematic core: 0.573 dB at 1.8 GHz, 0.486 dB with the RF at 200 MHz, and
   the gain at 400 mV 0.46 dB lower than at 240
3. 4 x 960/0.15 on the schematic core: 0.717 dB, with the gain down to 8.80 dB

A DC sweep of the LO difference on the 240 um quad shows the small-signal conversion at only 35 %
of its full value at +-0.1 V, 73 % at +-0.2 V and 95 % at +-0.3 V. The quad stays in moderate
inversion at ff_hot (g_m/I_D of 11.9, 13.7, 15.4 and 17.0 /V at 120, 240, 480 and 960 um, against
about 23 /V in weak inversion at 105 C), and past 480 um its gate load lowers the LO at its gates
while its common-source capacitance costs more at 1.8 GHz than the sharper steering gains. The LO
reaches the gates at 0.855 of its EMF. The quasi-static curve puts the figure near 0.4 dB at about
0.96 of it, so the levers left lie outside the quad, in the LO coupling or the quad's current at
ff_hot. The row stays open in signoff/pending with its figure.

RF pair in triode at slow silicon with low resistors, 105 C and 1.65 V
----------------------------------------------------------------------

The quad at 4 x 240/0.15 lowered its V_GS and gave the RF pair 36 mV back there (-23.1 to
12.6 mV, commit 8a1890f in run H1; H1 is the headroom bench alone at that crossing,
``signoff sim crossings/schimix_crossings.toml headroom --corner ss_cold_rc_low --samples 0
--at=temp=105 --at=vdd=1.65``, on the extracted core of each commit's tree). VLO was still capped by its PMOS source, at 1.533 V with 0.116 V of V_SD against a
V_dsat of 0.204 V. The VLO replica's resistor went from 20.7 to 34 um, so the replica asks for more
current than the PMOS gives. The PMOS runs just out of saturation at every corner, VLO sits 0.07
to 0.11 V below VDD, and the RF drains take the quad's surplus. The RF pair then had 54.2 mV
there (commit 7b6c0e6 in H1). With the LO's 0.19 V peak at the gates, the quad's gates rise about 0.09 V above VDD at
ff_hot, so the device_voltage bench holds every core device's terminal voltages.

PMOS sources short at the same crossing with the loop in place
--------------------------------------------------------------

Once the common-mode loop set the PMOS sources' current, the same crossing left the sources
46.7 mV of margin against the cascodes' 71.5 mV (commit d917846 in H1). The PCAS divider's tap moved
2 % below the middle (20.8 and 19.2 um), which splits the room at 58.9 and 59.4 mV there (commit
4eafcf4 in H1, whose circuits are those of 2977ed5; X2 gives the same 58.9). A tap at 21 and 19 um, run the same way, left the least margins at tt,
ss_cold and ff_hot unchanged, since the tail sets them there.

Whole-circuit run stopped at a 20 ps step
-----------------------------------------

In the convergence run, every system run at a 20 ps largest step stopped with "time reversal in
Icarus Shim VPI" at 0.6005, 0.7005, 0.8005 or 0.9005 us, just after a controller output edge. The
analog solver stepped back behind the time that the co-simulation had reached. At 10 ps no run
stopped, and the figures are within 0.005 dB and 1.3 uV of the 5 ps run, so both conv and system
run at 10 ps.

Comparator bench lost a decision near the offset
------------------------------------------------

Once the comparator bench stopped its ramp at the read after Q first rose, the crossing
ss_cold_rc_low printed no offset (``make crossings``): close to the offset the comparator set Q
and lost it again within the same clock phase, so Q was low at the read where the run stopped.
The bench now goes on until Q is still high at a read. In ngspice's control language ``>``
redirects output, so the test is written with ``gt``. The 30 samples at tt give the same sigma,
1.13 mV.

Benches slowed by gmin stepping with the loop in the deck
---------------------------------------------------------

In the CI run R11 (commit c973ab8) the bias_start bench took 6.5 to 7.1 minutes at tt and ss_cold
and the noise bench 5.7 to 7.0. In the compatibility mode that signoff's runs use (their logs say "Compatibility modes selected:
hs a", and a copy run with ``set ngbehavior=hsa`` does the same), every point of a DC sweep of a
deck that holds the loop started gmin stepping: 1388 notes in bias_start's run at ss_cold, against
6 in the same deck without that mode, and none in a short sweep of a copy with the loop taken out
(with only its capacitors or its resistors taken out, it still did). The cause within the loop was
not found; its PBIAS node, between two high-impedance current sources, is the likely one. The
guard's sweep now steps 1 uA instead of 0.25 uA (6.6 to 1.7 minutes alone at ss_cold, the crossing
within 0.02 %), and the noise bench's quad sweep 10 mV instead of 5 mV (6.4 to 3.5 minutes,
input_nv within 0.002 %), each compared in a copy of R11's run folder at ss_cold. Raising itl2 to
200 made both slower: the noise run took 7.9 minutes, and the bias_start run was stopped at 15.
In the CI run R12 (commit b3319bb) the three bias_start runs took 3.9 minutes together and the
three noise runs 10.3, against 15.4 and 14.9 in R11, with the same figures to the printed digits
at tt (bias start 0.134 us, noise 5.45 nV/rtHz).

Trim DAC units with no partner
------------------------------

The first layout of the trim DAC drew each unit source as one finger, and the array shares a drain
between neighbouring fingers. Bit 0 and the half-LSB cell have one unit each, so they had no unit
to share a drain with. Each unit is now two 1 um fingers on one drain (W = 2, L = 2, nf = 2), so any
unit can take any place in the array, and circuits/trim_dac.py types the schematic with the same
fingers.

Trim DAC steps over mismatch
----------------------------

The dac_steps bench on the first extraction of the drawn DAC gave a largest DNL of 0.641 LSB at the
major carry (code 32) in one of 30 fixed-seed samples at tt (``signoff sim signoff/trim_dac.toml
dac_steps --corner tt``), against 0.474 LSB on the schematic. The cause is random unit mismatch,
not the drawing: 2 by 2 um units have about 2.5 % current sigma, which gives about 0.2 LSB of DNL
sigma at the major carry, and a redraw renumbers the devices, so the same seeds draw other values.
The final extraction gives 0.48 LSB at tt over 100 samples and 0.55 LSB in one of 30 samples at
ss_cold. No step went the wrong way in any sample. Every sample must stay monotonic at every
corner, which holds past 5 sigma, and the DNL over 30 samples gates at tt. For a while that row
was a printed one at all three corners, which eased the gate at tt, and it gates again. At ss_cold
and ff_hot the DNL over samples is printed, and the 0.55 LSB at ss_cold is listed in
signoff/pending. Units of twice the area would bring the sigma to about 0.14 LSB.

Systematic offset of the first drawn comparator
-----------------------------------------------

The first drawn comparator gave -3.7 mV of offset with no mismatch at tt on its extracted netlist,
against 0.1 mV on the schematic (``signoff sim signoff/comparator.toml comparator --corner tt
--samples 0``). The tracks that cross the axis of symmetry sat on uneven levels, so CK coupled
1.40 fF to OUTN and 0.67 fF to OUTP, and DIP saw 3.43 fF to TAIL against 2.59 fF on DIN. Moving the
crossing pairs outside the other tracks overshot to +3.9 mV. VSS shields on both sides of each
crossing pair brought it to 0.6 mV, moving the CK, VDD and VSS trunks off the axis to 0.8 mV with CK
balanced, and alternating which member of each crossing pair lies nearer its row gave the final
0.4 mV. The largest difference left between mirrored nets is 0.13 fF (DIP and DIN to TAIL), from
the ABBA order.

First DRC of the comparator
---------------------------

Unused top gate contacts of L = 0.15 fingers left metal1 pads of 0.067 um2 against the 0.083 um2
minimum (26 errors in KLayout's deck, 78 in Magic's), and met3 tracks passed 0.86 um from a MIM
capacitor's bottom plate, where 1.2 um (capm.2b_a) and 1.34 um (capm.11) are needed. The pads are
now 0.09 um2 and the tracks keep 1.5 um from the capacitors. Magic's generator contacts
two-finger L = 0.15 devices at opposite ends, so the tail switch is drawn as two single fingers,
which LVS merges into the schematic's W = 4, nf = 2.

Model's compression point against the transistors
-------------------------------------------------

The first model with the fold split as a law of the branch current gave its 1 dB compression point
1.05 dB above the transistors' at tt (131.5 against 116.6 mV, model_compression bench). Its branch
current came from the cut-off end of the load sweep (362 uA), which includes the cascode's output
conductance over 0.6 V, rather than the cascode's 345.6 uA at the operating point. Taking the
current at the operating point brought it to 0.78 dB. ff_hot then stayed 1.38 dB high (186.9
against 159.4 mV). Held IF nodes showed where the loss was: the transistors fell 1.17 dB with the
fold nodes free and 0.59 dB with them held, so the quad's crossings conduct between the fold nodes
while it switches. The split while switching is 0.78 at ff_hot against 0.94 with the quad held,
and the model had folded that loss into the quad's fundamental. The model bench now reads the split
and its pole from a 30 MHz probe into the fold nodes during the quad's own transient, and the
errors are 0.110, 0.099 and 0.004 dB at tt, ss_cold and ff_hot. A common-mode current at twice the
LO, fitted to the quad's common-source ripple, was tried and taken out, since it raised the error
at tt to 1.22 dB.

Model's IIP3 at ss_cold
-----------------------

With the fold split following the branch current, the model's IIP3 was within 1 dB of the
transistors' two-tone at tt and ff_hot but 3.0 dB low at ss_cold (302 against 427 mV in run T2,
``make two-tone`` at commit 1f5c426; the first record, at commit def5bc8 with the DAC as
schematic, gave 428 mV). The IIP3 is a near-cancellation of the RF pair's compressive cubic and the
diode loads' expansive one, so a small error in either moves it far. The pair's tanh, fitted over
+-200 mV, had a small-signal cubic 1.37 times that of the pair's own DC sweep at every corner. Three
attempts:

1. A cubic term in the tanh's argument, tried in the model alone, brought ss_cold to -1.05 dB but
   took tt to +1.13 dB, so another part's cubic was off too. It was not kept.
2. The tanh through the pair's small-signal slope and cubic (an odd fit within +-60 mV), and the
   loads on the alpha-power law with alpha from the load's own curvature at the operating point
   (1.91, 1.77 and 1.66 at ss_cold, tt and ff_hot, where the square law has 2). The model's IIP3
   came to 375, 459 and 522 mV (run W3a, ``signoff sim`` of the model bench at commit f1e25d7),
   -1.13, +0.49 and +0.08 dB from the transistors'. The compression error rose to 0.39, 0.52 and
   0.43 dB (from 0.10, 0.10 and 0.003), within its 1 dB row. It is kept, and ss_cold stayed
   0.13 dB past the 1 dB.
3. The pair's cubic from a two-tone run of the pair at 1.8 GHz, through the RF coupling with the
   quad and fold nodes held (benches/model/pair_rf.sp), in place of the DC sweep's, with gm kept
   from DC. The products are taken against the gate's fundamentals, so the gate's own distortion
   counts. The cubic came out 7.4, 3.9 and 4.4 % (ss_cold, tt, ff_hot) below the DC sweep's, and the model's IIP3 came to
   400, 471 and 530 mV, -0.57, +0.71 and +0.22 dB from the transistors' (run T4), with
   compression errors of 0.50, 0.57 and 0.51 dB (run W3c). It is kept.

Whole-circuit run with the DAC and comparator extracted
-------------------------------------------------------

Listing the drawn trim DAC and comparator in the main configuration took one whole-circuit run at
tt from 9.9 to 17.5 minutes (``signoff sim`` of the system bench, three or four runs on the
machine). With only the DAC extracted it took 15.5 minutes. The extracted DAC has 248 devices
against the schematic's 100: every unit source is two fingers, and the ring of dummy units adds 76
shorted fingers, each a full transistor in the simulation. The system bench's time-out went from
20 to 40 minutes, and CI's time grew with it, to 58 min 59 s in the CI run R17 against the aim of
30 (README, "CI time"). Units of one finger in islands of two, sharing their source, would halve
the DAC's devices and are the lever left. CI's time is listed in signoff/pending.

The pair's couplings settling late at ss_cold
---------------------------------------------

In the pair, VRF feeds two RF couplings and VLO two LO couplings, so each replica charges four 8 pF
capacitors where the single channel's charges two. The first coupling_iq run at ss_cold (``signoff
sim signoff/schimix_iq.toml coupling_iq --corner ss_cold``) settled 0.441 us after the supply reached
90 %, against the pair's 0.4 us row. The waveforms showed two parts of about equal weight. The bias
itself stayed off for about 0.12 us, and then VRF and VLO closed on their levels with time constants
of 68 and 76 ns, the replicas' 2.1 and 2.4 kohm of output resistance on 32 pF each. Doubling the
replicas would have cost about 0.9 mA of the pair's 9 mA. The start-up device XMS1 went from 1/1 to
4/0.5 instead, so the bias comes up sooner and nothing changes once it runs: the same run then gave
0.350 us at ss_cold, 0.257 us at tt and 0.198 us at ff_hot. 2/0.5 gave 0.376 us and 8/0.5 gave 0.326 us
at ss_cold; 4/0.5 was kept as the middle of those.

Trim DAC DNL over mismatch at ss_cold, and the DAC's share of CI time
----------------------------------------------------------------------

The DAC's largest DNL over 30 samples stayed at 0.548 LSB at ss_cold, and its extraction, 248
devices with every unit as two 1 um fingers, took about 40 % of a whole-circuit transient: one
system run at tt took 10.0 minutes with the extracted DAC and 5.6 with the schematic one (scratch
runs on the same deck with the KLU solver). Each unit is now one finger of 2.85/2.85, twice the gate
area at the same W/L, drawn in islands of two around a shared VDD stripe, so the partner problem
above does not come back. The extracted DAC has 140 devices, the system run at tt took 6.8 minutes,
and ``signoff run signoff/trim_dac.toml`` gave a largest DNL over 30 samples of 0.287, 0.321 and
0.257 LSB at tt, ss_cold and ff_hot, against 0.482, 0.548 and 0.430 before. The DNL over samples now
gates at every corner.

Sign-off lanes on all 8 cores each
----------------------------------

With both lanes of ``make signoff`` on all 8 cores, 16 runs shared the 8 cores for the first hour
of the CI run R22 (``.ci/run`` on a clean clone of 36b116e, empty HOME), most of them
whole-circuit runs. The single channel's system runs took up to 32.4 minutes each, against 7.6 in
R20, and six of the pair's seven system_iq runs were still running at the bench's 60-minute
time-out; the seventh ended after 58.5 minutes. schimix_iq ended SIGNOFF FAIL with seven rows
given no value, and R22 took 1 h 29 min of wall time and 649 CPU minutes. The machine itself was
not slower: one system run at tt alone (``signoff sim signoff/schimix.toml system --corner tt
--samples 0 -j 1``) took 7.1 minutes, and eight copies of the conv deck at tt side by side took
25.7 to 30.9 s each against 24.8 s for one alone. The lanes are back on 5 and 4 cores with R20's
split of the configurations, whose shares add up to 9 runs on the 8 cores.
