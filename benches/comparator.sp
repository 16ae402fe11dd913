Comparator input offset, slow differential ramp

VDD vdd 0 {vdd}

* IF nodes
* common mode vcm, the core's IF level at this corner, set by the command that runs this deck;
* 500 ohm and 0.5 pF each, 10 kohm across
* ramp from -10 mV to +10 mV in 0.1 mV steps per clock
VCM cm 0 {vcm}
VRP srcp cm PWL(0 -5m 50n -5m 20.05u 5m)
VRN srcn cm PWL(0 5m 50n 5m 20.05u -5m)
RSP srcp inp 500
RSN srcn inn 500
CLP inp 0 0.5p
CLN inn 0 0.5p
RIF inp inn 10k

* 10 MHz clock through the top-level gate
VCLK clkin 0 PULSE(0 {vdd} 50n 1n 1n 49n 100n)
RCLK clkin clk 50
XGATE clk vdd 0 0 vdd vdd ck sky130_fd_sc_hd__and2_1

XDUT vdd 0 inp inn ck q comparator
XLOAD q 0 0 vdd vdd qbuf sky130_fd_sc_hd__buf_2

.control
set num_threads=1
* At the default reltol of 1e-3 the flip point wanders by 0.2 mV with the time step.
* At 1e-4 it stays within one 0.1 mV step of a run at 1e-5 and 0.2 ns.
option reltol=1e-4
save v(vdd) v(q) v(srcp) v(srcn)

* The run stops at the read after Q first rises, since the rest of the ramp decides nothing.
* 0.8 V is under half of the lowest supply. Near its offset the comparator can set Q and lose it
* again before the read, so the ramp goes on until Q is still high at a read.
stop when v(q) > 0.8 when time > 100n
tran 1n 20.1u 0 10n
let stopped = time[length(time) - 1]
let rises = 0
while stopped < 20u
  let read_at = 100n * floor((stopped - 50n) / 100n) + 100n
  delete all
  stop when time > $&read_at
  resume
  let stopped = time[length(time) - 1]
  let held = v(q)[length(time) - 1] gt 0.8
  let rises = rises + 1
  if held | (rises ge 200)
    break
  end
  delete all
  stop when v(q) > 0.8 when time > $&stopped
  resume
  let stopped = time[length(time) - 1]
end

* Q is read 45 ns after each rising edge, where the controller reads it
linearize v(vdd) v(q) v(srcp) v(srcn)
let vhalf = 0.5 * mean(v(vdd))
let vdiff = v(srcp) - v(srcn)
let cycles = floor((length(v(q)) - 96) / 100) + 1
if cycles > 200
  let cycles = 200
end
let cycle = 0
let first = -1
while cycle < cycles
  let index = 95 + 100 * cycle
  if v(q)[index] > vhalf
    let first = cycle
    break
  end
  let cycle = cycle + 1
end

* input difference at the first rising edge that sets Q, rounded to 10 uV
if first = 0
  echo no offset figure: Q was high from the first decision
end
if first < 0
  echo no offset figure: Q was low at every read
end
if first > 0
  let offset_mv = 0.01 * floor(1e5 * vdiff[50 + 100 * first] + 0.5)
  echo offset_mv = $&offset_mv
end
.endc

.end
