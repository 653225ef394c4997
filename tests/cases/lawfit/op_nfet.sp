nfet_01v8 operating point against the square-law constants
vg g 0 {vgs}
vd d 0 0.9
xm1 d g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
.control
op
let id_ua = abs(i(vd))*1e6
echo "id_ua = $&id_ua"
.endc
.end
