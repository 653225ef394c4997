* ota_degen_core with the sizes it was first drawn with, before the offset repair; a record for the study
.subckt ota_degen_core inp inn outp outn vdeg vbp vdd vss
* followers
xm1a d1a inp s1a vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=4
xm1b d1b inn s1b vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=4

* follower sources
xiba d1a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=5
xibb d1b vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=5

* feedback
xm2a s1a d1a vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 nf=1
xm2b s1b d1b vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 nf=1

* degeneration
xdega s1a vdeg mid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=6 nf=1
xdegb mid vdeg s1b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=6 nf=1

* output mirrors, 6 to 1
xm3a outp d1a vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=6
xm3b outn d1b vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=6

* loads
* 31 fingers against the 5 of a follower source, because the mirrors run 1 to 6 %
* above ratio with their drains at 0.9 V and the feedback drains near 0.35 V
xloadp outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=62 l=2 nf=31
xloadn outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=62 l=2 nf=31
.ends
