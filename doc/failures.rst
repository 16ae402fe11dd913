Design failures
===============

Each entry is a design or bench failure met while building Schimix, with its cause and its fix. The
runs named here are scratch runs of the schematic unless they say otherwise.

Conversion gain below 8 dB at ff_hot
------------------------------------

The first core (quad 80/0.15, loads 18/1) gave 10.2 dB at tt but 7.9 dB at ff_hot in the conv
conditions. A run with a 1 V LO showed that switching cost 1.1 dB at tt and 1.9 dB at ff_hot: the
quad's overdrive grows at hot while the 400 mV LO does not. The quad was widened to 120/0.15 and the
loads narrowed to 14/1, which gave 11.4 dB at tt, 11.4 dB at ss_cold and 9.2 dB at ff_hot. The
compression runs showed enough margin to spend on the higher load impedance.

IF current lost in the fold node
--------------------------------

With 48/0.15 cascodes and the fold node 0.33 V below VDD, the cascode's 3.6 mS shared the IF current
with 0.49 mS of PMOS source output conductance, a loss of 1.1 dB. The cascodes were widened to
96/0.15 and the PCAS replica moved the fold node down, so the source has more V_DS and less
output conductance.

Tail cascode at the edge of saturation
--------------------------------------

With the RF gate level set for a 0.4 V tail node at the design current, the bias came out at 23 uA
instead of 25 uA and the tail cascode kept only 4 mV of V_DS - V_dsat at tt. The VRF and VLO
replica resistors were lengthened so the tail node and the RF drains sit about 80 mV higher.

Flicker noise of the RF pair at 10 MHz
--------------------------------------

The noise bench read 6.5 nV/rtHz at the RF gates with the quad held, about 15 nV/rtHz after the
pi/2 scaling and the 3 dB allowance, against 7. A sweep from 1 MHz to 1 GHz showed a 1/f slope down
to a 2.9 nV/rtHz floor near 300 MHz, and quadrupling the area of each device in turn showed that
the RF pair's flicker dominates. The RF pair went from 60/0.15 to 120/0.3 (same W/L, four times
the area), which brought the static figure to 4.6 nV/rtHz with no change in gain at tt.
