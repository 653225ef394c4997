ota_degen_core: differential output current from a 1 MHz supply ripple in a transient, degeneration gate held

*-----------------------------------------------------------------
* OPTIONS
*-----------------------------------------------------------------
.param ip=4.6u
* vdeg_set comes from the test, after the tuning bench has run; a default here
* would override it, since the later .param wins
.option reltol=1e-7 abstol=1e-16 vntol=1e-10

*-----------------------------------------------------------------
* FORCE
*-----------------------------------------------------------------
vsupply vdd 0 {vdd}
vripple vdd ripple dc 0 sin(0 10m 1meg)
vcm cm 0 0.9
vinp inp cm 0
vinn inn cm 0
vop outp 0 0.9
von outn 0 0.9
vdeg vdeg 0 {vdeg_set}
ipref vbp 0 {ip}
xpref vbp vbp ripple ripple sky130_fd_pr__pfet_01v8 w=6 l=9 nf=3

*-----------------------------------------------------------------
* DUT
*-----------------------------------------------------------------
xdut inp inn outp outn vdeg vbp ripple 0 ota_degen_core

*-----------------------------------------------------------------
* MEASURES
*-----------------------------------------------------------------
* Two periods settle, then eight periods of 256 points each go to the FFT, so
* the 10 mV ripple falls in bin 8.

*-----------------------------------------------------------------
* CONTROL
*-----------------------------------------------------------------
.control
set num_threads=1
set specwindow=none
tran 3.90625n 9.99609375u 2u 3.90625n
let io = (i(vop) - i(von))/2
linearize io
fft io
let gdd_tran = mag(io[8])/10e-3*1e9
let bin_mhz = frequency[8]/1e6
echo "gdd_tran_na_per_v = $&gdd_tran"
echo "ripple_bin_mhz = $&bin_mhz"
.endc
.end
