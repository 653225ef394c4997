* two native thick-oxide devices in series, each half the width of the four's
.subckt degeneration a b vdeg vss
xdega a vdeg mid vss sky130_fd_pr__nfet_03v3_nvt w={native_w/2} l=0.9
xdegb mid vdeg b vss sky130_fd_pr__nfet_03v3_nvt w={native_w/2} l=0.9
.ends
