Schimix trim_range_iq: both trim DACs' reach at the IF, and both untrimmed offsets with the LO running
.include ../circuits/mixer_core.spice
.include ../circuits/mixer_iq.spice
.include ../circuits/schimix_iq.spice

* the pair's top level with both codes from sources, the clock held low and CMP_EN high, so the
* comparators stay in reset and both half-LSB cells are on, as during the search
VDD vdd 0 {vdd}
VCLK clk 0 0
VEN cmp_en 0 {vdd}
VT0 t0 0 0
VT5 t5 0 {vdd}

* LO at 1.79 GHz, Q a quarter period late, 50 ohm per side; RF pins quiet
VLOIP loi_p 0 dc 0 sin(0 0.2 1.79e9)
VLOIN loi_n 0 dc 0 sin(0 -0.2 1.79e9)
RLOIP loi_p loip 50
RLOIN loi_n loin 50
VLOQP loq_p 0 dc 0 sin(0 0.2 1.79e9 {0.25/1.79e9})
VLOQN loq_n 0 dc 0 sin(0 -0.2 1.79e9 {0.25/1.79e9})
RLOQP loq_p loqp 50
RLOQN loq_n loqn 50
RRFP rfp 0 50
RRFN rfn 0 50

* IF loads
CLIP ifip 0 0.5p
CLIN ifin 0 0.5p
RIFI ifip ifin 10k
CLQP ifqp 0 0.5p
CLQN ifqn 0 0.5p
RIFQ ifqp ifqn 10k

XIQ vdd 0 rfp rfn loip loin loqp loqn ifip ifin ifqp ifqn clk cmp_en
+ t0 t0 t0 t0 t0 t5 t0 t0 t0 t0 t0 t5 cmpi cmpq schimix_iq

.options method=gear maxord=2 klu
.save v(vdd) v(ifip) v(ifin) v(ifqp) v(ifqn)

.control
set num_threads=1

* codes 32, 0 and 63 at DC on both channels, LO quiet, half-LSB cells on
op
let vfull = v(vdd)
set v_full = "$&vfull"
let di = v(ifip) - v(ifin)
let dq = v(ifqp) - v(ifqn)
set mid_i = "$&di"
set mid_q = "$&dq"

alter vt5 dc = 0
op
let di = v(ifip) - v(ifin)
let dq = v(ifqp) - v(ifqn)
set low_i = "$&di"
set low_q = "$&dq"

alter vt0 dc = $v_full
alter vt5 dc = $v_full
op
let di = v(ifip) - v(ifin)
let dq = v(ifqp) - v(ifqn)
set high_i = "$&di"
set high_q = "$&dq"

* reach in the weaker direction from code 32, mV differential
let up_i = ($mid_i - $high_i) * 1e3
let down_i = ($low_i - $mid_i) * 1e3
let up_q = ($mid_q - $high_q) * 1e3
let down_q = ($low_q - $mid_q) * 1e3
let reach_i_mv = up_i * (up_i le down_i) + down_i * (down_i lt up_i)
let reach_q_mv = up_q * (up_q le down_q) + down_q * (down_q lt up_q)
print reach_i_mv reach_q_mv

* untrimmed offsets: code 32 with the half-LSB cells on, LO starting from the op; the post
* averages LO periods 18 to 28, as the single channel's trim_range does
alter vt0 dc = 0
tran 20p 15.7n
let ifid = v(ifip) - v(ifin)
let ifqd = v(ifqp) - v(ifqn)
set wr_singlescale
set wr_vecnames
wrdata trim_range_iq.dat ifid ifqd
.endc
.end
