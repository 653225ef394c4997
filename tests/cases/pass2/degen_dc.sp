degenerated pair of pass 2, transfer by .dc against the table solve
* Include, options and temperature come from fs::ngspice::prepare; the sizes from .param

* FORCE
vcm cm 0 {vcm}
vdv dv 0 0
einp inp cm dv 0 0.5
einn inn cm dv 0 -0.5
vd1 d1 0 {vdrain}
vd2 d2 0 {vdrain}
it1 s1 0 {ip}
it2 s2 0 {ip}

* DUT
xm1 d1 inp s1 0 sky130_fd_pr__nfet_01v8 w={w1} l={l} nf={nf1}
xm2 d2 inn s2 0 sky130_fd_pr__nfet_01v8 w={w1} l={l} nf={nf1}
xm3 s1 inp s2 0 sky130_fd_pr__nfet_01v8 w={w3} l={l} nf={nf3}
xm4 s2 inn s1 0 sky130_fd_pr__nfet_01v8 w={w3} l={l} nf={nf3}

* CONTROL
.control
dc vdv -0.1 0.1 0.005
let out = (i(vd2) - i(vd1)) / 2
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata transfer.txt out
.endc
.end
