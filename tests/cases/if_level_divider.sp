IF level test: a divider that stands in for the chain's operating point
VS top 0 {vdd}
R1 top ifp 8k
R2 ifp 0 10k
R3 top ifn 10k
R4 ifn 0 10k

.control
op
let if_level = (v(ifp) + v(ifn)) / 2
print if_level
.endc

.end
