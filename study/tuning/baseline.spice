* the degeneration as drawn: two series nfet_01v8_lvt W 4.4 L 6
.subckt degeneration a b vdeg vss
xdega a vdeg mid vss sky130_fd_pr__nfet_01v8_lvt w=4.4 l=6 nf=2
xdegb mid vdeg b vss sky130_fd_pr__nfet_01v8_lvt w=4.4 l=6 nf=2
.ends
