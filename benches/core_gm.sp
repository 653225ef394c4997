ota_degen_core: Gm at 100 kHz, degeneration gate tuned for 100 uS

* OPTIONS
.option reltol=1e-5 abstol=1e-14

* FORCE
vdd vdd 0 {vdd}
vcm cm 0 0.9
vinp inp cm dc 0 ac 0.5
vinn inn cm dc 0 ac -0.5
vop outp 0 0.9
von outn 0 0.9
vdeg vdeg 0 1.2
ibn vdd vbn 10u
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4
ibp vbp 0 10u
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4

* DUT
xdut inp inn outp outn vdeg vbn vbp vdd 0 ota_degen_core

* CONTROL
.control
let target = 100e-6
let low = 0.5
let high = 1.8
let step = 0
let gm = 0
while step < 40
  let vmid = (low + high)/2
  alter vdeg dc = $&vmid
  ac lin 1 100k 100k
  let gm = real(i(vop))
  destroy all
  if gm > target
    let high = vmid
  else
    let low = vmid
  end
  if abs(gm - target) < 1e-4*target
    break
  end
  let step = step + 1
end
let vdeg_v = vmid
let gm_us = gm*1e6
echo "vdeg_v = $&vdeg_v"
echo "gm_us = $&gm_us"
.endc
.end
