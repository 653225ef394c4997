ngspice runner probe
vg g 0 0.6
vd d 0 {vdd/2}
xm1 d g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
.control
op
let id_ua = -i(vd)*1e6
echo "id_ua = $&id_ua"
.endc
.end
