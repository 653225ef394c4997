* ota_degen_core, written by fs::size ota -topology degen -gm 100u -vin_pk 100m -hd3 -50 -ibias 20u -lmin 1 (tcl/faradsizer/fvfsize.tcl)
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

* degeneration, 4 in series
xdega1 s1a vdeg da vss sky130_fd_pr__nfet_03v3_nvt w=1.8 l=0.9
xdega2 da vdeg mid vss sky130_fd_pr__nfet_03v3_nvt w=1.8 l=0.9
xdegb2 mid vdeg db vss sky130_fd_pr__nfet_03v3_nvt w=1.8 l=0.9
xdegb1 db vdeg s1b vss sky130_fd_pr__nfet_03v3_nvt w=1.8 l=0.9

* output mirrors
xm3a outp d1a vss vss sky130_fd_pr__nfet_01v8 w=12 l=3.55 nf=6
xm3b outn d1b vss vss sky130_fd_pr__nfet_01v8 w=12 l=3.55 nf=6

* loads
xloadp outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 nf=6
xloadn outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 nf=6
.ends
