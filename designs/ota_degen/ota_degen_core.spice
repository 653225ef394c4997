.subckt ota_degen_core inp inn outp outn vdeg vbn vbp vdd vss
xm1 outn inp sp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1
xm2 outp inn sn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1
xm3 sp vdeg mid vss sky130_fd_pr__nfet_01v8 w=2 l=4
xm4 mid vdeg sn vss sky130_fd_pr__nfet_01v8 w=2 l=4
xm5 sp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4
xm6 sn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4
xm7 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4
xm8 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4
.ends
