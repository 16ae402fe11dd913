* id sign test

.control
op
print @m.xcore.x110.msky130_fd_pr__pfet_01v8[id] @m.xcore.x112.msky130_fd_pr__pfet_01v8[id] @m.xcore.x110.msky130_fd_pr__pfet_01v8[vds] @m.xcore.x112.msky130_fd_pr__pfet_01v8[vds]
.endc
.end
