* plain MOS-degenerated NMOS pair, input stage study

* INCLUDE/OPTIONS
.param ip=36u
.options reltol=1e-5 abstol=1e-15 vntol=1e-9 chgtol=1e-17

.subckt plain_stage inp inn outp outn vdeg vbn vbp vdd vss
* pair
xm1 outn inp sa vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 m=16
xm2 outp inn sb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 m=16

* degeneration, two triode devices in series
xm3 sa vdeg mid vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 m=2
xm4 sb vdeg mid vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 m=2

* tails
xtaila sa vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 m=8
xtailb sb vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 m=8

* loads
xloadp outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 m=8
xloadn outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 m=8
.ends

* FORCE
vsupply vdd 0 {vdd}
vbench vddbench 0 {vdd}
vinp inp 0 dc 0.9 ac 0.5 sin(0.9 0.05 100k)
vinn inn 0 dc 0.9 ac 0.5 180 sin(0.9 -0.05 100k)
vop outp 0 dc 0.9
von outn 0 dc 0.9
vdeg vdeg 0 dc 1.2

* bench bias, one tail and one load finger group each
inref vddbench vbn dc {ip*bias_scale}
xnref vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 m=8
ipref vbp 0 dc {ip*bias_scale}
xpref vbp vbp vddbench vddbench sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 m=8

* DUT
xdut inp inn outp outn vdeg vbn vbp vdd 0 plain_stage

* MEASURES
* Gm and HD3 use the differential half of the currents leaving outp and outn
* into vop and von; headroom is V_DS - V_dsat of the tails and loads.

* CONTROL
.control
set num_threads=1
set specwindow=none
set step = 2.44140625n
set settle = 20u
set stop = 59.99755859375u

* tune vdeg for 100 uS
set low = 0.3
let top = @vsupply[dc]
set high = "$&top"
set tries = 0
set reached = 0
set vdeg_value = $high
repeat 30
  let middle = ($low + $high)/2
  set vdeg_value = "$&middle"
  alter vdeg dc = $vdeg_value
  ac lin 1 100k 100k
  let gm = mag(i(vop) - i(von))/2*1e6
  set reached = "$&gm"
  let tries = $tries + 1
  set tries = "$&tries"
  destroy
  if abs($reached - 100) < 0.05
    break
  end
  if $reached > 100
    set high = $vdeg_value
  else
    set low = $vdeg_value
  end
end
if abs($reached - 100) >= 0.5
  echo "error: tuning stopped short of 100 uS after $tries steps"
end
echo "vdeg_v = $vdeg_value"
echo "tune_steps = $tries"

* Gm after tuning
ac lin 1 100k 100k
let gm_us = mag(i(vop) - i(von))/2*1e6
let gm_phase_deg = ph(i(vop) - i(von))*180/pi
echo "gm_us = $&gm_us"
echo "gm_phase_deg = $&gm_phase_deg"
destroy

* supply current at common mode
op
let idd_ua = -i(vsupply)*1e6
let ibench_ua = -i(vbench)*1e6
echo "idd_ua = $&idd_ua"
echo "ibench_ua = $&ibench_ua"
destroy

* HD3, 4 periods of 16384 points after 2 periods of settling
tran $step $stop $settle $step
let idiff = (i(vop) - i(von))/2
linearize idiff
fft idiff
let fundamental = mag(idiff[4])
let third = mag(idiff[12])
let hd3_db = db(third/fundamental)
let bin_ratio = frequency[12]/frequency[4]
echo "hd3_db = $&hd3_db"
echo "fundamental_ua = $&fundamental"
echo "hd3_bin_ratio = $&bin_ratio"
destroy all

* headroom at the input trough and peak
alter vinp dc = 0.85
alter vinn dc = 0.95
op
let tail_a = @m.xdut.xtaila.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xtaila.msky130_fd_pr__nfet_01v8[vdsat]
let tail_b = @m.xdut.xtailb.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xtailb.msky130_fd_pr__nfet_01v8[vdsat]
let load_p = abs(@m.xdut.xloadp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xloadp.msky130_fd_pr__pfet_01v8[vdsat])
let load_n = abs(@m.xdut.xloadn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xloadn.msky130_fd_pr__pfet_01v8[vdsat])
let pair_1 = @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let pair_2 = @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let headroom_trough_v = min(min(tail_a, tail_b), min(load_p, load_n))
let pair_trough_v = min(pair_1, pair_2)
let vsource_v = min(v(xdut.sa), v(xdut.sb))
echo "headroom_trough_v = $&headroom_trough_v"
echo "pair_margin_trough_v = $&pair_trough_v"
echo "vsource_v = $&vsource_v"
echo "tail margins $&tail_a $&tail_b, load margins $&load_p $&load_n"
destroy

alter vinp dc = 0.95
alter vinn dc = 0.85
op
let tail_a = @m.xdut.xtaila.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xtaila.msky130_fd_pr__nfet_01v8[vdsat]
let tail_b = @m.xdut.xtailb.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xtailb.msky130_fd_pr__nfet_01v8[vdsat]
let load_p = abs(@m.xdut.xloadp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xloadp.msky130_fd_pr__pfet_01v8[vdsat])
let load_n = abs(@m.xdut.xloadn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xloadn.msky130_fd_pr__pfet_01v8[vdsat])
let headroom_peak_v = min(min(tail_a, tail_b), min(load_p, load_n))
echo "headroom_peak_v = $&headroom_peak_v"
.endc
.end
