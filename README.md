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

The figures below come from the runs named in the table's last column. R17 is `.ci/run` on a
clean clone of commit 9840c97 with an empty HOME, which ran pytest (251 passed) and `signoff run`
on the four configurations.
`signoff/schimix.toml` ended SIGNOFF OPEN (spec 30 of 31, goals 3 of 3, planted faults 3 of 3
caught), its one open row being listed in signoff/pending, and `signoff/mixer_core.toml`,
`signoff/trim_dac.toml` and `signoff/comparator.toml` ended SIGNOFF PASS. The corners are tt
(1.8 V, 27 C), ss_cold (ss, 1.65 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.95 V,
105 C, low). The lock was not compared there, since a clean clone has no lock beside it.
`signoff lock` in the working checkout reports LOCK PASS. After 9840c97 the model's loads took the
alpha-power law and its RF pair its cubic at 1.8 GHz (doc/failures.rst, "Model's IIP3 at
ss_cold"). Run W3c is the model_compression bench at commit 8e7b320 at the three corners (`signoff
sim signoff/schimix.toml model_compression --corner C --samples 0`), and run T4 is `make
two-tone` at the same commit, which runs the model bench at each corner beside the transistors'
two-tone. Their circuits are those of R17. The other commits after 9840c97 change documents,
comments, and the DNL row of the trim DAC over samples, which R17's own figures meet at tt.

The mixer core, trim DAC and comparator are simulated from their extracted layouts in every bench
of the main configuration. The bias, common-mode loop, couplings and the kit's standard cells of
the clock gate are schematic, so signoff's table says "met on the schematic" for the mix. In the
Source column, "extracted" means that mix, "block" a drawn block alone in its own configuration,
"model" the Verilog-A model, and "RTL" and "routed" the controller's testbench and its routed
layout.

| Row | Limit | tt | ss_cold | ff_hot | Source | Bench | Run |
|---|---|---|---|---|---|---|---|
| Conversion gain, dB | at least 8 | 10.75 | 10.02 | 10.30 | extracted | conv | R17 |
| Gain spread over the corners, dB | at most 3 | 0.73 | | | extracted | conv | R17 |
| Whole-circuit gain after start-up and trim, dB | at least 8 | 10.68 | 9.93 | 10.25 | extracted | system | R17 |
| Residual IF offset, worst of 6 mismatch samples, mV | at most 10 | | 2.53 | 2.89 | extracted | system | R17 |
| IF offset before trim, largest of 6 samples, mV | printed | | 6.01 | 6.96 | extracted | system | R17 |
| Input 1 dB compression at the pins, mV peak differential | at least 50 | 116.5 | 89.2 | 159.3 | extracted | compression | R17 |
| Input-referred noise at 10 MHz, nV/rtHz | at most 7 | 5.45 | 5.08 | 6.09 | extracted | noise | R17 |
| Supply current while mixing, mA | at most 7 at tt | 4.91 | 3.16 | 7.76 | extracted | system | R17 |
| Comparator offset sigma at the IF level, 30 samples, mV | at most 2.5 | 1.54 | | | extracted | comparator | R17 |
| Bias loop gain, peak, V/V | at most 0.8 | 0.60 | 0.57 | 0.63 | schematic | bias_loop | R17 |
| Bias start-up, us | at most 0.4 | 0.13 | 0.16 | 0.10 | schematic | bias_start | R17 |
| Model gain against the transistors, magnitude, dB | at most 0.5 | 0.028 | 0.042 | 0.012 | model and extracted | model | T4 |
| IIP3 at the pins, peak differential per tone, mV (stretch) | at least 250 | 471 | 400 | 530 | model | model | T4 |
| Controller testbench failures, of 792 cases | at most 0 | 0 | | | RTL | logic | R17 |
| Controller outputs unknown after reset | at most 0 | 0 | | | RTL | logic | R17 |
| Worst setup slack, slow and fast corners, 5 % derate, ns | at least 0 | 28.45 | | | routed | flow | R17 |
| Worst hold slack, slow and fast corners, 5 % derate, ns | at least 0 | 0.206 | | | routed | flow | R17 |
| Routing DRC and antenna violations | at most 0 | 0 | | | routed | flow | R17 |
| Coupling gates settled, us (project row) | at most 0.4 | 0.22 | 0.30 | 0.17 | schematic | bias_start | R17 |
| Least saturation margin of the stacked devices, mV (project row) | at least 50 | 75.0 | 56.0 | 97.0 | extracted | headroom | R17 |
| Gain at tt, 105 C, 1.65 V, dB (project row) | at least 8 | 10.51 | | | extracted | conv | R17 |
| Least margin at tt, 105 C, 1.65 V, mV (project row) | at least 50 | 72.5 | | | extracted | headroom | R17 |
| Compression at tt, 105 C, 1.65 V, mV (project row) | at least 50 | 144.1 | | | extracted | compression | R17 |
| Gain at ff, 105 C, 1.65 V, dB (project row) | at least 8 | | | 9.76 | extracted | conv | R17 |
| Least margin at ff, 105 C, 1.65 V, mV (project row) | at least 50 | | | 66.2 | extracted | headroom | R17 |
| Compression over 6 mismatch samples at ss_cold, worst, mV (project row) | at least 50 | | 86.9 | | extracted | compression | R17 |
| Trim reach from code 32 in the weaker direction, least of 30 samples, mV | printed | | 25.1 | 52.6 | extracted | trim_range | R17 |
| Untrimmed IF offset sigma, 30 samples, mV | printed | | 3.01 | 3.81 | extracted | trim_range | R17 |
| Reach less four times the untrimmed sigma, mV (project goal) | at least 0 | | 13.02 | 37.35 | extracted | trim_range | R17 |
| Gain over 12 mismatch samples, least, dB (project row) | at least 8 | 10.62 | 9.81 | 10.27 | extracted | conv | R17 |
| Gain sigma over the same 12 samples, dB (project row) | at most 0.15 | 0.071 | 0.110 | 0.021 | extracted | conv | R17 |
| Common-mode loop phase margin, degrees (project row) | at least 45 | 60.4 | 62.9 | 58.0 | extracted | cm_loop | R17 |
| Common-mode loop start-up, us (project row) | at most 0.4 | 0.15 | 0.21 | 0.11 | extracted | cm_loop | R17 |
| Gain change at 350 and 450 mV of LO from 400 mV, dB (project row) | at most 0.5 | 0.25 | 0.17 | **0.60, open** | extracted | lo_drive | R17 |
| Largest terminal voltage of a core device, 450 mV of LO, V (project row) | at most 1.95 | | | 1.107 | extracted | device_voltage | R17 |
| Model 1 dB compression against the transistors', magnitude, dB (project row) | at most 1 | 0.574 | 0.498 | 0.515 | model and extracted | model_compression | W3c |
| Conversion gain of the core alone, dB (signoff/mixer_core.toml) | at least 8 | 10.75 | 10.02 | 10.30 | extracted core | conv | R17 |
| Trim DAC alone, largest DNL, LSB (signoff/trim_dac.toml) | at most 0.5 | 0.0029 | 0.0088 | 0.0006 | block | dac_steps | R17 |
| Trim DAC alone, steps the wrong way, every one of 30 samples | at most 0 | 0 | 0 | 0 | block | dac_steps | R17 |
| Trim DAC alone, largest DNL over 30 samples, LSB | at most 0.5 at tt | 0.482 | **0.548, printed and listed** | 0.430 | block | dac_steps | R17 |
| Comparator alone, offset sigma over 30 samples, mV (signoff/comparator.toml) | at most 2.5 | 1.54 | 1.44 | 1.72 | block | comparator | R17 |
| Transistors' IIP3 at the pins, peak differential per tone, mV | printed | 434 | 427 | 517 | extracted | two_tone (make two-tone) | T4 |

The bias benches run the bias block alone, which is schematic. The supply current at ss_cold and
ff_hot is printed by the same runs, where no row applies. The noise figure is the three-part
estimate of doc/datasheet.rst. The planted faults startup_never_fires (bias_start),
logic_wrong_sense (logic), rf_coupling_on_lo_bias (model_gain_error) and cascode_well_on_vdd (LVS
of the drawn core) were all caught in R17. The model's fault left the gain error at 0.79 to 1.53 dB
over the three corners, and the logic fault failed all 792 cases.

Outside CI, the transistors' two-tone run T4 (`make two-tone` at commit 8e7b320, recorded in
doc/data/two_tone.csv) gave an IIP3 of 434, 427 and 517 mV at tt, ss_cold and ff_hot on the
extracted core and DAC, against the model's 471, 400 and 530 mV in the same run, so the model lies
within 1 dB at every corner. The DAC's step at DC and with the LO running at every corner comes from
run D1 (doc/datasheet.rst, "Offset trim"), and the comparator's offset with no mismatch from run K2
(`signoff sim signoff/comparator.toml comparator --corner C --samples 0` at commit 1f5c426, 0.4, 0.3
and 0.6 mV at tt, ss_cold and ff_hot). The crossings of doc/crossings.rst come from run X2 (`make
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
  better. The lever left is the quad's current density at ff_hot, held until the quadrature pair
  is built.
- The trim DAC's DNL over 30 samples at ss_cold, 0.548 LSB in one sample against 0.5, a printed
  row (the gate is at tt).
- CI's time, 59 minutes against the aim of 30 (see below).
- The quadrature pair, which is not built yet.

CI time
-------

R17 took 58 min 59 s of wall time on 8 cores, with the package installs, and 397.8 CPU minutes
(from bash's `time` around `.ci/run`, which counts every child process). That is twice the
30-minute aim, which R13 had met at 28 min 14 s and 199.5 CPU minutes before the trim DAC and
comparator were extracted in every bench, so CI's time is listed in signoff/pending. The table
gives the minutes of each bench's runs in R17, from the birth and last write of each run's log
(doc/run_times.py, which `make run-times` runs, on R17's four folders). Each run is one ngspice
thread, so the minutes are close to its CPU time on a loaded machine.

| Folder | Bench or check | Runs | Minutes | Longest run, minutes |
|---|---|---|---|---|
| schimix | system | 15 | 199.1 | 14.3 |
| schimix | compression | 10 | 50.8 | 5.5 |
| schimix | conv | 41 | 33.9 | 1.2 |
| schimix | model_compression | 3 | 16.0 | 5.9 |
| schimix | noise | 3 | 14.4 | 7.4 |
| schimix | trim_range | 60 | 14.2 | 0.5 |
| schimix | fault startup_never_fires bias_start | 3 | 9.5 | 6.3 |
| schimix | bias_start | 3 | 9.0 | 6.3 |
| schimix | model | 3 | 8.8 | 3.2 |
| schimix | fault rf_coupling_on_lo_bias model | 3 | 8.4 | 2.9 |
| schimix | lo_drive | 3 | 6.2 | 2.2 |
| schimix | cm_loop | 3 | 4.8 | 2.5 |
| schimix | comparator | 30 | 4.3 | 0.2 |
| schimix | flow | 1 | 1.1 | 1.1 |
| schimix | device_voltage | 1 | 0.3 | 0.3 |
| schimix | headroom | 5 | 0.2 | 0.1 |
| schimix | cells/mixer_core | 2 | 0.0 | 0.0 |
| schimix | fault rf_coupling_on_lo_bias cells/mixer_core | 2 | 0.0 | 0.0 |
| schimix | fault startup_never_fires cells/mixer_core | 2 | 0.0 | 0.0 |
| schimix | cells/trim_dac | 2 | 0.0 | 0.0 |
| schimix | fault startup_never_fires cells/trim_dac | 2 | 0.0 | 0.0 |
| schimix | bias_loop | 3 | 0.0 | 0.0 |
| schimix | fault rf_coupling_on_lo_bias cells/trim_dac | 2 | 0.0 | 0.0 |
| schimix | cells/comparator | 2 | 0.0 | 0.0 |
| schimix | fault logic_wrong_sense logic | 1 | 0.0 | 0.0 |
| schimix | logic | 1 | 0.0 | 0.0 |
| schimix | fault startup_never_fires patch | 1 | 0.0 | 0.0 |
| schimix | fault logic_wrong_sense patch | 1 | 0.0 | 0.0 |
| schimix | fault rf_coupling_on_lo_bias patch | 1 | 0.0 | 0.0 |
| mixer_core | conv | 3 | 1.4 | 0.5 |
| mixer_core | drc | 2 | 0.2 | 0.1 |
| mixer_core | fault cascode_well_on_vdd build | 1 | 0.1 | 0.1 |
| mixer_core | cells/mixer_core | 2 | 0.1 | 0.1 |
| mixer_core | fault cascode_well_on_vdd cells/mixer_core | 1 | 0.0 | 0.0 |
| mixer_core | fault cascode_well_on_vdd patch | 1 | 0.0 | 0.0 |
| trim_dac | dac_steps | 93 | 2.5 | 0.0 |
| trim_dac | drc | 2 | 0.1 | 0.1 |
| trim_dac | cells/trim_dac | 2 | 0.0 | 0.0 |
| comparator | comparator | 90 | 11.5 | 0.2 |
| comparator | drc | 2 | 0.1 | 0.1 |
| comparator | cells/comparator | 2 | 0.0 | 0.0 |
| comparator | cells/sky130_fd_sc_hd__buf_2 | 2 | 0.0 | 0.0 |
| comparator | cells/sky130_fd_sc_hd__and2_1 | 2 | 0.0 | 0.0 |
| schimix | total | | 381.4 | |
| mixer_core | total | | 1.8 | |
| trim_dac | total | | 2.7 | |
| comparator | total | | 11.6 | |
| all | total | | 397.4 | |

In R17 signoff's spec stage of schimix took 49.3 minutes and its planted faults 6.4 minutes after
it. The installs, pytest, the builds and the other three configurations took the remaining 3.3
minutes. The 15
whole-circuit runs are 199 of the 397 CPU minutes. They start with the spec stage, in two waves of
8 and 7, and took 12.2 to 14.3 minutes each with all 8 cores busy, against 6.7 to 7.4 in R13. The
extracted DAC has 248 devices against the schematic's 100 (two fingers a unit and a ring of 76
dummy fingers, each a full transistor in the simulation), and every transient that holds it runs
slower: compression took 50.8 minutes against 29.7 and conv 33.9 against 18.4. Units of one finger
in islands of two that share their source would halve the DAC's devices, and the whole-circuit run
(1.365 us at a 10 ps largest step with the controller co-simulated) is still where most time lies.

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
its reference diode's eight units and the half-LSB cell sit in one array, each bit's units
point-symmetric about the array's centre, inside a ring of dummy units, with the switches and
inverters in two rows below. The comparator is mirrored about one vertical axis: its input pair is
ABBA with a dummy finger at each end, its latch pairs and its filter's resistors and capacitors
mirror each other, and the tracks that cross the axis run in pairs between VSS shields.

![Trim DAC layout](doc/img/trim_dac_layout.png) ![Comparator layout](doc/img/comparator_layout.png)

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
In R17 it ended SIGNOFF PASS (area 14359 um2). The main configuration lists mixer_core with the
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
make layout     # draws the core, trim DAC and comparator into build/layout/ (needs $PYTHON_EXE with klayout, and magic)
make test       # pytest, then signoff run on the four configurations, then the open items
make crossings  # each block's shortest bench at the crossings of doc/crossings.rst, outside CI
make model      # compiles model/schimix.va with OpenVAF into build/model/schimix.osdi
make logic      # the controller's testbench and reset test in Icarus
make gain-temperature  # conv over -40 to 105 C and 1.65 and 1.95 V at three corners, outside CI
make plots      # the datasheet's plots from build/signoff/schimix and doc/data
make convergence  # conv and system at 5, 10 and 20 ps largest steps, into doc/data/convergence.csv, outside CI
make run-times  # minutes of each bench's runs from the last sign-off run's folders
make two-tone   # the transistors' two-tone run at three corners, into doc/data/two_tone.csv, outside CI
make layout-image trim-dac-image comparator-layout-image  # the three layout pictures in doc/img
```

The controller's flow runs as the flow bench of signoff (`bash flow/run.sh`), which builds it from
the RTL in the run's own folder.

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
| layout/ | the layout scripts of the mixer core, trim DAC and comparator, their shared drawing module, and the script for their pictures |
| tests/ | pytest of measure/, and the planted faults that signoff applies to a copy (tests/faults/) |
| signoff/ | the sign-off configurations, the locked limits and the open items |
| crossings/ | the configuration of the crossings run outside CI (make crossings) |
| doc/ | datasheet, design review, crossings and design failures, the plots' script, the sweep script and its data |
| mk/ | make fragments |
