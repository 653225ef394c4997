* pair of nfet_01v8 on the adaptive tail M5, M6 (chapter figure 2.9), filled by fs::netlist from the sizes of fs::size

*-----------------------------------------------------------------
* DUT
*-----------------------------------------------------------------
.subckt fs_adaptive inp inn outp outn gate5 gate6 vss
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=@m1_w@ l=@l@ nf=@m1_nf@
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=@m2_w@ l=@l@ nf=@m2_nf@
xm5 tail gate5 vss vss sky130_fd_pr__nfet_01v8 w=@m5_w@ l=@l@ nf=@m5_nf@
xm6 tail gate6 vss vss sky130_fd_pr__nfet_01v8 w=@m6_w@ l=@l@ nf=@m6_nf@
.ends fs_adaptive

*-----------------------------------------------------------------
* BENCH-SIDE BIAS
*-----------------------------------------------------------------
* The level shifts of eq. 2.14 as ideal sources: gate5 follows inn and gate6 follows
* inp, each @shift@ V from the input common mode to the tail's own gate level.
xdut inp inn outp outn gate5 gate6 0 fs_adaptive
vshift5 gate5 inn @shift@
vshift6 gate6 inp @shift@
