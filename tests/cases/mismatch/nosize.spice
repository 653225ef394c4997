* a device without its length
.subckt pair inp outp vss
xa outp inp vss vss sky130_fd_pr__nfet_01v8 w=4
.ends
