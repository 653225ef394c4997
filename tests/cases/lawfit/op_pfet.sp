pfet_01v8 operating point against the square-law constants
vs s 0 1.8
vg s g {vgs}
vd s d 0.9
xm1 d g s s sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1
.control
op
let id_ua = abs(i(vd))*1e6
echo "id_ua = $&id_ua"
.endc
.end
