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

RESULTS_TABLE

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
make            # builds the controller's d_cosim image
make demo       # the whole-circuit run at the typical corner
make test       # pytest, then signoff run on signoff/schimix.toml, then the open items
```

`.ci/run` installs the Python packages and runs `make test`.

Layout of the project
---------------------

| Folder | Contents |
|---|---|
| circuits/ | hand-written SPICE subcircuits, one block a file |
| rtl/ | the SAR controller in SystemVerilog |
| benches/ | ngspice decks for each row of the specification, and the d_cosim harness |
| measure/ | FFT gain, compression search and offset readout (Python), tested in tests/ |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | datasheet, design review and design failures |
| mk/ | make fragments |
