* a two-device cell for the gate step
.subckt pair inp inn outp outn vss
xa outp inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=1
xb outn inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=1
.ends
