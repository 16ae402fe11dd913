Schimix dac_steps: trim DAC output current at every code, IFP and IFN held at the IF level

* IFP and IFN sit at 0.97 V, about the core's IF level at tt (0.9665 V in the comparator bench at
* tt without mismatch, extracted core and the other blocks as schematic), so the switches drop what
* they drop in the chain.
VDD vdd 0 {vdd}
VIFP ifp 0 0.97
VIFN ifn 0 0.97

* An ideal 12.5 uA sink stands in for the bias's XMND, its design current. It scales the LSB
* alone and leaves the DNL in LSB as it is, so the steps are measured apart from the bias.
IDAC ndac 0 12.5u

* code lines from one swept source, bit k = floor((code + 0.5) / 2^k) mod 2
VCODE code 0 0
BT0 t0 0 V = {vdd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
BT1 t1 0 V = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
BT2 t2 0 V = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
BT3 t3 0 V = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
BT4 t4 0 V = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
BT5 t5 0 V = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
VHALF half 0 0

XDAC vdd 0 ifp ifn t0 t1 t2 t3 t4 t5 half ndac trim_dac

.save i(vifp) i(vifn)

.control
set num_threads=1
dc vcode 0 63 1
let idiff = i(vifp) - i(vifn)
set wr_singlescale
set wr_vecnames
wrdata dac_steps.dat idiff
.endc
.end
