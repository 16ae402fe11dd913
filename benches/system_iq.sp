Schimix system_iq: the quadrature pair's power-up, shared SAR trim with the LO running, then mixing
.include ../circuits/mixer_core.spice
.include ../circuits/mixer_iq.spice
.include ../circuits/schimix_iq.spice
.include sar_logic_iq.spice
.param amp=10m alo=0.4
* the single channel's step, from make convergence (run C1)
.param max_step=10p

* supply ramps from 0 over 0.1 us; the LO and the clock run from the start
VDD vdd 0 pwl(0 0 0.1u {vdd})

* LO at 1.79 GHz, 400 mV peak differential EMF per channel, 50 ohm per side, Q lagging I by 90
* degrees; Q starts a quarter period late, so it starts at zero
VLOIP loi_p 0 dc 0 sin(0 {alo/2} 1.79e9)
VLOIN loi_n 0 dc 0 sin(0 {-alo/2} 1.79e9)
RLOIP loi_p loip 50
RLOIN loi_n loin 50
VLOQP loq_p 0 dc 0 sin(0 {alo/2} 1.79e9 {0.25/1.79e9})
VLOQN loq_n 0 dc 0 sin(0 {-alo/2} 1.79e9 {0.25/1.79e9})
RLOQP loq_p loqp 50
RLOQN loq_n loqn 50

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

* IF loads
CLIP ifip 0 0.5p
CLIN ifin 0 0.5p
RIFI ifip ifin 10k
CLQP ifqp 0 0.5p
CLQN ifqn 0 0.5p
RIFQ ifqp ifqn 10k

XIQ vdd 0 rfp rfn loip loin loqp loqn ifip ifin ifqp ifqn clk cmp_en
+ ti0 ti1 ti2 ti3 ti4 ti5 tq0 tq1 tq2 tq3 tq4 tq5 cmpi cmpq schimix_iq
XSAR vdd 0 clk rstn cmpi cmpq ti0 ti1 ti2 ti3 ti4 ti5 tq0 tq1 tq2 tq3 tq4 tq5 cmp_en done sar_logic_iq

.options method=gear maxord=2 klu
.save v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn) v(ti0) v(ti1) v(ti2) v(ti3) v(ti4) v(ti5)
+ v(tq0) v(tq1) v(tq2) v(tq3) v(tq4) v(tq5) v(done) v(cmp_en) i(vdd)
.tran 5p 1.365u 0 {max_step}

* done must rise, or the supply figure is void
.meas tran done_at when v(done)={vdd/2} rise=1
.meas tran supply_a avg i(vdd) from=1.265u to=1.365u
.meas tran supply_ma param='-1000*supply_a + 0*done_at'

.control
set num_threads=1
run
let ifid = v(ifip) - v(ifin)
let ifqd = v(ifqp) - v(ifqn)
let rfd = v(rfp) - v(rfn)
set wr_singlescale
set wr_vecnames
wrdata system_iq.dat ifid ifqd rfd v(ti0) v(ti1) v(ti2) v(ti3) v(ti4) v(ti5) v(tq0) v(tq1) v(tq2) v(tq3) v(tq4) v(tq5)

* the deck's own run is done, so batch mode must not run it again
quit
.endc
.end
