* Stand-ins for the kit's device cells, with the kit's cell, port and element names
.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
+ 
.param  l = 1 w = 1 nf = 1 ad = 0 as = 0 pd = 0 ps = 0
Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w} ad = {ad} as = {as}
+ pd = {pd} ps = {ps} nf = {nf}
.model nshort_model.1 nmos
+ level = 54 version = 4.5
.ends sky130_fd_pr__nfet_01v8

.subckt  sky130_fd_pr__pfet_01v8  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
Msky130_fd_pr__pfet_01v8  d g s b pshort_model l = {l} w = {w} nf = {nf}
.model pshort_model.1 pmos
+ level = 54 version = 4.5
.ends sky130_fd_pr__pfet_01v8

.subckt  sky130_fd_pr__res_high_po r0 r1 b mult=1
+ w=1 l=1
.param  weff = {w+0.1}
rhead r0 rb rhead_model w = {weff} l = 1
rbody rb r1 rbody_model w = {weff} l = {l}
xc0 r0 b sky130_fd_pr__model__parasitic__cap_p2ps w = {weff} l = {l} m = 0.5
xc1 r1 b sky130_fd_pr__model__parasitic__cap_p2ps w = {weff} l = {l} m = 0.5
.model rhead_model r
+ rsh = 300
.model rbody_model r
+ rsh = 1000
.ends sky130_fd_pr__res_high_po

.subckt  sky130_fd_pr__model__parasitic__cap_p2ps r0 sub mult=1
c0 r0 sub 1f
.ends sky130_fd_pr__model__parasitic__cap_p2ps

.subckt  sky130_fd_pr__cap_mim_m3_1 c0 c1  mult=1
c1 c0 c1 2f
.ends sky130_fd_pr__cap_mim_m3_1
