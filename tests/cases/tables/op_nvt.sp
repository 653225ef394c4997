nfet_03v3_nvt operating point against the interpolated tables
vg g 0 {vgs}
vd d 0 {vds}
vb b 0 {-vsb}
xm1 d g 0 b sky130_fd_pr__nfet_03v3_nvt w=1.8 l={length} nf=1
.control
op
let id = -i(vd) / 1.8
echo "id = $&id"
.endc
.end
