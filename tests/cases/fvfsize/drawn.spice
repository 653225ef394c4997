* ota_degen_core as drawn before fs::size wrote its netlist (designs/ota_degen/ota_degen_core.spice at acf4d5d), which the sizer's rules must return (DR-22)
.subckt ota_degen_core inp inn outp outn vdeg vbp vdd vss
* followers
* Standard-threshold devices track the feedback devices over process and
* temperature, so the follower keeps its drain margin at ff, 100 C.
xm1a d1a inp s1a vss sky130_fd_pr__nfet_01v8 w=160 l=1 nf=80
xm1b d1b inn s1b vss sky130_fd_pr__nfet_01v8 w=160 l=1 nf=80

* follower sources, long to keep their current mismatch small
xiba d1a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=9 nf=3
xibb d1b vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=9 nf=3

* feedback
xm2a s1a d1a vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=3.55 nf=2
xm2b s1b d1b vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=3.55 nf=2

* degeneration, four native thick-oxide devices in series
* A threshold near zero leaves the gate 0.5 V or more below vdd for 121 uS at
* every study point, and the split into four keeps each channel's swing small.
xdega1 s1a vdeg da vss sky130_fd_pr__nfet_03v3_nvt w=1.8 l=0.9
xdega2 da vdeg mid vss sky130_fd_pr__nfet_03v3_nvt w=1.8 l=0.9
xdegb2 mid vdeg db vss sky130_fd_pr__nfet_03v3_nvt w=1.8 l=0.9
xdegb1 db vdeg s1b vss sky130_fd_pr__nfet_03v3_nvt w=1.8 l=0.9

* output mirrors, 3 to 1
xm3a outp d1a vss vss sky130_fd_pr__nfet_01v8 w=13.2 l=3.55 nf=6
xm3b outn d1b vss vss sky130_fd_pr__nfet_01v8 w=13.2 l=3.55 nf=6

* loads
* Shorter than the follower sources at the same W/L, which costs a few percent
* of ratio and leaves about 0.5 uA of output common-mode current for the CMFB.
xloadp outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 nf=6
xloadn outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 nf=6
.ends
