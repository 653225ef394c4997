* MOS-degenerated pair of nfet_01v8, M3 and M4 side by side between the sources, filled by fs::netlist from the sizes of fs::size

*-----------------------------------------------------------------
* DUT
*-----------------------------------------------------------------
.subckt fs_degen inp inn outp outn source1 source2 vss
xm1 outn inp source1 vss sky130_fd_pr__nfet_01v8 w=@m1_w@ l=@l@ nf=@m1_nf@
xm2 outp inn source2 vss sky130_fd_pr__nfet_01v8 w=@m2_w@ l=@l@ nf=@m2_nf@
xm3 source1 inp source2 vss sky130_fd_pr__nfet_01v8 w=@m3_w@ l=@l@ nf=@m3_nf@
xm4 source2 inn source1 vss sky130_fd_pr__nfet_01v8 w=@m4_w@ l=@l@ nf=@m4_nf@
.ends fs_degen

*-----------------------------------------------------------------
* BENCH-SIDE BIAS
*-----------------------------------------------------------------
* one side's current into each source
xdut inp inn outp outn source1 source2 0 fs_degen
isource1 source1 0 @side@
isource2 source2 0 @side@
