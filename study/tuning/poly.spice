* an xhigh_po resistor each side, about a third of the degeneration at tt, in
* series with a wider nfet_01v8_lvt pair
* rpoly carries the point's sheet and the card's temperature law.
.subckt degeneration a b vdeg vss
xra a x vss sky130_fd_pr__res_xhigh_po_0p69 l={1.7*rpoly}
xdega x vdeg mid vss sky130_fd_pr__nfet_01v8_lvt w=8 l=6 nf=2
xdegb mid vdeg y vss sky130_fd_pr__nfet_01v8_lvt w=8 l=6 nf=2
xrb y b vss sky130_fd_pr__res_xhigh_po_0p69 l={1.7*rpoly}
.ends
