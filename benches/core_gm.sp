ota_degen_core: Gm at 100 kHz with the degeneration gate tuned for 100 uS, and supply current

*-----------------------------------------------------------------
* OPTIONS
*-----------------------------------------------------------------
.param ip=4.6u
.option reltol=1e-5 abstol=1e-15 vntol=1e-9

*-----------------------------------------------------------------
* FORCE
*-----------------------------------------------------------------
vsupply vdd 0 {vdd}
vbench vddbench 0 {vdd}
vcm cm 0 0.9
vinp inp cm dc 0 ac 0.5
vinn inn cm dc 0 ac -0.5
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
* Gm is the current leaving outp per volt of v(inp) - v(inn), taken as half the
* difference of the currents into vop and von. idd is the cell's own supply only.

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
let gm_phase_deg = 0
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
let gm_phase_deg = ph(i(vop) - i(von))*180/pi
destroy all
op
let idd_ua = -i(vsupply)*1e6
let iout_cm_ua = (i(vop) + i(von))*1e6
echo "vdeg_v = $&vmid"
echo "tune_steps = $&steps"
echo "gm_us = $&gm_us"
echo "gm_phase_deg = $&gm_phase_deg"
echo "idd_ua = $&idd_ua"
echo "iout_cm_ua = $&iout_cm_ua"
.endc
.end
