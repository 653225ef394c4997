pfet_01v8 operating point against the interpolated tables, biases as magnitudes in the source's frame
vg g 0 {-vgs}
vd d 0 {-vds}
vb b 0 {vsb}
xm1 d g 0 b sky130_fd_pr__pfet_01v8 w=2 l={length} nf=1
.control
op
let id = i(vd) / 2
echo "id = $&id"
.endc
.end
