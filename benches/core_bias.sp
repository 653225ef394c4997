ota_degen_core: bias, headroom of every current source and load at the input trough and peak, Gm tuned to 100 uS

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
* Headroom is V_DS - V_dsat of the follower sources, output mirrors and loads with
* the input at its trough (inp 100 mV below inn) and peak. The followers and the
* feedback devices are printed apart. The device probes need the schematic.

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
let gm_us = gm*1e6
op
let idd_ua = -i(vsupply)*1e6
let follower_ua = abs(@m.xdut.xiba.msky130_fd_pr__pfet_01v8[id])*1e6
let load_ua = abs(@m.xdut.xloadp.msky130_fd_pr__pfet_01v8[id])*1e6
let mirror_ratio = @m.xdut.xm3a.msky130_fd_pr__nfet_01v8[id]/@m.xdut.xm2a.msky130_fd_pr__nfet_01v8[id]
let vsource_v = v(xdut.s1a)
let vgate_v = v(xdut.d1a)
echo "vdeg_v = $&vmid"
echo "gm_us = $&gm_us"
echo "idd_ua = $&idd_ua"
echo "follower_ua = $&follower_ua"
echo "load_ua = $&load_ua"
echo "mirror_ratio = $&mirror_ratio"
echo "vsource_v = $&vsource_v"
echo "vgate_v = $&vgate_v"
destroy all

* trough
alter vinp dc = -0.05
alter vinn dc = 0.05
op
let source_a = abs(@m.xdut.xiba.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xiba.msky130_fd_pr__pfet_01v8[vdsat])
let source_b = abs(@m.xdut.xibb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xibb.msky130_fd_pr__pfet_01v8[vdsat])
let mirror_a = @m.xdut.xm3a.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm3a.msky130_fd_pr__nfet_01v8[vdsat]
let mirror_b = @m.xdut.xm3b.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm3b.msky130_fd_pr__nfet_01v8[vdsat]
let load_p = abs(@m.xdut.xloadp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xloadp.msky130_fd_pr__pfet_01v8[vdsat])
let load_n = abs(@m.xdut.xloadn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xloadn.msky130_fd_pr__pfet_01v8[vdsat])
let follower_a = @m.xdut.xm1a.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm1a.msky130_fd_pr__nfet_01v8[vdsat]
let follower_b = @m.xdut.xm1b.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm1b.msky130_fd_pr__nfet_01v8[vdsat]
let feedback_a = @m.xdut.xm2a.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm2a.msky130_fd_pr__nfet_01v8[vdsat]
let feedback_b = @m.xdut.xm2b.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm2b.msky130_fd_pr__nfet_01v8[vdsat]
let sources = min(min(source_a, source_b), min(mirror_a, mirror_b))
let headroom = min(sources, min(load_p, load_n))
let follower = min(follower_a, follower_b)
let feedback = min(feedback_a, feedback_b)
echo "headroom_trough_v = $&headroom"
echo "follower_margin_trough_v = $&follower"
echo "feedback_margin_trough_v = $&feedback"
destroy all

* peak
alter vinp dc = 0.05
alter vinn dc = -0.05
op
let source_a = abs(@m.xdut.xiba.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xiba.msky130_fd_pr__pfet_01v8[vdsat])
let source_b = abs(@m.xdut.xibb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xibb.msky130_fd_pr__pfet_01v8[vdsat])
let mirror_a = @m.xdut.xm3a.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm3a.msky130_fd_pr__nfet_01v8[vdsat]
let mirror_b = @m.xdut.xm3b.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm3b.msky130_fd_pr__nfet_01v8[vdsat]
let load_p = abs(@m.xdut.xloadp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xloadp.msky130_fd_pr__pfet_01v8[vdsat])
let load_n = abs(@m.xdut.xloadn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xloadn.msky130_fd_pr__pfet_01v8[vdsat])
let follower_a = @m.xdut.xm1a.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm1a.msky130_fd_pr__nfet_01v8[vdsat]
let follower_b = @m.xdut.xm1b.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm1b.msky130_fd_pr__nfet_01v8[vdsat]
let feedback_a = @m.xdut.xm2a.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm2a.msky130_fd_pr__nfet_01v8[vdsat]
let feedback_b = @m.xdut.xm2b.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm2b.msky130_fd_pr__nfet_01v8[vdsat]
let sources = min(min(source_a, source_b), min(mirror_a, mirror_b))
let headroom = min(sources, min(load_p, load_n))
let follower = min(follower_a, follower_b)
let feedback = min(feedback_a, feedback_b)
echo "headroom_peak_v = $&headroom"
echo "follower_margin_peak_v = $&follower"
echo "feedback_margin_peak_v = $&feedback"
.endc
.end
