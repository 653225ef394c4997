* a built netlist: two load fingers, one of them with drain and source swapped, and a dummy
.subckt core inp outp vbp vdd vss
X1 outp__label3xt33 vbp__label5xt36 vdd__label6xt79 vdd__label6xt78 sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29
+ as=0.29 ps=2.29 w=2 l=2
X2 vdd__label6xt1 vbp outp__a_1_2t3 vdd sky130_fd_pr__pfet_01v8 w=2 l=2
X3 s__a_9_9t1 inp outp vss sky130_fd_pr__nfet_01v8 w=2 l=1
X4 vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
.ends
