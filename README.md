Schimix
=======

Schimix is a 1.8 GHz double-balanced downconversion mixer for the receiver of a low-power SKY130
radio, built at transistor level on the open SKY130 PDK. An NMOS RF pair on a cascoded tail drives an
NMOS LO quad. The quad's output currents are folded by PMOS current sources and PMOS cascodes into
diode-connected NMOS loads, so the voltage gain is a ratio of two NMOS transconductances,
(2/pi)(g_m,RF / g_m,L), and holds over process, supply and temperature without trim. A common-mode
loop senses the IF level with one finger of each load and steers the PMOS sources' gate, so the
load current is a ratio of the RF current and the gain holds over mismatch too. At start-up a
6-bit current DAC on the load nodes, a StrongARM comparator and a SAR controller null the IF offset
with the LO running.

```
 RFP,RFN --50R--||--+--> RF pair ---> LO quad ---> fold nodes <-- PMOS sources (I_RF + I_C)
                    |   (cascoded      ^  ^           |  = 1 pF bypass
                    |    tail)         |  |           v
 LOP,LON --50R--||--+------------------+  |      PMOS cascodes
                    |                     |           |
                  bias (beta multiplier,  |           v
                  start-up) feeds every   |      IFP,IFN --> 0.5 pF each, 10 kohm across
                  block                   |       |  ^  diode NMOS loads to VSS
                                          |       |  +-- trim DAC (6 bit + half-LSB cell) <-- T[5:0]
                                          |       +-- common-mode loop (a load finger a side) --> PMOS sources' gate
                                          |     RC filter
 CLK --50R-- clock buffer -- AND CMP_EN --+--> StrongARM --> SR latch --> CMP --> sar_ctrl (SV)
```

Results
-------

The figures below come from the runs named in the table's last column. R20 is `.ci/run` on a
clean clone of commit a42ff6a with an empty HOME, which ran pytest (359 passed) and `signoff run`
on the six configurations. `signoff/schimix.toml` ended SIGNOFF OPEN (spec 30 of 31, goals 3 of 3,
planted faults 3 of 3 caught), its one open row being listed in signoff/pending, and
`signoff/schimix_iq.toml`, `signoff/mixer_iq.toml`, `signoff/mixer_core.toml`,
`signoff/trim_dac.toml` and `signoff/comparator.toml` ended SIGNOFF PASS. The corners are tt
(1.8 V, 27 C), ss_cold (ss, 1.65 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.95 V,
105 C, low). The lock was not compared there, since a clean clone has no lock beside it.
`signoff lock` in the working checkout reports LOCK PASS. The commits after a42ff6a change
documents and the recorded sweep of the pair; the Makefile's split of the cores between the two
lanes of `make signoff` changed and is R20's again (see "CI time").

Since R17, the CI run named here before, three changes moved the single channel's figures. The
trim DAC's units became one finger of twice the area (doc/failures.rst, "Trim DAC DNL over mismatch
at ss_cold, and the DAC's share of CI time"). The bias's start-up device went from 1/1 to 4/0.5 for
the pair (doc/failures.rst, "The pair's couplings settling late at ss_cold"), which brings the bias,
the couplings and the common-mode loop up sooner. The bias was split into shared lines and a
per-channel output, which draws the same devices' mismatch in another order, so every figure over
mismatch samples moved, within its spread. Nominal figures away from start-up agree with R17's to
the printed digits, or within 0.1 % where the table gives R20's. The transistors' IIP3 comes from
run T4 (`make two-tone` at commit 8e7b320), with the DAC before its redraw; the model's IIP3 in R20
is T4's to the printed digit.

The mixer core, trim DAC and comparator are simulated from their extracted layouts in every bench
of the main configuration. The bias, common-mode loop, couplings and the kit's standard cells of
the clock gate are schematic, so signoff's table says "met on the schematic" for the mix. In the
Source column, "extracted" means that mix, "block" a drawn block alone in its own configuration,
"model" the Verilog-A model, and "RTL" and "routed" the controller's testbench and its routed
layout.

| Row | Limit | tt | ss_cold | ff_hot | Source | Bench | Run |
|---|---|---|---|---|---|---|---|
| Conversion gain, dB | at least 8 | 10.75 | 10.02 | 10.30 | extracted | conv | R20 |
| Gain spread over the corners, dB | at most 3 | 0.73 | | | extracted | conv | R20 |
| Whole-circuit gain after start-up and trim, dB | at least 8 | 10.68 | 9.93 | 10.25 | extracted | system | R20 |
| Residual IF offset, worst of 6 mismatch samples, mV | at most 10 | | 2.31 | 2.16 | extracted | system | R20 |
| IF offset before trim, largest of 6 samples, mV | printed | | 5.88 | 6.84 | extracted | system | R20 |
| Input 1 dB compression at the pins, mV peak differential | at least 50 | 116.6 | 89.3 | 159.4 | extracted | compression | R20 |
| Input-referred noise at 10 MHz, nV/rtHz | at most 7 | 5.45 | 5.08 | 6.09 | extracted | noise | R20 |
| Supply current while mixing, mA | at most 7 at tt | 4.91 | 3.16 | 7.76 | extracted | system | R20 |
| Comparator offset sigma at the IF level, 30 samples, mV | at most 2.5 | 1.55 | | | extracted | comparator | R20 |
| Bias loop gain, peak, V/V | at most 0.8 | 0.60 | 0.57 | 0.63 | schematic | bias_loop | R20 |
| Bias start-up, us | at most 0.4 | 0.076 | 0.063 | 0.058 | schematic | bias_start | R20 |
| Model gain against the transistors, magnitude, dB | at most 0.5 | 0.027 | 0.042 | 0.033 | model and extracted | model | R20 |
| IIP3 at the pins, peak differential per tone, mV (stretch) | at least 250 | 471 | 400 | 530 | model | model | R20 |
| Controller testbench failures, of 792 cases | at most 0 | 0 | | | RTL | logic | R20 |
| Controller outputs unknown after reset | at most 0 | 0 | | | RTL | logic | R20 |
| Worst setup slack, slow and fast corners, 5 % derate, ns | at least 0 | 28.45 | | | routed | flow | R20 |
| Worst hold slack, slow and fast corners, 5 % derate, ns | at least 0 | 0.206 | | | routed | flow | R20 |
| Routing DRC and antenna violations | at most 0 | 0 | | | routed | flow | R20 |
| Coupling gates settled, us (project row) | at most 0.4 | 0.16 | 0.21 | 0.12 | schematic | bias_start | R20 |
| Least saturation margin of the stacked devices, mV (project row) | at least 50 | 75.0 | 56.0 | 97.0 | extracted | headroom | R20 |
| Gain at tt, 105 C, 1.65 V, dB (project row) | at least 8 | 10.51 | | | extracted | conv | R20 |
| Least margin at tt, 105 C, 1.65 V, mV (project row) | at least 50 | 72.5 | | | extracted | headroom | R20 |
| Compression at tt, 105 C, 1.65 V, mV (project row) | at least 50 | 144.2 | | | extracted | compression | R20 |
| Gain at ff, 105 C, 1.65 V, dB (project row) | at least 8 | | | 9.76 | extracted | conv | R20 |
| Least margin at ff, 105 C, 1.65 V, mV (project row) | at least 50 | | | 66.2 | extracted | headroom | R20 |
| Compression over 6 mismatch samples at ss_cold, worst, mV (project row) | at least 50 | | 86.1 | | extracted | compression | R20 |
| Trim reach from code 32 in the weaker direction, least of 30 samples, mV | printed | | 24.7 | 52.1 | extracted | trim_range | R20 |
| Untrimmed IF offset sigma, 30 samples, mV | printed | | 2.97 | 3.77 | extracted | trim_range | R20 |
| Reach less four times the untrimmed sigma, mV (project goal) | at least 0 | | 12.77 | 37.06 | extracted | trim_range | R20 |
| Gain over 12 mismatch samples, least, dB (project row) | at least 8 | 10.69 | 9.90 | 10.28 | extracted | conv | R20 |
| Gain sigma over the same 12 samples, dB (project row) | at most 0.15 | 0.047 | 0.070 | 0.015 | extracted | conv | R20 |
| Common-mode loop phase margin, degrees (project row) | at least 45 | 60.2 | 62.9 | 57.7 | extracted | cm_loop | R20 |
| Common-mode loop start-up, us (project row) | at most 0.4 | 0.10 | 0.11 | 0.10 | extracted | cm_loop | R20 |
| Gain change at 350 and 450 mV of LO from 400 mV, dB (project row) | at most 0.5 | 0.25 | 0.17 | **0.60, open** | extracted | lo_drive | R20 |
| Largest terminal voltage of a core device, 450 mV of LO, V (project row) | at most 1.95 | | | 1.107 | extracted | device_voltage | R20 |
| Model 1 dB compression against the transistors', magnitude, dB (project row) | at most 1 | 0.574 | 0.497 | 0.515 | model and extracted | model_compression | R20 |
| Conversion gain of the core alone, dB (signoff/mixer_core.toml) | at least 8 | 10.75 | 10.02 | 10.30 | extracted core | conv | R20 |
| Trim DAC alone, largest DNL, LSB (signoff/trim_dac.toml) | at most 0.5 | 0.0026 | 0.0079 | 0.0006 | block | dac_steps | R20 |
| Trim DAC alone, steps the wrong way, every one of 30 samples | at most 0 | 0 | 0 | 0 | block | dac_steps | R20 |
| Trim DAC alone, largest DNL over 30 samples, LSB | at most 0.5 | 0.287 | 0.321 | 0.257 | block | dac_steps | R20 |
| Comparator alone, offset sigma over 30 samples, mV (signoff/comparator.toml) | at most 2.5 | 1.54 | 1.44 | 1.72 | block | comparator | R20 |
| Transistors' IIP3 at the pins, peak differential per tone, mV | printed | 434 | 427 | 517 | extracted, DAC before its redraw | two_tone (make two-tone) | T4 |

The bias benches run the bias block alone, which is schematic. The supply current at ss_cold and
ff_hot is printed by the same runs, where no row applies. The noise figure is the three-part
estimate of doc/datasheet.rst. The planted faults startup_never_fires (bias_start),
logic_wrong_sense (logic), rf_coupling_on_lo_bias (model_gain_error) and cascode_well_on_vdd (LVS
of the drawn core) were all caught in R20. The model's fault left the gain error at 0.80 to 1.49 dB
over the three corners, and the logic fault failed all 792 cases.

Outside CI, the transistors' two-tone run T4 (`make two-tone` at commit 8e7b320, recorded in
doc/data/two_tone.csv) gave an IIP3 of 434, 427 and 517 mV at tt, ss_cold and ff_hot on the
extracted core and DAC, against the model's 471, 400 and 530 mV in the same run, so the model lies
within 1 dB at every corner. The DAC's step at DC and with the LO running at every corner comes from
run D1 (doc/datasheet.rst, "Offset trim"), with the DAC before its redraw, and the comparator's
offset with no mismatch from run K2 (`signoff sim signoff/comparator.toml comparator --corner C
--samples 0` at commit 1f5c426, 0.4, 0.3 and 0.6 mV at tt, ss_cold and ff_hot). The crossings of doc/crossings.rst come from run X2 (`make
crossings` at commit 56dd186, with the common-mode loop and the wider quad, the DAC and comparator
as schematic), where the one crossing that had been open, slow silicon with low resistors at 105 C
and 1.65 V, meets its project row sat_least_ss_hot_low_rc_low at 58.9 mV (at least 50). The gain
from -40 to 105 C at 1.65 and 1.95 V is in doc/data/gain_temperature.csv, from run S2 (`make gain-
temperature`, 30 runs, none failed, 9.76 to 11.29 dB). The step of conv and system comes from the
convergence run C1 (`make convergence` at commit 56dd186, doc/data/convergence.csv).

Open, and listed in signoff/pending:

- The gain's change with LO drive at ff_hot, 0.60 dB against 0.5 when the LO falls from 400 to
  350 mV. The quad at 4 x 240/0.15 halved the first cut's 1.2 dB over 100 mV, and three recorded
  attempts (doc/failures.rst, "Gain against LO drive at ff_hot") show that a wider quad does no
  better. The lever left is the quad's current density at ff_hot, held while the quadrature pair
  was built and taken up next.
- CI's time against the aim of 30 minutes and the pair's budget of 60: 57 minutes in R20, and 65
  in R23 on the same split of the cores (see below).

Quadrature pair
---------------

`signoff/schimix_iq.toml` builds Schimix as an I and Q pair for the receiver's 10 MHz IF, whose
image lies 20 MHz from the wanted channel and is rejected by matching. The two channels share the
RF input, the bias and one SAR controller, and each has its own LO coupling, mixer core,
common-mode loop, trim DAC and comparator. The two cores are drawn as one block, mixer_iq.

```
                     +-> RF pair I -> quad I -> loads I -> IFIP,IFIN -> comparator I -> CMPI --+
 RFP,RFN -50R- two RF couplings     ^ LOIP,LOIN -50R- LO coupling I    ^ trim DAC I <- TI[5:0]  |
                     +-> RF pair Q -> quad Q -> loads Q -> IFQP,IFQN -> comparator Q -> CMPQ --+
                                    ^ LOQP,LOQN -50R- LO coupling Q    ^ trim DAC Q <- TQ[5:0]  |
 bias_iq: shared reference and levels, a loop sink and a DAC reference per channel             |
 CLK -50R- clock buffer -- AND CMP_EN --> both comparators      sar_ctrl #(.CHANNELS(2)) <-----+
```

| Block | File | Notes |
|---|---|---|
| Pair's top level | circuits/schimix_iq.spice | ports VDD VSS RFP RFN LOIP LOIN LOQP LOQN IFIP IFIN IFQP IFQN CLK CMP_EN TI0..TI5 TQ0..TQ5 CMPI CMPQ |
| Core pair | circuits/mixer_iq.spice, layout/mixer_iq.py | two mixer_core cells mirrored about the RF feed |
| Bias | circuits/bias.spice, subckt bias_iq | shared lines with two per-channel outputs (PBIAS sink, NDAC) |
| Controller | rtl/sar_ctrl.sv, CHANNELS = 2 | packed ports cmp[1:0] and trim[1:0][5:0], both searches on the same edges |

The LO comes as two 1.79 GHz sines of 400 mV peak differential, Q lagging I by 90 degrees, each
through 50 ohm per side. The other operating conditions are the single channel's. The figures
below come from run R20 (see Results), except the sweep, which is run P2. In the Source column,
"extracted" means mixer_iq, both trim DACs and both comparators extracted from their layouts and
bias_iq, the couplings, the loops and the clock gate as schematic.

| Row (project's own) | Limit | tt | ss_cold | ff_hot | Source | Bench | Run |
|---|---|---|---|---|---|---|---|
| Gain, I and Q, dB | at least 8 | 10.64, 10.64 | 9.86, 9.86 | 10.29, 10.29 | extracted | conv_iq | R20 |
| Gain imbalance, dB | at most 0.3 | 0.0001 | 0.0001 | 0.0000 | extracted | conv_iq | R20 |
| Phase error from 90 degrees, degrees | at most 1 | 0.000 | 0.001 | 0.001 | extracted | conv_iq | R20 |
| Image rejection, dB (100 is measure.iq's cap) | at least 35 | 100.0 | 100.0 | 100.0 | extracted | conv_iq | R20 |
| Gain imbalance, worst of 6 samples, dB | at most 0.3 | | 0.194 | | extracted | conv_iq | R20 |
| Phase error, worst of 6 samples, degrees | at most 1 | | 0.308 | | extracted | conv_iq | R20 |
| Image rejection, least of 6 samples, dB | at least 35 | | 38.9 | | extracted | conv_iq | R20 |
| Image rejection measured with the RF at 1.78 GHz, dB (at the cap) | at least 35 | 100.0 | | | extracted | image_iq | R20 |
| Formula against the image run, Q LO 1 degree late, dB | at most 0.5 | 0.015 | | | extracted | image_iq | R20 |
| Gain after power-up and the shared trim, I and Q, dB | at least 8 | 10.57, 10.57 | 9.77, 9.76 | 10.24, 10.24 | extracted | system_iq | R20 |
| Residual offset after the shared trim, I and Q, mV | at most 10 | 0.68, 0.67 | 0.37, 0.35 | 1.15, 1.16 | extracted | system_iq | R20 |
| Residual offset, worst of 2 samples, I and Q, mV | at most 10 | | 0.33, 1.93 | 0.80, 1.78 | extracted | system_iq | R20 |
| Supply current of the pair while mixing, mA | at most 9 | 8.63 | | | extracted | system_iq | R20 |
| Trim reach, weaker direction, I and Q, mV | at least 24 | | 27.0, 27.0 | 55.0, 55.0 | extracted | trim_range_iq | R20 |
| Least reach of 10 samples less 4 sigma of their offset, I and Q, mV (goal) | at least 0 | | 12.1, 15.7 | 39.1, 40.0 | extracted | trim_range_iq | R20 |
| Couplings settled, both RF and both LO, us | at most 0.4 | 0.257 | 0.350 | 0.198 | extracted | coupling_iq | R20 |
| Input-referred noise, I and Q, nV/rtHz | at most 7 | 5.43, 5.43 | 5.06, 5.06 | 6.07, 6.07 | extracted | noise_iq | R20 |
| Two-channel controller: failures, unknowns after reset, d_cosim check | 0 | 0, 0, 0 | | | RTL and its d_cosim image | logic | R20 |
| Routed two-channel controller: setup, hold slack (ns), violations | at least 0, 0 | 28.38, 0.209, 0 | | | routed | flow | R20 |

Each channel's residual offset is judged in the pair's own run, never in a single-channel run,
since both comparators decide on the same clock edge and both DACs move on the same falling edges,
on shared supply and bias lines. Image rejection prints at measure.iq's 100 dB cap with no mismatch,
where the two channels are the same circuit drawn as mirror images, and image_iq's second pair of
runs, with the bench's Q LO one degree late, checks the rejection formula at about 41 dB. Both
planted faults of the pair were caught in R20: with the Q channel's DAC on the I channel's
reference (dac_q_on_i_reference, design review Q2) the Q channel's reach fell to 13.6 mV at
ss_cold against 24, and with one channel's comparator steering the other's code
(logic_iq_crossed) the two-channel testbench failed all 792 cases. `signoff/mixer_iq.toml` ended
SIGNOFF PASS in R20 with DRC and LVS clean (30791 um2) and the extracted pair's gains at 10.65,
9.86 and 10.29 dB in both channels at tt, ss_cold and ff_hot. Over 10 samples at each extreme (run P2, `make iq-sweep` at commit a42ff6a,
doc/data/iq_sweep.csv), the rejection is at least 38.9 dB at ss_cold and 52.9 dB at ff_hot, the
imbalance at most 0.194 and 0.039 dB, the phase error at most 0.31 and 0.08 degree, and the residual
offsets at most 1.93 and 2.61 mV. The datasheet's
"Quadrature pair" gives the design and these figures in full.

CI time
-------

R20 took 57 min 26 s of wall time on 8 cores, with the package installs, and 357.8 CPU minutes (from
`time` around `.ci/run`, which counts every child process). That meets the 60-minute budget of the
two configurations together but not the specification's 30-minute aim, so CI's time stays listed in
signoff/pending. R23, `.ci/run` on a clean clone of 4db82de with an empty HOME and the same split of
the cores, took 64 min 50 s and 439.5 CPU minutes, over the budget as well as the aim: the single
channel's lane ended after 64.0 minutes and the pair's after 54.0, and the same benches gave 486.5
run-minutes against R20's 399.4 (doc/run_times.py on R23's six folders), the pair's seven system_iq
runs 160.8 minutes, the longest 24.2, against 119.0 and 17.6. One system run at tt alone took 7.1
minutes on the same machine, as in R20, so the difference came with the load of eight or nine runs
at once. In R20 `make signoff` ran the single channel's configuration and then the three drawn
blocks' on 5 cores, beside the pair's and its core pair's on 4: the second lane ended after 40.3
minutes and the first after 56.7. The Makefile splits the cores so again. With each lane on all 8
cores, 16 runs shared them in the CI run R22, and six of the pair's seven system_iq runs ran past
the bench's 60-minute time-out (doc/failures.rst, "Sign-off lanes on all 8 cores each"). During R20,
`make iq-sweep` (run P2) ran beside it at the lowest priority, `nice -n 19`, and took the cores only
where R20 left them idle.

The table gives the minutes of each bench's runs in R20, from the birth and last write of each
run's log (doc/run_times.py, which `make run-times` runs, on R20's six folders). Each run is one
ngspice thread, and R20 ran 9 of them on 8 cores, so the minutes are about a tenth above each run's
CPU time. Rows under 0.1 minutes are left out.

| Folder | Bench or check | Runs | Minutes | Longest run, minutes |
|---|---|---|---|---|
| schimix | system | 15 | 108.7 | 7.6 |
| schimix | compression | 10 | 29.8 | 3.4 |
| schimix | conv | 41 | 18.4 | 0.6 |
| schimix | noise | 3 | 12.7 | 7.3 |
| schimix | model_compression | 3 | 12.4 | 4.3 |
| schimix | model | 3 | 10.2 | 3.6 |
| schimix | trim_range | 60 | 8.5 | 0.3 |
| schimix | fault rf_coupling_on_lo_bias model | 3 | 8.2 | 2.9 |
| schimix | bias_start | 3 | 5.8 | 4.3 |
| schimix | fault startup_never_fires bias_start | 3 | 4.8 | 3.4 |
| schimix | comparator | 30 | 4.2 | 0.2 |
| schimix | lo_drive | 3 | 3.5 | 1.2 |
| schimix | cm_loop | 3 | 2.9 | 1.3 |
| schimix | flow | 1 | 1.5 | 1.5 |
| schimix | device_voltage | 1 | 0.3 | 0.3 |
| schimix | headroom | 5 | 0.2 | 0.0 |
| mixer_core | conv | 3 | 1.1 | 0.4 |
| mixer_core | drc | 2 | 0.2 | 0.1 |
| mixer_core | fault cascode_well_on_vdd build | 1 | 0.1 | 0.1 |
| trim_dac | dac_steps | 93 | 1.6 | 0.0 |
| trim_dac | drc | 2 | 0.1 | 0.1 |
| comparator | comparator | 90 | 9.2 | 0.2 |
| comparator | drc | 2 | 0.1 | 0.1 |
| schimix_iq | system_iq | 7 | 119.0 | 17.6 |
| schimix_iq | noise_iq | 3 | 12.3 | 4.9 |
| schimix_iq | conv_iq | 9 | 9.8 | 1.2 |
| schimix_iq | trim_range_iq | 22 | 4.9 | 0.4 |
| schimix_iq | image_iq | 1 | 3.7 | 3.7 |
| schimix_iq | flow | 1 | 1.1 | 1.1 |
| schimix_iq | coupling_iq | 3 | 0.6 | 0.2 |
| schimix_iq | fault dac_q_on_i_reference trim_range_iq | 2 | 0.3 | 0.2 |
| schimix_iq | cells/mixer_iq | 2 | 0.1 | 0.1 |
| schimix_iq | fault dac_q_on_i_reference cells/mixer_iq | 2 | 0.1 | 0.1 |
| mixer_iq | conv_iq | 3 | 2.3 | 0.8 |
| mixer_iq | drc | 2 | 0.3 | 0.2 |
| mixer_iq | cells/mixer_iq | 2 | 0.1 | 0.1 |
| schimix | total | | 232.3 | |
| mixer_core | total | | 1.4 | |
| trim_dac | total | | 1.7 | |
| comparator | total | | 9.3 | |
| schimix_iq | total | | 152.0 | |
| mixer_iq | total | | 2.7 | |
| all | total | | 399.4 | |

The 15 whole-circuit runs of the single channel and the pair's 7 are 228 of the 399 minutes. The
single channel's took 7.0 to 7.6 minutes each, against 12.2 to 14.3 in R17: the DAC's units are one
finger each (140 extracted devices against 248), and the transient benches use the KLU solver,
which gave the same figures to the last printed digit at tt and took about a sixth less time. The
pair's whole-circuit runs took 16.2 to 17.6 minutes each, and the one that starts last sets the end
of the second lane.

Drawn blocks
------------

`layout/mixer_core.py` draws mixer_core from the device sizes in the table at its top. Magic's SKY130
generators make each row of fingers inside its own guard ring, and klayout.db places the rows, wires
them on met1 to met4 and labels the ports. The RF pair is interdigitated about its centre, the quad
runs XM1 XM2 XM3 XM4 XM4 XM3 XM2 XM1 so that all four share one centroid, the PMOS sources and the
loads are common-centroid, and every row ends in a dummy finger. Each PMOS cascode has its own
n-well tied to its fold node, and the 1 pF fold-node capacitors sit beside the FP and FN trunks.
Fingers are 24 to 30 um wide, so the extracted core has 160 active fingers and 18 dummies, and
the schematic's finger counts follow the layout's, so both use the same model bins.

![Mixer core layout](doc/img/mixer_core_layout.png)

The picture is drawn from the GDS by layout/plot_layout.py (`make layout-image`).

`layout/trim_dac.py` and `layout/comparator.py` draw the other two blocks whose matching sets a row,
on the same generators through the shared module `layout/drawing.py`. The DAC's 63 unit sources,
its reference diode's eight units and the half-LSB cell sit in one array, each unit one finger of
2.85/2.85 and two units to an island around a shared VDD stripe, each bit's units point-symmetric
about the array's centre, inside a ring of dummy units, with the switches and inverters in two rows
below. The comparator is mirrored about one vertical axis: its input pair is
ABBA with a dummy finger at each end, its latch pairs and its filter's resistors and capacitors
mirror each other, and the tracks that cross the axis run in pairs between VSS shields.

![Trim DAC layout](doc/img/trim_dac_layout.png) ![Comparator layout](doc/img/comparator_layout.png)

`layout/mixer_iq.py` draws the quadrature pair's two cores as one block from the core's GDS, the Q
core mirrored about the axis on which the RF gates arrive, so each RF gate net reaches both cores
along equal paths and the two channels' LO lines match in length and neighbours.
`signoff/mixer_iq.toml` holds the pair to DRC, LVS and both channels' gain on its extraction.

![Core pair layout](doc/img/mixer_iq_layout.png)

`signoff/trim_dac.toml` holds the drawn DAC alone to its DRC, LVS and the dac_steps bench (the
differential output current at every code into both IF nodes held at 0.97 V): DNL at most 0.5 LSB at
every corner, no step the wrong way in any of 30 mismatch samples at every corner, and DNL at most
0.5 LSB over the 30 samples at tt. `signoff/comparator.toml` holds the drawn comparator to its DRC,
LVS and its offset sigma over 30 samples at every corner, at most 2.5 mV. The detail of both
drawings is in doc/datasheet.rst, "Layout".

`signoff/mixer_core.toml` checks the drawn core alone: Magic's and KLayout's DRC, LVS in netgen, and
the conversion gain of the extracted core with the bias, common-mode loop, couplings and trim DAC
as schematic
(benches/conv.sp). Its planted fault ties the well of the cascode XMCP to VDD, and LVS catches it.
In R20 it ended SIGNOFF PASS (area 14359 um2). The main configuration lists mixer_core with the
same layout in place of its three children, and the trim DAC and comparator with theirs, so every
bench there simulates the three blocks extracted.
Benches read only labelled nets of the core. The model bench also uses the fold nets fp and fn,
which the extracted netlist names after the schematic, as ports of a copy of that netlist. The
saturation margins, the compression search's cascode current and the noise bench's groups find
their devices by the nets on their terminals (measure/netlist.py and measure/core.py).

Set-up and use
--------------

The project needs the tools of this machine kind: ngspice 45 with XSPICE d_cosim and OSDI,
OpenVAF, Icarus Verilog, Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Magic,
Python 3 with numpy, scipy and pytest, and the SKY130 PDK under `$PDK_ROOT`. It also needs
`signoff`, the sign-off command installed on this machine. signoff runs every bench of
`signoff/schimix.toml` at each corner and holds the figures to the specification's limits, which
are copied unchanged into `signoff/schimix.limits.toml`. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

```
make setup      # installs the Python packages (numpy, scipy, pytest, matplotlib)
make demo       # builds the controller's d_cosim image, then the whole-circuit run at tt
make layout     # draws the core, the core pair, trim DAC and comparator into build/layout/ (needs $PYTHON_EXE with klayout, and magic)
make test       # pytest, then signoff run on the six configurations in two lanes side by side, then the open items
make crossings  # each block's shortest bench at the crossings of doc/crossings.rst, outside CI
make model      # compiles model/schimix.va with OpenVAF into build/model/schimix.osdi
make logic      # the controller's testbench and reset test in Icarus
make gain-temperature  # conv over -40 to 105 C and 1.65 and 1.95 V at three corners, outside CI
make plots      # the datasheet's plots from build/signoff/schimix and doc/data
make convergence  # conv and system at 5, 10 and 20 ps largest steps, into doc/data/convergence.csv, outside CI
make run-times  # minutes of each bench's runs from the last sign-off run's folders
make two-tone   # the transistors' two-tone run at three corners, into doc/data/two_tone.csv, outside CI
make iq-sweep   # the pair's conv_iq and system_iq over 10 samples at ss_cold and ff_hot, into doc/data/iq_sweep.csv, outside CI
make logic-iq   # the two-channel controller's testbench, reset test and d_cosim check
make layout-image trim-dac-image comparator-layout-image mixer-iq-image  # the four layout pictures in doc/img
```

The controller's flow runs as the flow bench of signoff (`bash flow/run.sh`, and `bash flow/run.sh 2`
for the pair's two-channel controller), which builds it from the RTL in the run's own folder.

`make demo` prints the gain, both offsets, the trim code and the supply current of one
whole-circuit run at the typical corner, with six mismatch samples beside it. `.ci/run` installs
what it uses and runs `make test`.

Layout of the project
---------------------

| Folder | Contents |
|---|---|
| circuits/ | hand-written SPICE subcircuits, one block a file |
| rtl/ | the SAR controller in SystemVerilog |
| tb/ | the controller's self-checking testbench, its behavioural trim loop and the reset test |
| flow/ | the controller's OpenROAD flow: config.mk, SDC, the run script and its timing scripts |
| model/ | the Verilog-A behaviour model |
| benches/ | ngspice decks for each row of the specification, and the d_cosim harness |
| measure/ | FFT gain, compression search, offset readout, noise estimate, saturation margins, the netlist reader and the model's characterisation (Python), tested in tests/ |
| layout/ | the layout scripts of the mixer core, core pair, trim DAC and comparator, their shared drawing module, and the script for their pictures |
| tests/ | pytest of measure/, and the planted faults that signoff applies to a copy (tests/faults/) |
| signoff/ | the sign-off configurations, the locked limits and the open items |
| crossings/ | the configuration of the crossings run outside CI (make crossings) |
| doc/ | datasheet, design review, crossings and design failures, the plots' script, the sweep script and its data |
| mk/ | make fragments |
