* ota_degen_core with its degeneration taken from a candidate's own
* .subckt degeneration, for the tuning study
.subckt ota_degen_core inp inn outp outn vdeg vbp vdd vss
* followers
xm1a d1a inp s1a vss sky130_fd_pr__nfet_01v8 w=160 l=1 nf=80
xm1b d1b inn s1b vss sky130_fd_pr__nfet_01v8 w=160 l=1 nf=80

* follower sources
xiba d1a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=9 nf=3
xibb d1b vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=9 nf=3

* feedback
xm2a s1a d1a vss vss sky130_fd_pr__nfet_01v8 w=4 l=3.55 nf=2
xm2b s1b d1b vss vss sky130_fd_pr__nfet_01v8 w=4 l=3.55 nf=2

* degeneration
xdeg s1a s1b vdeg vss degeneration

* output mirrors, 3 to 1
xm3a outp d1a vss vss sky130_fd_pr__nfet_01v8 w=12 l=3.55 nf=6
xm3b outn d1b vss vss sky130_fd_pr__nfet_01v8 w=12 l=3.55 nf=6

* loads
xloadp outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 nf=6
xloadn outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 nf=6
.ends
