ota_degen_core: DC transfer of the output current over +/- 100 mV differential, degeneration gate held

*-----------------------------------------------------------------
* OPTIONS
*-----------------------------------------------------------------
.param ip=4.6u
* vdeg_set comes from the test, after the tuning bench has run; a default here
* would override it, since the later .param wins
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

*-----------------------------------------------------------------
* FORCE
*-----------------------------------------------------------------
vsupply vdd 0 {vdd}
vbench vddbench 0 {vdd}
vcm cm 0 0.9
vdiff diff 0 0
einp inp cm diff 0 0.5
einn inn cm diff 0 -0.5
vop outp 0 0.9
von outn 0 0.9
vdeg vdeg 0 {vdeg_set}
ipref vbp 0 {ip}
xpref vbp vbp vddbench vddbench sky130_fd_pr__pfet_01v8 w=6 l=9 nf=3

*-----------------------------------------------------------------
* DUT
*-----------------------------------------------------------------
xdut inp inn outp outn vdeg vbp vdd 0 ota_degen_core

*-----------------------------------------------------------------
* CONTROL
*-----------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
dc vdiff -0.1 0.1 0.001
let io = (i(vop) - i(von))/2
wrdata transfer.txt io
.endc
.end
