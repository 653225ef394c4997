* a fixed nfet_01v8_lvt pair and five binary units of long nfet_01v8_lvt pairs
* A unit's gate is at vdeg for a set bit of code and at vss for a clear one; the
* controlled sources stand in for the switches that the cell would need.
.subckt degeneration a b vdeg vss
.param b0={floor(code/1) - 2*floor(code/2)} b1={floor(code/2) - 2*floor(code/4)}
.param b2={floor(code/4) - 2*floor(code/8)} b3={floor(code/8) - 2*floor(code/16)}
.param b4={floor(code/16) - 2*floor(code/32)}

* fixed part
xfa a vdeg mf vss sky130_fd_pr__nfet_01v8_lvt w=5.5 l=6 nf=2
xfb mf vdeg b vss sky130_fd_pr__nfet_01v8_lvt w=5.5 l=6 nf=2

* unit gates
e0 g0 vss vdeg vss {b0}
e1 g1 vss vdeg vss {b1}
e2 g2 vss vdeg vss {b2}
e3 g3 vss vdeg vss {b3}
e4 g4 vss vdeg vss {b4}

* units, 1, 2, 4, 8 and 16 times 0.42 um wide
xu0a a g0 m0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20
xu0b m0 g0 b vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20
xu1a a g1 m1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=20
xu1b m1 g1 b vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=20
xu2a a g2 m2 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=20
xu2b m2 g2 b vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=20
xu3a a g3 m3 vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=20
xu3b m3 g3 b vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=20
xu4a a g4 m4 vss sky130_fd_pr__nfet_01v8_lvt w=6.72 l=20
xu4b m4 g4 b vss sky130_fd_pr__nfet_01v8_lvt w=6.72 l=20
.ends
