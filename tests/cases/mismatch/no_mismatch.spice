* a device whose threshold shift draws no mismatch
.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
.param l = 1 w = 1
+ delvto = {sw_vth0_sky130_fd_pr__nfet_01v8*(0.008*8/l+0.992)}
M1 d g s b nshort_model l = {l} w = {w}
.ends
