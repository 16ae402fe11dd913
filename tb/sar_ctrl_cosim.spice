* Two-channel SAR controller image under d_cosim, fixed decisions in each channel

* run_logic.sh runs a copy of this deck in its output folder, with $IMAGE replaced by the image's
* relative path there, because ngspice lowers the case of the path.
* A missing image is only a warning and leaves every output low, which the checks below count.

.param vdd=1.8

* 10 MHz, falling edges at k * 100 ns, reset from 10 to 150 ns
Vclk clk 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
Vrst rstn 0 pwl(0 {vdd} 10n {vdd} 11n 0 150n 0 151n {vdd})

* Decisions move on the rising edges from 550 ns and are taken on the falling edges from 600 ns,
* MSB first: 100110 in the I channel (code 38) and 011101 in the Q channel (code 29).
Vcmpi cmpi 0 pwl(0 0 550n 0 551n {vdd} 650n {vdd} 651n 0 750n 0 751n 0 850n 0 851n {vdd}
+ 950n {vdd} 951n {vdd} 1050n {vdd} 1051n 0)
Vcmpq cmpq 0 pwl(0 {vdd} 550n {vdd} 551n 0 650n 0 651n {vdd} 750n {vdd} 751n {vdd} 850n {vdd}
+ 851n {vdd} 950n {vdd} 951n 0 1050n 0 1051n {vdd})

* analog to logic
Ain [clk rstn cmpq cmpi] [clk_d rstn_d cmpq_d cmpi_d] cosim_in
.model cosim_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* controller, vectors MSB first, so cmp[1] (Q) and trim[1] (Q) come before channel I
Actrl [clk_d rstn_d cmpq_d cmpi_d]
+ [en_d tq5_d tq4_d tq3_d tq2_d tq1_d tq0_d ti5_d ti4_d ti3_d ti2_d ti1_d ti0_d done_d] sar_ctrl_iq
.model sar_ctrl_iq d_cosim(simulation="ivlng" sim_args=["$IMAGE"] delay=10p)

* logic to analog
Aout [en_d tq5_d tq4_d tq3_d tq2_d tq1_d tq0_d ti5_d ti4_d ti3_d ti2_d ti1_d ti0_d done_d]
+ [en tq5 tq4 tq3 tq2 tq1 tq0 ti5 ti4 ti3 ti2 ti1 ti0 done] cosim_out
.model cosim_out dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)

.tran 1n 1.3u

.control
set num_threads=1
run

* end state, every bit within 0.2 V of its rail
* Correct bits are counted rather than wrong ones, because an expression that fails in a control
* block leaves the if false and the old value in place. An unknown bit sits at mid-supply and fails.
let last = length(time) - 1
let rail = vecmax(v(clk))
compose expected values 1 0 0 1 1 0 0 1 1 1 0 1 1 0
let index = 0
let correct = 0
foreach node ti5 ti4 ti3 ti2 ti1 ti0 tq5 tq4 tq3 tq2 tq1 tq0 done en
  unlet level
  unlet wanted
  let level = v($node)[last]
  let wanted = rail * expected[index]
  if abs(level - wanted) lt 0.2
    let correct = correct + 1
  else
    echo "$node at $&level V, $&wanted V expected"
  end
  let index = index + 1
end
let failures = length(expected) - correct

let code_i = 0
let code_q = 0
let weight = 32
foreach bit 5 4 3 2 1 0
  let code_i = code_i + weight * (v(ti$bit)[last] gt rail / 2)
  let code_q = code_q + weight * (v(tq$bit)[last] gt rail / 2)
  let weight = weight / 2
end
echo "codes I $&code_i (38 expected), Q $&code_q (29 expected)"
echo "cosim_failures = $&failures"
quit
.endc

.end
