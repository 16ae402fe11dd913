Schimix IF level: common mode of the mixer chain's outputs at its operating point
.include chain.spice
.param amp=0 alo=0.4

.control
set num_threads=1
op
let if_level = (v(ifp) + v(ifn)) / 2
print if_level
.endc
.end
