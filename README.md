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

Every figure below comes from run R5: `.ci/run` on a clean clone of commit 0af4e2f with an empty
HOME, which ran pytest (127 passed), `signoff run signoff/schimix.toml` (SIGNOFF OPEN, everything
that failed is in signoff/pending) and `signoff run signoff/mixer_core.toml` (SIGNOFF PASS). The
corners are tt (1.8 V, 27 C), ss_cold (ss, 1.65 V, -40 C, resistors and capacitors high) and ff_hot
(ff, 1.95 V, 105 C, low).

The mixer core is simulated from its extracted layout in every bench. The bias, couplings, trim
DAC, comparator and the kit's standard cells around it are schematic, so signoff's table says
"met on the schematic" for the mix. The run folders show the flat extracted core (164 devices) in
each deck's cells.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Conversion gain, dB | at least 8 | 11.17 | 10.90 | 10.40 | conv |
| Gain spread over the corners, dB | at most 3 | 0.77 | | | conv |
| Whole-circuit gain after start-up and trim, dB | at least 8 | 11.11 | 10.81 | 10.36 | system |
| Residual IF offset, worst of 6 mismatch samples, mV | at most 10 | | 1.78 | 1.74 | system |
| IF offset before trim, largest of 6 samples, mV | printed | | 7.80 | 9.03 | system |
| Input 1 dB compression at the pins, mV peak differential | at least 50 | 120.7 | 76.4 | 182.7 | compression |
| Input-referred noise at 10 MHz, nV/rtHz | at most 7 | 5.79 | 5.36 | 6.62 | noise |
| Supply current while mixing, mA | at most 7 at tt | 4.88 | 2.96 | 8.16 | system |
| Comparator offset sigma at the IF level, 30 samples, mV | at most 2.5 | 1.14 | | | comparator |
| Bias loop gain, peak, V/V | at most 0.8 | 0.60 | 0.58 | 0.63 | bias_loop |
| Bias start-up, us | at most 0.4 | 0.20 | 0.27 | 0.16 | bias_start |
| Coupling gates settled, us (project row) | at most 0.4 | 0.23 | 0.31 | 0.18 | bias_start |
| Least saturation margin of the stacked devices, mV (project row) | at least 50 | 69.9 | 55.2 | 92.7 | headroom |
| Gain at tt, 105 C, 1.65 V, dB (project row) | at least 8 | 10.92 | | | conv |
| Least margin at tt, 105 C, 1.65 V, mV (project row) | at least 50 | 70.4 | | | headroom |
| Compression at tt, 105 C, 1.65 V, mV (project row) | at least 50 | 138.8 | | | compression |
| Gain at ff, 105 C, 1.65 V, dB (project row) | at least 8 | | | 10.05 | conv |
| Least margin at ff, 105 C, 1.65 V, mV (project row) | at least 50 | | | 65.4 | headroom |
| Compression over 6 mismatch samples at ss_cold, worst, mV (project row) | at least 50 | | 61.0 | | compression |
| Trim reach from code 32 in the weaker direction, least of 30 samples, mV | printed | | 24.3 | 52.4 | trim_range |
| Untrimmed IF offset sigma, 30 samples, mV | printed | | 3.42 | 4.48 | trim_range |
| Reach less four times the untrimmed sigma, mV (project goal) | at least 0 | | 10.6 | 34.4 | trim_range |
| Conversion gain of the core alone, dB (signoff/mixer_core.toml, netlist "layout") | at least 8 | 11.17 | 10.90 | 10.40 | conv |

The supply current at ss_cold and ff_hot is printed by the same runs, where no row applies. The
noise figure is the three-part estimate of doc/datasheet.rst. Beside it the bench prints the first
cut's all-at-10-MHz estimate with a flat 3 dB allowance, 8.00 / 7.49 / 8.58 nV/rtHz. The planted
faults startup_never_fires (bias_start) and cascode_well_on_vdd (LVS of the drawn core) were both
caught in R5. The crossings outside CI are in doc/crossings.rst, from run X1.

Not built yet, and listed in signoff/pending: the Verilog-A model with its rows, the controller's
own bench, reset test and flow, and the planted faults in the logic and for the model. One crossing
outside CI, slow silicon with low resistors at 105 C and 1.65 V, leaves the RF pair 23 mV below
saturation and is listed there too.

R5 took 43 min 54 s of wall time on 8 cores, with the package installs. Its 248 ngspice runs add up
to 330 minutes, taken from each run's deck and log file times. That sum counts each run's wall
time under a full machine, so it bounds the CPU time from above. The 15 whole-circuit runs on the
extracted core took 15.0 to 16.4 minutes each and are most of that time, since the 1.55 us
transient keeps its 5 ps step across 164 core devices. The system bench allows 30 minutes a run.
One extracted system run at tt, with three other runs beside it, took 13.9 minutes.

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
In R5 it ended SIGNOFF PASS (area 14069 um2). The main configuration lists mixer_core with the
same layout in place of its three children, so every bench there simulates the extracted core.
Benches read only labelled nets of the core. The saturation margins, the compression search's
cascode current and the noise bench's groups find their devices by the nets on their terminals
(measure/netlist.py and measure/core.py).

Set-up and use
--------------

The project needs the tools of this machine kind: ngspice 45 with XSPICE d_cosim, Icarus Verilog,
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
```

`make demo` prints the gain, both offsets, the trim code and the supply current of one
whole-circuit run at the typical corner, with six mismatch samples beside it. `.ci/run` installs
what it uses and runs `make test`.

Layout of the project
---------------------

| Folder | Contents |
|---|---|
| circuits/ | hand-written SPICE subcircuits, one block a file |
| rtl/ | the SAR controller in SystemVerilog |
| benches/ | ngspice decks for each row of the specification, and the d_cosim harness |
| measure/ | FFT gain, compression search, offset readout, noise estimate, saturation margins and the netlist reader (Python), tested in tests/ |
| layout/ | the mixer core's layout script and the script for its picture |
| tests/ | pytest of measure/, and the planted faults that signoff applies to a copy (tests/faults/) |
| signoff/ | the sign-off configurations, the locked limits and the open items |
| crossings/ | the configuration of the crossings run outside CI (make crossings) |
| doc/ | datasheet, design review, crossings and design failures |
| mk/ | make fragments |
