* six native thick-oxide devices in series, each 1.5 times the width of the four's
.subckt degeneration a b vdeg vss
xdega1 a vdeg da1 vss sky130_fd_pr__nfet_03v3_nvt w={native_w*1.5} l=0.9
xdega2 da1 vdeg da2 vss sky130_fd_pr__nfet_03v3_nvt w={native_w*1.5} l=0.9
xdega3 da2 vdeg mid vss sky130_fd_pr__nfet_03v3_nvt w={native_w*1.5} l=0.9
xdegb3 mid vdeg db2 vss sky130_fd_pr__nfet_03v3_nvt w={native_w*1.5} l=0.9
xdegb2 db2 vdeg db1 vss sky130_fd_pr__nfet_03v3_nvt w={native_w*1.5} l=0.9
xdegb1 db1 vdeg b vss sky130_fd_pr__nfet_03v3_nvt w={native_w*1.5} l=0.9
.ends
