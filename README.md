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

All figures come from the schematic (no layout is drawn yet), in the sign-off run R1:
`signoff run signoff/schimix.toml` at commit 2e421d9, the corners tt (1.8 V, 27 C), ss_cold
(ss, 1.65 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.95 V, 105 C, low). Its verdict
was SIGNOFF FAIL only because signoff/pending then held a row for the stretch row iip3, which
signoff asks to be removed. The pending list was mended after R1. Since R1 no circuit or bench has changed but for comments
beside devices, and the CI runs after it printed the same spec/values.csv, value for value.

After R1 the comparator bench moved to the core's IF level, the bias benches took their reference
from each run's own operating point, and the trim_range bench was added. Run R3,
`signoff run -j 2 signoff/schimix.toml --only spec,goals,faults` at commit 9a7d689, ran every
bench but the whole-circuit one, whose d_cosim image had not been built in that tree. It gave the
same figures as R1 for every unchanged row, and the comparator and trim rows below.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Conversion gain, dB | at least 8 | 10.84 | 10.53 | 9.64 | conv |
| Gain spread over the corners, dB | at most 3 | 1.20 | | | conv |
| Whole-circuit gain after start-up and trim, dB | at least 8 | 10.78 | 10.44 | 9.61 | system |
| Residual IF offset, worst of 6 mismatch samples, mV | at most 10 | | 1.89 | 3.37 | system |
| IF offset before trim, largest of 6 samples, mV | printed | | 5.80 | 9.29 | system |
| Input 1 dB compression at the pins, mV peak differential | at least 50 | 142.1 | 88.9 | 192.0 | compression |
| Input-referred noise at 10 MHz, nV/rtHz | at most 7 | 8.67 | 8.01 | 9.54 | noise (missed, pending) |
| Supply current while mixing, mA | at most 7 at tt | 4.68 | 2.95 | 7.53 | system |
| Comparator offset sigma at the IF level, 30 samples, mV (R3) | at most 2.5 | 1.21 | | | comparator |
| Bias loop gain, peak, V/V | at most 0.8 | 0.60 | 0.58 | 0.63 | bias_loop |
| Bias start-up, us | at most 0.4 | 0.23 | 0.28 | 0.21 | bias_start |
| Coupling gates settled, us (project row) | at most 0.4 | 0.27 | 0.37 | 0.22 | bias_start |
| Gain at tt, 105 C, 1.65 V, dB (project row) | at least 8 | 9.21 | | | conv |
| Compression at tt, 105 C, 1.65 V, mV (project row) | at least 50 | 172.5 | | | compression |
| Compression over 6 mismatch samples at ss_cold, worst, mV (project row) | at least 50 | | 73.3 | | compression |
| Trim reach from code 32 in the weaker direction, least of 30 samples, mV (project row, R3) | printed | | 28.7 | 52.3 | trim_range |
| Untrimmed IF offset sigma, 30 samples, mV (project row, R3) | printed | | 3.30 | 4.33 | trim_range |
| Reach less four times the untrimmed sigma, mV (project goal, R3) | at least 0 | | 15.5 | 34.9 | trim_range |

The supply current at ss_cold and ff_hot is printed by the same runs, where no row applies. The
noise figure is a .noise estimate with the quad held in one state, scaled by (pi/2)^2, plus a 3 dB
switching allowance (doc/datasheet.rst). The Verilog-A model, the controller's own bench and flow,
and the planted faults in circuits and logic are not built yet. signoff/pending lists them with the
noise row and one headroom case.

One whole-circuit run (1.55 us of power-up, trim and mixing) took about 3.5 minutes of CPU at tt
in a scratch run with an earlier core and a stand-in DAC. In R1, where every core was busy, each of
the 15 system runs took 7.8 to 8.7 minutes of wall time (from its deck's and its log's file times). The system bench allows 20 minutes a run.

R1 took 21 min 47 s of wall time and 166 min of CPU on 8 cores. The whole of CI, run R2, took
22 min 21 s of wall time and 169 min of CPU: `.ci/run` on a clean clone of commit c7fd8c1 (the
circuits and benches of R1, with the documents added), with the package installs, pytest
(68 passed) and the same sign-off run, which ended SIGNOFF OPEN with the figures above.

Drawn core
----------

`layout/mixer_core.py` draws mixer_core from the device sizes in the table at its top. Magic's SKY130
generators make each row of fingers inside its own guard ring, and klayout.db places the rows, wires
them on met1 to met4 and labels the ports. The RF pair is interdigitated about its centre, the quad
runs XM1 XM2 XM3 XM4 XM4 XM3 XM2 XM1 so that all four share one centroid, the PMOS sources and the
loads are common-centroid, and every row ends in a dummy finger. Each PMOS cascode has its own
n-well tied to its fold node, and the 1 pF fold-node capacitors sit beside the FP and FN trunks.

![Mixer core layout](doc/img/mixer_core_layout.png)

The picture is drawn from the GDS by layout/plot_layout.py (`make layout-image`).

`signoff/mixer_core.toml` checks the drawn core alone: Magic's and KLayout's DRC, LVS in netgen, and
the conversion gain of the extracted core with the bias, couplings and trim DAC as schematic
(benches/conv_core.sp). Its planted fault ties the well of the cascode XMCP to VDD, and LVS catches
it. `signoff run signoff/mixer_core.toml` ended SIGNOFF PASS with these figures.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Conversion gain, extracted core, dB | at least 8 | 10.89 | 10.92 | 9.59 | conv |

The extracted core holds 116 transistor fingers (14 of them dummies) and the two MIM capacitors.
The conv deck at tt took 33.8 s in ngspice on the extracted core and 20.6 s on the schematic, the
two run side by side.
signoff/schimix.toml still simulates the core's schematic, now without its wire-load estimates.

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
| measure/ | FFT gain, compression search and offset readout (Python), tested in tests/ |
| layout/ | the mixer core's layout script and the script for its picture |
| tests/ | pytest of measure/, and the planted faults that signoff applies to a copy (tests/faults/) |
| signoff/ | the sign-off configurations, the locked limits and the open items |
| doc/ | datasheet, design review and design failures |
| tests/faults/ | planted faults, each a patch that signoff applies to a copy |
| mk/ | make fragments |
