ota_degen_core: HD3 at 100 mV peak differential and 100 kHz, Gm tuned to 100 uS

*-----------------------------------------------------------------
* OPTIONS
*-----------------------------------------------------------------
.param ip=4.6u vpk=0.1
.option reltol=1e-5 abstol=1e-15 vntol=1e-9

*-----------------------------------------------------------------
* FORCE
*-----------------------------------------------------------------
vsupply vdd 0 {vdd}
vbench vddbench 0 {vdd}
vcm cm 0 0.9
vinp inp cm dc 0 ac 0.5 sin(0 {vpk/2} 100k)
vinn inn cm dc 0 ac -0.5 sin(0 {-vpk/2} 100k)
vop outp 0 0.9
von outn 0 0.9
vdeg vdeg 0 1.2

* follower source bias, one finger group of the cell's follower sources
ipref vbp 0 {ip}
xpref vbp vbp vddbench vddbench sky130_fd_pr__pfet_01v8 w=6 l=9 nf=3

*-----------------------------------------------------------------
* DUT
*-----------------------------------------------------------------
xdut inp inn outp outn vdeg vbp vdd 0 ota_degen_core

*-----------------------------------------------------------------
* MEASURES
*-----------------------------------------------------------------
* The output current is half the difference of the currents into vop and von.
* Two periods settle, then four periods of 16384 points each go to the FFT, so
* the fundamental falls in bin 4 and the third harmonic in bin 12.

*-----------------------------------------------------------------
* CONTROL
*-----------------------------------------------------------------
.control
set num_threads=1
let low = 0.3
let high = @vsupply[dc]
let vmid = high
let gm = 0
let steps = 0
* results live in the constant plot, as destroy all removes each analysis plot
let gm_us = 0
while steps < 40
  let vmid = (low + high)/2
  alter vdeg dc = $&vmid
  ac lin 1 100k 100k
  let gm = real(i(vop) - i(von))/2
  destroy all
  let steps = steps + 1
  if abs(gm - 100e-6) < 1e-8
    break
  end
  if gm > 100e-6
    let high = vmid
  else
    let low = vmid
  end
end
alter vdeg dc = $&vmid
ac lin 1 100k 100k
let gm_us = real(i(vop) - i(von))/2*1e6
destroy all
set specwindow=none
tran 2.44140625n 59.99755859375u 20u 2.44140625n
let io = (i(vop) - i(von))/2
linearize io
fft io
let fundamental_ua = mag(io[4])*1e6
let hd3_db = db(mag(io[12])/mag(io[4]))
let bin_ratio = frequency[12]/frequency[4]
echo "vdeg_v = $&vmid"
echo "gm_us = $&gm_us"
echo "fundamental_ua = $&fundamental_ua"
echo "hd3_bin_ratio = $&bin_ratio"
echo "hd3_db = $&hd3_db"
.endc
.end
