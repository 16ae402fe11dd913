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

Every figure below comes from run R12: `.ci/run` on a clean clone of commit b3319bb with an empty
HOME, which ran pytest (179 passed), `signoff run signoff/schimix.toml` (SIGNOFF OPEN: spec 29
of 30, goals 3 of 3, planted faults 3 of 3 caught; the one open row is listed in signoff/pending)
and `signoff run signoff/mixer_core.toml` (SIGNOFF PASS). The corners are tt (1.8 V, 27 C), ss_cold
(ss, 1.65 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.95 V, 105 C, low). The lock
was not compared there, since a clean clone has no lock beside it. `signoff lock` in the working
checkout reports LOCK PASS. The final run R13 (clean clone of c2c6c25) gave the same spec/values.csv
to the last digit.

The mixer core is simulated from its extracted layout in every bench. The bias, common-mode loop,
couplings, trim DAC, comparator and the kit's standard cells around it are schematic, so signoff's
table says "met on the schematic" for the mix. In the Source column, "extracted" means that mix,
"model" the Verilog-A model, and "RTL" and "routed" the controller's testbench and its routed
layout.

| Row | Limit | tt | ss_cold | ff_hot | Source | Bench |
|---|---|---|---|---|---|---|
| Conversion gain, dB | at least 8 | 10.75 | 10.02 | 10.30 | extracted | conv |
| Gain spread over the corners, dB | at most 3 | 0.73 | | | extracted | conv |
| Whole-circuit gain after start-up and trim, dB | at least 8 | 10.69 | 9.94 | 10.26 | extracted | system |
| Residual IF offset, worst of 6 mismatch samples, mV | at most 10 | | 2.62 | 2.76 | extracted | system |
| IF offset before trim, largest of 6 samples, mV | printed | | 6.15 | 7.11 | extracted | system |
| Input 1 dB compression at the pins, mV peak differential | at least 50 | 116.5 | 89.3 | 159.4 | extracted | compression |
| Input-referred noise at 10 MHz, nV/rtHz | at most 7 | 5.45 | 5.08 | 6.09 | extracted | noise |
| Supply current while mixing, mA | at most 7 at tt | 4.91 | 3.16 | 7.76 | extracted | system |
| Comparator offset sigma at the IF level, 30 samples, mV | at most 2.5 | 1.13 | | | extracted | comparator |
| Bias loop gain, peak, V/V | at most 0.8 | 0.60 | 0.57 | 0.63 | schematic | bias_loop |
| Bias start-up, us | at most 0.4 | 0.13 | 0.16 | 0.10 | schematic | bias_start |
| Model gain against the transistors, magnitude, dB | at most 0.5 | 0.048 | 0.060 | 0.007 | model and extracted | model |
| IIP3 at the pins, peak differential per tone, mV (stretch) | at least 250 | 603 | 421 | 808 | model | model |
| Controller testbench failures, of 792 cases | at most 0 | 0 | | | RTL | logic |
| Controller outputs unknown after reset | at most 0 | 0 | | | RTL | logic |
| Worst setup slack, slow and fast corners, 5 % derate, ns | at least 0 | 28.45 | | | routed | flow |
| Worst hold slack, slow and fast corners, 5 % derate, ns | at least 0 | 0.206 | | | routed | flow |
| Routing DRC and antenna violations | at most 0 | 0 | | | routed | flow |
| Coupling gates settled, us (project row) | at most 0.4 | 0.22 | 0.30 | 0.17 | schematic | bias_start |
| Least saturation margin of the stacked devices, mV (project row) | at least 50 | 75.0 | 56.0 | 97.0 | extracted | headroom |
| Gain at tt, 105 C, 1.65 V, dB (project row) | at least 8 | 10.51 | | | extracted | conv |
| Least margin at tt, 105 C, 1.65 V, mV (project row) | at least 50 | 72.5 | | | extracted | headroom |
| Compression at tt, 105 C, 1.65 V, mV (project row) | at least 50 | 144.2 | | | extracted | compression |
| Gain at ff, 105 C, 1.65 V, dB (project row) | at least 8 | | | 9.76 | extracted | conv |
| Least margin at ff, 105 C, 1.65 V, mV (project row) | at least 50 | | | 66.2 | extracted | headroom |
| Compression over 6 mismatch samples at ss_cold, worst, mV (project row) | at least 50 | | 87.3 | | extracted | compression |
| Trim reach from code 32 in the weaker direction, least of 30 samples, mV | printed | | 24.9 | 52.3 | extracted | trim_range |
| Untrimmed IF offset sigma, 30 samples, mV | printed | | 2.98 | 3.77 | extracted | trim_range |
| Reach less four times the untrimmed sigma, mV (project goal) | at least 0 | | 12.9 | 37.2 | extracted | trim_range |
| Gain over 12 mismatch samples, least, dB (project row) | at least 8 | 10.57 | 9.71 | 10.24 | extracted | conv |
| Gain sigma over the same 12 samples, dB (project row) | at most 0.15 | 0.085 | 0.134 | 0.027 | extracted | conv |
| Common-mode loop phase margin, degrees (project row) | at least 45 | 60.7 | 63.1 | 58.5 | extracted | cm_loop |
| Common-mode loop start-up, us (project row) | at most 0.4 | 0.15 | 0.21 | 0.11 | extracted | cm_loop |
| Gain change at 350 and 450 mV of LO from 400 mV, dB (project row) | at most 0.5 | 0.25 | 0.17 | **0.60, open** | extracted | lo_drive |
| Largest terminal voltage of a core device, 450 mV of LO, V (project row) | at most 1.95 | | | 1.107 | extracted | device_voltage |
| Conversion gain of the core alone, dB (signoff/mixer_core.toml) | at least 8 | 10.75 | 10.02 | 10.30 | extracted | conv |

The bias benches run the bias block alone, which is schematic. The supply current at ss_cold and
ff_hot is printed by the same runs, where no row applies. The noise figure is the three-part
estimate of doc/datasheet.rst. The planted faults startup_never_fires (bias_start),
logic_wrong_sense (logic), rf_coupling_on_lo_bias (model_gain_error) and cascode_well_on_vdd (LVS
of the drawn core) were all caught in R12. The model's fault left the gain error at 0.78 to 1.52 dB
over the three corners, and the logic fault failed all 792 cases.

Outside CI: the crossings of doc/crossings.rst come from run X2 (`make crossings` at commit
56dd186, with the common-mode loop and the wider quad), where the one crossing that had been open,
slow silicon with low resistors at 105 C and 1.65 V, now meets its project row
sat_least_ss_hot_low_rc_low at 58.9 mV (at least 50). The gain from -40 to 105 C at 1.65 and
1.95 V is in doc/data/gain_temperature.csv, from run S2 (`make gain-temperature`, 30 runs, none
failed, 9.76 to 11.29 dB). The step of conv and system comes from the convergence run C1
(`make convergence` at commit 56dd186, doc/data/convergence.csv).

Open, and listed in signoff/pending: the gain's change with LO drive at ff_hot, 0.60 dB against
0.5 when the LO falls from 400 to 350 mV. The quad at 4 x 240/0.15 halved the first cut's 1.2 dB
over 100 mV, and three recorded attempts (doc/failures.rst, "Gain against LO drive at ff_hot")
show that a wider quad does no better: it stays in moderate inversion at ff_hot, and past 480 um
its gate load lowers the LO at its gates while its common-source capacitance costs more at 1.8 GHz
than the sharper steering gains. The levers left lie outside the quad, in how much of the LO's
EMF reaches the gates (0.855 now) or the quad's current at ff_hot.

CI time
-------

The last clean run, R13 (`.ci/run` on a clean clone of commit c2c6c25 with an empty HOME, green,
with the same spec/values.csv as R12 to the last digit), took 28 min 14 s of wall time on 8
cores, with the package installs, and 199.5 CPU minutes (from bash's `time` around `.ci/run`,
which counts every child process). R12, on the same circuits and benches an hour earlier, took
32 min 29 s and 231 CPU minutes. The table gives the minutes of each bench's runs in R13, from
the birth and last write of each run's log (doc/run_times.py, which `make run-times` runs, on
R13's two folders). Each run is one ngspice thread, so the minutes are close to its CPU time on
a loaded machine.

| Folder | Bench or check | Runs | Minutes | Longest run, minutes |
|---|---|---|---|---|
| schimix | system | 15 | 105.7 | 7.4 |
| schimix | compression | 10 | 29.7 | 3.1 |
| schimix | conv | 41 | 18.4 | 0.5 |
| schimix | noise | 3 | 8.4 | 4.0 |
| schimix | trim_range | 60 | 5.9 | 0.2 |
| schimix | model | 3 | 5.3 | 2.0 |
| schimix | fault rf_coupling_on_lo_bias model | 3 | 4.7 | 1.7 |
| schimix | lo_drive | 3 | 3.8 | 1.4 |
| schimix | bias_start | 3 | 3.6 | 1.7 |
| schimix | comparator | 30 | 3.3 | 0.1 |
| schimix | fault startup_never_fires bias_start | 3 | 3.2 | 1.7 |
| schimix | cm_loop | 3 | 3.0 | 1.5 |
| schimix | flow | 1 | 1.2 | 1.2 |
| schimix | device_voltage | 1 | 0.2 | 0.2 |
| schimix | headroom | 5 | 0.1 | 0.0 |
| schimix | fault startup_never_fires cells/mixer_core | 2 | 0.0 | 0.0 |
| schimix | cells/mixer_core | 2 | 0.0 | 0.0 |
| schimix | fault rf_coupling_on_lo_bias cells/mixer_core | 2 | 0.0 | 0.0 |
| schimix | bias_loop | 3 | 0.0 | 0.0 |
| schimix | fault logic_wrong_sense logic | 1 | 0.0 | 0.0 |
| schimix | logic | 1 | 0.0 | 0.0 |
| schimix | fault rf_coupling_on_lo_bias patch | 1 | 0.0 | 0.0 |
| schimix | fault logic_wrong_sense patch | 1 | 0.0 | 0.0 |
| schimix | fault startup_never_fires patch | 1 | 0.0 | 0.0 |
| mixer_core | conv | 3 | 1.8 | 0.6 |
| mixer_core | drc | 2 | 0.3 | 0.2 |
| mixer_core | fault cascode_well_on_vdd cells/mixer_core | 1 | 0.1 | 0.1 |
| mixer_core | cells/mixer_core | 2 | 0.1 | 0.1 |
| mixer_core | fault cascode_well_on_vdd build | 1 | 0.0 | 0.0 |
| mixer_core | fault cascode_well_on_vdd patch | 1 | 0.0 | 0.0 |
| schimix | total | | 196.9 | |
| mixer_core | total | | 2.2 | |
| all | total | | 199.0 | |

R13 is within the 30-minute aim and R12 went 2.5 minutes past it, so the margin is the machine's
own variation. In R13 the installs, pytest and the model and layout builds took 27 s, signoff's
spec stage of schimix 23.9 minutes, its planted faults 3.1 minutes after it, and mixer_core's
sign-off 46 s. The spec stage is bound by CPU, not by its order: its runs took 189 of the stage's
191 core-minutes (8 cores for 23.9 minutes). The 15 whole-circuit runs are 106 of the 199.5 CPU
minutes. They start with the stage, in two waves of 8 and 7, and took 6.7 to 7.4 minutes each
with all 8 cores busy (7.6 to 9.9 in R12). One run alone at tt between R12 and R13 (`signoff sim
signoff/schimix.toml system --corner tt --samples 0` at commit b3319bb) took 7 min 37 s, and the
convergence run C1 had measured 5.9 to 6.1 CPU minutes a run, three at a time, on the same
circuits, against the aim of 6. The whole-circuit run, 1.365 us at a 10 ps largest step with the
controller co-simulated, is where further time lies. The fault stage starts when the spec stage
ends, and its 9 runs leave most cores idle for its 3.1 minutes.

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
