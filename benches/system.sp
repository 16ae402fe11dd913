Schimix system: power-up, bias start-up, SAR trim with the LO running, then mixing
.include ../circuits/mixer_core.spice
.include ../circuits/schimix.spice
.include sar_logic.spice
.param amp=10m alo=0.4
* Largest time step, from make convergence (run C1, doc/data/convergence.csv): 10 ps moves the gain
* by at most 0.0057 dB and the offsets by 3 uV against 5 ps at the three corners. At 20 ps ngspice steps back behind the controller's
* co-simulation time after the controller's output edges, which is an error.
.param max_step=10p

* supply ramps from 0 over 0.1 us; the LO and the clock run from the start
VDD vdd 0 pwl(0 0 0.1u {vdd})

* LO at 1.79 GHz, 400 mV peak differential EMF, 50 ohm per side
VLOP los_p 0 dc 0 sin(0 {alo/2} 1.79e9)
VLON los_n 0 dc 0 sin(0 {-alo/2} 1.79e9)
RLOP los_p lop 50
RLON los_n lon 50

* RF at 1.8 GHz from 1.245 us, quiet before
VRFP rfs_p 0 dc 0 sin(0 {amp/2} 1.8e9 1.245u)
VRFN rfs_n 0 dc 0 sin(0 {-amp/2} 1.8e9 1.245u)
RRFP rfs_p rfp 50
RRFN rfs_n rfn 50

* 10 MHz clock, rising at 50 ns + k*100 ns, 1 ns edges, 50 ohm
VCLK clks 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
RCLK clks clk 50

* controller reset released at 0.25 us, between two falling clock edges
VRST rstn 0 pwl(0 0 0.25u 0 0.251u {vdd})

* IF load
CLP ifp 0 0.5p
CLN ifn 0 0.5p
RIF ifp ifn 10k

XIP vdd 0 rfp rfn lop lon ifp ifn clk cmp_en t0 t1 t2 t3 t4 t5 cmp schimix
XSAR vdd 0 clk rstn cmp t0 t1 t2 t3 t4 t5 cmp_en done sar_logic

.options method=gear maxord=2 klu
.save v(ifp) v(ifn) v(rfp) v(rfn) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(done) v(cmp_en) i(vdd)
.tran 5p 1.365u 0 {max_step}

* done must rise, or the supply figure is void
.meas tran done_at when v(done)={vdd/2} rise=1
.meas tran supply_a avg i(vdd) from=1.265u to=1.365u
.meas tran supply_ma param='-1000*supply_a + 0*done_at'

.control
set num_threads=1
run
let ifd = v(ifp) - v(ifn)
let rfd = v(rfp) - v(rfn)
set wr_singlescale
set wr_vecnames
wrdata system.dat ifd rfd v(t0) v(t1) v(t2) v(t3) v(t4) v(t5)

* the deck's own run is done, so batch mode must not run it again
quit
.endc
.end
