* basic source-coupled pair of nfet_01v8, filled by fs::netlist from the sizes of fs::size

*-----------------------------------------------------------------
* DUT
*-----------------------------------------------------------------
.subckt fs_basic inp inn outp outn tail vss
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=@m1_w@ l=@l@ nf=@m1_nf@
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=@m2_w@ l=@l@ nf=@m2_nf@
.ends fs_basic

*-----------------------------------------------------------------
* BENCH-SIDE BIAS
*-----------------------------------------------------------------
xdut inp inn outp outn tail 0 fs_basic
itail tail 0 @tail@
