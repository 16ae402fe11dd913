IF level test: prints the common mode that it is given, less 0.9 V, in mV
VCM cm 0 {vcm}
RCM cm 0 1k

.control
op
let offset_mv = (v(cm) - 0.9) * 1e3
print offset_mv
.endc

.end
