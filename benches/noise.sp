Schimix noise: static .noise with the quad held, referred to the pins through the coupling
.include ../circuits/mixer_core.spice

VDD vdd 0 {vdd}
CLP ifp 0 0.5p
CLN ifn 0 0.5p
RIF ifp ifn 10k
XBIAS vdd 0 nbias ncas pbias pcas vlo vrf ndac bias

* core driven directly: RF gates from VRF through 50 ohm, quad held at VLO +- 200 mV through 50 ohm;
* the 50 ohm sources are noiseless, since their noise is excluded from the figure
VIN gps vrf dc 0 ac 1
RGP gps gp 50 noisy=0
RGN vrf gn 50 noisy=0
VLOP lps vlo 0.2
VLON lns vlo -0.2
RLP lps lp 50 noisy=0
RLN lns ln 50 noisy=0
XCORE vdd 0 gp gn lp ln ifp ifn nbias ncas pbias pcas mixer_core
XDAC vdd 0 ifp ifn t0 t1 t2 t3 t4 t5 half ndac trim_dac
VT0 t0 0 0
VT1 t1 0 0
VT2 t2 0 0
VT3 t3 0 0
VT4 t4 0 0
VT5 t5 0 {vdd}
VHALF half 0 {vdd}

* RF coupling alone at 1.8 GHz, driven at the pins, into a copy of the RF pair's gates; the figure
* is referred to the pin voltage, as the gain is
VPIN rfp 0 dc 0 ac 1
VPN rfn 0 0
XCRF rfp rfn g2p g2n vrf 0 coupling
XGM2 0 dlo dlo g2p g2n nbias ncas rf_transconductor
VDLO dlo 0 0.7

.control
set num_threads=1
set sqrnoise

* switching allowance in dB, which stands for the quad's own switching noise
let allowance_db = 3

noise v(ifp,ifn) VIN lin 1 10meg 10meg
noise v(g2p,g2n) VPIN lin 1 1.8g 1.8g

* noise1 holds the core's spectrum, noise2 the coupling's (one frequency each, so no integrated plots)
let gate_static = sqrt(noise1.inoise_spectrum)
let coupling_pin = sqrt(noise2.inoise_spectrum)
let coupling_gain = sqrt(noise2.onoise_spectrum/noise2.inoise_spectrum)
let noise_gate_static_nv = 1e9*gate_static
let noise_coupling_nv = 1e9*coupling_pin
let coupling_loss_db = -20*log10(coupling_gain)
let noise_static_pins_nv = 1e9*sqrt((gate_static/coupling_gain)^2 + coupling_pin^2)
let input_nv = noise_static_pins_nv*(pi/2)*10^(allowance_db/20)
print noise_gate_static_nv noise_coupling_nv coupling_loss_db noise_static_pins_nv input_nv
.endc
.end
