* crossed pairs of nfet_01v8 (pair 1 on I_P1, pair 2 on I_P2), filled by fs::netlist from the sizes of fs::size

*-----------------------------------------------------------------
* DUT
*-----------------------------------------------------------------
.subckt fs_crossed inp inn outp outn tail1 tail2 vss
xm1a outn inp tail1 vss sky130_fd_pr__nfet_01v8 w=@m1a_w@ l=@l@ nf=@m1a_nf@
xm1b outp inn tail1 vss sky130_fd_pr__nfet_01v8 w=@m1b_w@ l=@l@ nf=@m1b_nf@
xm2a outp inp tail2 vss sky130_fd_pr__nfet_01v8 w=@m2a_w@ l=@l@ nf=@m2a_nf@
xm2b outn inn tail2 vss sky130_fd_pr__nfet_01v8 w=@m2b_w@ l=@l@ nf=@m2b_nf@
.ends fs_crossed

*-----------------------------------------------------------------
* BENCH-SIDE BIAS
*-----------------------------------------------------------------
xdut inp inn outp outn tail1 tail2 0 fs_crossed
itail1 tail1 0 @tail1@
itail2 tail2 0 @tail2@
