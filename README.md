Schimix
=======

Schimix is a 1.8 GHz double-balanced downconversion mixer for the receiver of a low-power SKY130
radio, built at transistor level on the open SKY130 PDK. An NMOS RF pair on a cascoded tail drives an
NMOS LO quad. The quad's output currents are folded by PMOS current sources and PMOS cascodes into
diode-connected NMOS loads, so the voltage gain is a ratio of two NMOS transconductances,
(2/pi)(g_m,RF / g_m,L), and holds over process, supply and temperature without trim. At start-up a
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
                                          |     RC filter
 CLK --50R-- clock buffer -- AND CMP_EN --+--> StrongARM --> SR latch --> CMP --> sar_ctrl (SV)
```

Results
-------

Every figure below comes from run R7: `.ci/run` on a clean clone of commit afef317 with an empty
HOME, which ran pytest (141 passed), `signoff run signoff/schimix.toml` (SIGNOFF PASS: spec 24 of
24, goals 3 of 3, planted faults 3 of 3 caught) and `signoff run signoff/mixer_core.toml` (SIGNOFF
PASS). The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.65 V, -40 C, resistors and capacitors
high) and ff_hot (ff, 1.95 V, 105 C, low). The lock was not compared there, since a clean clone has
no lock beside it. `signoff lock` in the working checkout reports LOCK PASS.

The mixer core is simulated from its extracted layout in every bench. The bias, couplings, trim
DAC, comparator and the kit's standard cells around it are schematic, so signoff's table says "met
on the schematic" for the mix. In the Source column, "extracted" means that mix, "model" the
Verilog-A model, and "RTL" and "routed" the controller's testbench and its routed layout.

| Row | Limit | tt | ss_cold | ff_hot | Source | Bench |
|---|---|---|---|---|---|---|
| Conversion gain, dB | at least 8 | 11.17 | 10.90 | 10.40 | extracted | conv |
| Gain spread over the corners, dB | at most 3 | 0.77 | | | extracted | conv |
| Whole-circuit gain after start-up and trim, dB | at least 8 | 11.11 | 10.81 | 10.36 | extracted | system |
| Residual IF offset, worst of 6 mismatch samples, mV | at most 10 | | 1.78 | 1.74 | extracted | system |
| IF offset before trim, largest of 6 samples, mV | printed | | 7.80 | 9.03 | extracted | system |
| Input 1 dB compression at the pins, mV peak differential | at least 50 | 120.7 | 76.4 | 182.7 | extracted | compression |
| Input-referred noise at 10 MHz, nV/rtHz | at most 7 | 5.79 | 5.36 | 6.62 | extracted | noise |
| Supply current while mixing, mA | at most 7 at tt | 4.88 | 2.96 | 8.16 | extracted | system |
| Comparator offset sigma at the IF level, 30 samples, mV | at most 2.5 | 1.14 | | | extracted | comparator |
| Bias loop gain, peak, V/V | at most 0.8 | 0.60 | 0.58 | 0.63 | schematic | bias_loop |
| Bias start-up, us | at most 0.4 | 0.20 | 0.27 | 0.16 | schematic | bias_start |
| Model gain against the transistors, magnitude, dB | at most 0.5 | 0.019 | 0.032 | 0.020 | model and extracted | model |
| IIP3 at the pins, peak differential per tone, mV (stretch) | at least 250 | 755 | 1104 | 888 | model | model |
| Controller testbench failures, of 792 cases | at most 0 | 0 | | | RTL | logic |
| Controller outputs unknown after reset | at most 0 | 0 | | | RTL | logic |
| Worst setup slack, slow and fast corners, 5 % derate, ns | at least 0 | 28.45 | | | routed | flow |
| Worst hold slack, slow and fast corners, 5 % derate, ns | at least 0 | 0.206 | | | routed | flow |
| Routing DRC and antenna violations | at most 0 | 0 | | | routed | flow |
| Coupling gates settled, us (project row) | at most 0.4 | 0.23 | 0.31 | 0.18 | schematic | bias_start |
| Least saturation margin of the stacked devices, mV (project row) | at least 50 | 69.9 | 55.2 | 92.7 | extracted | headroom |
| Gain at tt, 105 C, 1.65 V, dB (project row) | at least 8 | 10.92 | | | extracted | conv |
| Least margin at tt, 105 C, 1.65 V, mV (project row) | at least 50 | 70.4 | | | extracted | headroom |
| Compression at tt, 105 C, 1.65 V, mV (project row) | at least 50 | 138.8 | | | extracted | compression |
| Gain at ff, 105 C, 1.65 V, dB (project row) | at least 8 | | | 10.05 | extracted | conv |
| Least margin at ff, 105 C, 1.65 V, mV (project row) | at least 50 | | | 65.4 | extracted | headroom |
| Compression over 6 mismatch samples at ss_cold, worst, mV (project row) | at least 50 | | 61.0 | | extracted | compression |
| Trim reach from code 32 in the weaker direction, least of 30 samples, mV | printed | | 24.3 | 52.4 | extracted | trim_range |
| Untrimmed IF offset sigma, 30 samples, mV | printed | | 3.42 | 4.48 | extracted | trim_range |
| Reach less four times the untrimmed sigma, mV (project goal) | at least 0 | | 10.6 | 34.4 | extracted | trim_range |
| Conversion gain of the core alone, dB (signoff/mixer_core.toml) | at least 8 | 11.17 | 10.90 | 10.40 | extracted | conv |

The bias benches run the bias block alone, which is schematic. The supply current at ss_cold and
ff_hot is printed by the same runs, where no row applies. The noise figure is the three-part
estimate of doc/datasheet.rst. Beside it the bench prints the first cut's all-at-10-MHz estimate
with a flat 3 dB allowance, 8.00 / 7.49 / 8.58 nV/rtHz. The planted faults startup_never_fires
(bias_start), logic_wrong_sense (logic), rf_coupling_on_lo_bias (model_gain_error) and
cascode_well_on_vdd (LVS of the drawn core) were all caught in R7. The model's fault left the gain
error at 1.64 to 3.00 dB over the three corners, and the logic fault failed all 792 cases. The
crossings outside CI are in doc/crossings.rst, from run X1, and the gain from -40 to 105 C at 1.65 and 1.95 V is in
doc/data/gain_temperature.csv, from run S1 (`make gain-temperature`, 30 runs, none failed, 10.05
to 11.49 dB).

Open, and listed in signoff/pending: one crossing outside CI, slow silicon with low resistors at
105 C and 1.65 V, leaves the RF pair 23 mV below saturation on the extracted core (gain there
10.5 dB). Of three recorded attempts (doc/crossings.rst), the two bias shifts give the margin back
only at ss_cold's expense, and biasing the LO coupling from VDD clears it (67.6 mV) but is not
adopted yet, because the LO would then peak above VDD at the quad's gates and every bench would
need running again.

R7 took 55 min 49 s of wall time on 8 cores, with the package installs, and 403 CPU minutes (user
398.6 and system 4.4, from bash's `time` around `.ci/run`, which counts every child process). The
15 whole-circuit runs on the extracted core are most of that, since the 1.55 us transient keeps its
5 ps step across 164 core devices. The system bench allows 30 minutes a run. CI is over its
30-minute aim, and the system run is the lever for bringing it down.

Drawn core
----------

`layout/mixer_core.py` draws mixer_core from the device sizes in the table at its top. Magic's SKY130
generators make each row of fingers inside its own guard ring, and klayout.db places the rows, wires
them on met1 to met4 and labels the ports. The RF pair is interdigitated about its centre, the quad
runs XM1 XM2 XM3 XM4 XM4 XM3 XM2 XM1 so that all four share one centroid, the PMOS sources and the
loads are common-centroid, and every row ends in a dummy finger. Each PMOS cascode has its own
n-well tied to its fold node, and the 1 pF fold-node capacitors sit beside the FP and FN trunks.
Fingers are 24 to 30 um wide, so the extracted core has 144 active fingers and 18 dummies, and
the schematic's finger counts follow the layout's, so both use the same model bins.

![Mixer core layout](doc/img/mixer_core_layout.png)

The picture is drawn from the GDS by layout/plot_layout.py (`make layout-image`).

`signoff/mixer_core.toml` checks the drawn core alone: Magic's and KLayout's DRC, LVS in netgen, and
the conversion gain of the extracted core with the bias, couplings and trim DAC as schematic
(benches/conv.sp). Its planted fault ties the well of the cascode XMCP to VDD, and LVS catches it.
In R7 it ended SIGNOFF PASS (area 14069 um2). The main configuration lists mixer_core with the
same layout in place of its three children, so every bench there simulates the extracted core.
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
make layout     # draws build/layout/mixer_core.gds (needs $PYTHON_EXE with klayout, and magic)
make test       # pytest, then signoff run on both configurations, then the open items
make crossings  # each block's shortest bench at the crossings of doc/crossings.rst, outside CI
make model      # compiles model/schimix.va with OpenVAF into build/model/schimix.osdi
make logic      # the controller's testbench and reset test in Icarus
make gain-temperature  # conv over -40 to 105 C and 1.65 and 1.95 V at three corners, outside CI
make plots      # the datasheet's plots from build/signoff/schimix and doc/data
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
| layout/ | the mixer core's layout script and the script for its picture |
| tests/ | pytest of measure/, and the planted faults that signoff applies to a copy (tests/faults/) |
| signoff/ | the sign-off configurations, the locked limits and the open items |
| crossings/ | the configuration of the crossings run outside CI (make crossings) |
| doc/ | datasheet, design review, crossings and design failures, the plots' script, the sweep script and its data |
| mk/ | make fragments |
