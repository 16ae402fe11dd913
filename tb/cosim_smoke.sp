SAR controller under d_cosim with a stand-in comparator

.param vdd=1.8
.include ../benches/sar_logic.spice

Vdd vdd 0 {vdd}

* 10 MHz clock, falling at k*100 ns and rising at 50 ns + k*100 ns
Vclk clk_src 0 PULSE(0 {vdd} 49.5n 1n 1n 49n 100n)
Rclk clk_src clk 50

Vrst rst_src 0 PWL(0 0 249.5n 0 250.5n {vdd})
Rrst rst_src rstn 50

Xsar vdd 0 clk rstn cmp t0 t1 t2 t3 t4 t5 cmp_en done sar_logic

* stand-in comparator
* The offset sits between codes 44 and 45, so CMP is high for codes up to 44 and the search must end at 44.
Bcode code 0 V = 32*u(v(t5)-{vdd/2}) + 16*u(v(t4)-{vdd/2}) + 8*u(v(t3)-{vdd/2})
+ + 4*u(v(t2)-{vdd/2}) + 2*u(v(t1)-{vdd/2}) + u(v(t0)-{vdd/2})
Bcmp cmp_src 0 V = {vdd}*u(44.5-v(code))
Rcmp cmp_src cmp 1k
Ccmp cmp 0 1p

.control
set num_threads=1
save v(vdd) v(clk) v(rstn) v(cmp) v(code) v(cmp_en) v(done)
tran 0.1n 1.4u
rusage trantime traniter

* code at each decision, and the final code
meas tran code_0p65 FIND v(code) AT=0.65u
meas tran code_0p75 FIND v(code) AT=0.75u
meas tran code_0p85 FIND v(code) AT=0.85u
meas tran code_0p95 FIND v(code) AT=0.95u
meas tran code_1p05 FIND v(code) AT=1.05u
meas tran code_1p15 FIND v(code) AT=1.15u
meas tran trim_code FIND v(code) AT=1.35u

* handshake edges
let half = v(vdd)[0] / 2
meas tran cmp_en_rise WHEN v(cmp_en)=$&half RISE=1
meas tran cmp_en_fall WHEN v(cmp_en)=$&half FALL=1
meas tran done_rise WHEN v(done)=$&half RISE=1
let cmp_en_rise_us = cmp_en_rise * 1e6
let cmp_en_fall_us = cmp_en_fall * 1e6
let done_rise_us = done_rise * 1e6
print cmp_en_rise_us cmp_en_fall_us done_rise_us

let sequence_ok = abs(code_0p65 - 32) lt 0.5 and abs(code_0p75 - 48) lt 0.5 and abs(code_0p85 - 40) lt 0.5
let sequence_ok = sequence_ok and abs(code_0p95 - 44) lt 0.5 and abs(code_1p05 - 46) lt 0.5 and abs(code_1p15 - 45) lt 0.5
let timing_ok = abs(cmp_en_rise_us - 0.6) lt 0.005 and abs(cmp_en_fall_us - 1.2) lt 0.005 and abs(done_rise_us - 1.2) lt 0.005
if sequence_ok and timing_ok and abs(trim_code - 44) lt 0.5
  echo "smoke = 1"
else
  echo "smoke = 0"
end
quit
.endc

.end
