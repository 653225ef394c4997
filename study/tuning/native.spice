* four native thick-oxide devices in series, as drawn in ota_degen_core
.subckt degeneration a b vdeg vss
xdega1 a vdeg da vss sky130_fd_pr__nfet_03v3_nvt w={native_w} l=0.9
xdega2 da vdeg mid vss sky130_fd_pr__nfet_03v3_nvt w={native_w} l=0.9
xdegb2 mid vdeg db vss sky130_fd_pr__nfet_03v3_nvt w={native_w} l=0.9
xdegb1 db vdeg b vss sky130_fd_pr__nfet_03v3_nvt w={native_w} l=0.9
.ends
