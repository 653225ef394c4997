ngspice runner probe with a missing model
vg g 0 0.6
vd d 0 0.9
xm1 d g 0 0 sky130_fd_pr__nfet_nokit w=2 l=1
.control
op
echo "id_ua = 1"
.endc
.end
