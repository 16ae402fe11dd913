Schimix trim_range: trim DAC range and step at the IF, and the untrimmed offset with the LO running
.include ../circuits/mixer_core.spice
.include chain.spice
.param amp=0 alo=0.4

.options method=gear maxord=2 klu
.save v(vdd) v(ifp) v(ifn)

.control
set num_threads=1

* codes 32, 0 and 63 at DC, LO quiet, half-LSB cell on and off
op
let vfull = v(vdd)
let diff = v(ifp) - v(ifn)
set v_full = "$&vfull"
set mid_half = "$&diff"

alter vhalf dc = 0
op
let diff = v(ifp) - v(ifn)
set mid = "$&diff"

alter vt5 dc = 0
op
let diff = v(ifp) - v(ifn)
set low = "$&diff"

alter vhalf dc = $v_full
op
let diff = v(ifp) - v(ifn)
set low_half = "$&diff"

alter vt0 dc = $v_full
alter vt1 dc = $v_full
alter vt2 dc = $v_full
alter vt3 dc = $v_full
alter vt4 dc = $v_full
alter vt5 dc = $v_full
op
let diff = v(ifp) - v(ifn)
set high_half = "$&diff"

alter vhalf dc = 0
op
let diff = v(ifp) - v(ifn)
set high = "$&diff"

* range, step and reach, mV differential
* reach_positive is the largest positive offset that codes above 32 can null, reach_negative
* the largest negative one below 32
let range_mv = ($low_half - $high_half) * 1e3
let range_half_off_mv = ($low - $high) * 1e3
let lsb_mv = range_mv / 63
let half_lsb_mv = ($mid_half - $mid) * 1e3
let reach_positive_mv = ($mid_half - $high_half) * 1e3
let reach_negative_mv = ($low_half - $mid_half) * 1e3
let reach_mv = reach_positive_mv * (reach_positive_mv le reach_negative_mv) + reach_negative_mv * (reach_negative_mv lt reach_positive_mv)
* step from code 32 to code 0 at DC, for the same step with the LO running below
let lsb_dc_mv = reach_negative_mv / 32
print range_mv range_half_off_mv lsb_mv half_lsb_mv reach_positive_mv reach_negative_mv reach_mv lsb_dc_mv

* untrimmed offset: code 32 with the half-LSB cell on, LO starting from the op
* The IF settles to within 20 uV in about 8 ns, so the post averages LO periods 18 to 28.
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vhalf dc = $v_full
* a 20 ps step reads the offset within 3 uV of a 10 ps step (three samples at ss_cold)
tran 20p 15.7n
let ifd = v(ifp) - v(ifn)
set wr_singlescale
set wr_vecnames
wrdata trim_range.dat ifd

* code 0 with the LO running, so the post divides the step from code 32 by 32
alter vt5 dc = 0
tran 20p 15.7n
let ifd = v(ifp) - v(ifn)
wrdata trim_range_low.dat ifd
.endc
.end
