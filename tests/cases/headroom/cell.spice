.subckt core inp outp vbp vdd vss
xload outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=2
xin s inp outp vss sky130_fd_pr__nfet_01v8 w=2 l=1
.ends
