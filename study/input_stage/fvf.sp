* flipped-voltage-follower input stage (fvf), input stage study

* INCLUDE/OPTIONS
* The runner prepends .lib, .temp and .param vdd, bias_scale.
.param ip=2.5u
.options reltol=1e-5 abstol=1e-15 vntol=1e-9 chgtol=1e-17

* DUT
.subckt fvf_stage inp inn outp outn vdeg vbp vdd vss
* followers
xm1a d1a inp s1a vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=4
xm1b d1b inn s1b vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=4

* follower currents
xiba d1a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=5
xibb d1b vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=5

* feedback
xm2a s1a d1a vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 nf=1
xm2b s1b d1b vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 nf=1

* degeneration, two triode devices in series
* Low-Vt devices keep vdeg about 0.1 V below the 1.62 V supply at ss, 100 C.
xdega s1a vdeg mid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=6 nf=1
xdegb mid vdeg s1b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=6 nf=1

* output mirrors, ratio 6
xm3a outp d1a vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=6
xm3b outn d1b vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=6

* loads
* 31 fingers against 5 in the follower source, not 30, because the mirrors
* run 1 to 6 % above ratio with the feedback drains at about 0.35 V and the
* mirror drains at 0.9 V.
xloadp outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=62 l=2 nf=31
xloadn outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=62 l=2 nf=31
.ends

xdut inp inn outp outn vdeg vbp vdd 0 fvf_stage

* FORCE
vsupply vdd 0 {vdd}
vbench vddbench 0 {vdd}
vinp inp 0 dc 0.9 ac 0.5 sin(0.9 0.05 100k)
vinn inn 0 dc 0.9 ac 0.5 180 sin(0.9 -0.05 100k)
vop outp 0 dc 0.9
von outn 0 dc 0.9
vdeg vdeg 0 dc 1.2

* bench bias, one follower current source
ipref vbp 0 dc {ip*bias_scale}
xpref vbp vbp vddbench vddbench sky130_fd_pr__pfet_01v8 w=10 l=2 nf=5

* MEASURES
.save all @m.xdut.xm2a.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm2b.msky130_fd_pr__nfet_01v8[id]
* Gm and HD3 use the differential half of the currents leaving outp and outn
* into vop and von. Headroom is V_DS - V_dsat of the follower current
* sources, the mirror outputs and the loads. The followers and the feedback
* devices are reported on their own.

* CONTROL
.control
set num_threads=1
set specwindow=none
set step = 2.44140625n
set settle = 20u
set stop = 59.99755859375u

* tune vdeg for 100 uS
set low = 0.6
let top = @vsupply[dc]
set high = "$&top"
set tries = 0
set reached = 0
set vdeg_value = $high
repeat 40
  let middle = ($low + $high)/2
  set vdeg_value = "$&middle"
  alter vdeg dc = $vdeg_value
  ac lin 1 100k 100k
  let gm = mag(i(vop) - i(von))/2*1e6
  set reached = "$&gm"
  let tries = $tries + 1
  set tries = "$&tries"
  destroy
  if abs($reached - 100) < 0.01
    break
  end
  if $reached > 100
    set high = $vdeg_value
  else
    set low = $vdeg_value
  end
end
if abs($reached - 100) >= 0.05
  echo "error: tuning stopped at $reached uS after $tries steps"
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

* Gm bandwidth, where peaking would show a poorly damped follower loop
ac dec 20 1k 1g
let gm_sweep = mag(i(vop) - i(von))/2*1e6
let gm_peak_us = vecmax(gm_sweep)
meas ac gm_bandwidth_hz when gm_sweep=70.71 fall=1
echo "gm_peak_us = $&gm_peak_us"
destroy

* supply current at common mode
op
let idd_ua = -i(vsupply)*1e6
let ibench_ua = -i(vbench)*1e6
let iout_cm_ua = (i(vop) + i(von))*1e6
let ib_ua = abs(@m.xdut.xiba.msky130_fd_pr__pfet_01v8[id])*1e6
let ifeedback_ua = @m.xdut.xm2a.msky130_fd_pr__nfet_01v8[id]*1e6
let imirror_ua = @m.xdut.xm3a.msky130_fd_pr__nfet_01v8[id]*1e6
let iload_ua = abs(@m.xdut.xloadp.msky130_fd_pr__pfet_01v8[id])*1e6
let mirror_ratio = imirror_ua/ifeedback_ua
let vfollower_v = v(xdut.s1a)
let vgate_v = v(xdut.d1a)
echo "idd_ua = $&idd_ua"
echo "ibench_ua = $&ibench_ua"
echo "iout_cm_ua = $&iout_cm_ua"
echo "ib_ua = $&ib_ua"
echo "ifeedback_ua = $&ifeedback_ua"
echo "imirror_ua = $&imirror_ua"
echo "iload_ua = $&iload_ua"
echo "mirror_ratio = $&mirror_ratio"
echo "vfollower_v = $&vfollower_v"
echo "vgate_v = $&vgate_v"
destroy

* HD3, 4 periods of 16384 points after 2 periods of settling
* The source voltage difference and the feedback current difference show
* whether the follower loop or the output mirror sets the output HD3.
tran $step $stop $settle $step
let idiff = (i(vop) - i(von))/2
let vsource = v(xdut.s1a) - v(xdut.s1b)
let ifeedback = @m.xdut.xm2a.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xm2b.msky130_fd_pr__nfet_01v8[id]
linearize idiff vsource ifeedback
fft idiff vsource ifeedback
let fundamental = mag(idiff[4])
let third = mag(idiff[12])
let hd3_db = db(third/fundamental)
let hd3_source_db = db(mag(vsource[12])/mag(vsource[4]))
let hd3_feedback_db = db(mag(ifeedback[12])/mag(ifeedback[4]))
let bin_ratio = frequency[12]/frequency[4]
echo "hd3_db = $&hd3_db"
echo "hd3_source_db = $&hd3_source_db"
echo "hd3_feedback_db = $&hd3_feedback_db"
echo "fundamental_ua = $&fundamental"
echo "hd3_bin_ratio = $&bin_ratio"
destroy all

* headroom at the input trough and peak
set probe_pass = 1
set vin_a = 0.85
set vin_b = 0.95
repeat 2
  alter vinp dc = $vin_a
  alter vinn dc = $vin_b
  op
  let ib_a = abs(@m.xdut.xiba.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xiba.msky130_fd_pr__pfet_01v8[vdsat])
  let ib_b = abs(@m.xdut.xibb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xibb.msky130_fd_pr__pfet_01v8[vdsat])
  let mirror_a = @m.xdut.xm3a.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm3a.msky130_fd_pr__nfet_01v8[vdsat]
  let mirror_b = @m.xdut.xm3b.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm3b.msky130_fd_pr__nfet_01v8[vdsat]
  let load_p = abs(@m.xdut.xloadp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xloadp.msky130_fd_pr__pfet_01v8[vdsat])
  let load_n = abs(@m.xdut.xloadn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xloadn.msky130_fd_pr__pfet_01v8[vdsat])
  let follower_a = @m.xdut.xm1a.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let follower_b = @m.xdut.xm1b.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xm1b.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let feedback_a = @m.xdut.xm2a.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm2a.msky130_fd_pr__nfet_01v8[vdsat]
  let feedback_b = @m.xdut.xm2b.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm2b.msky130_fd_pr__nfet_01v8[vdsat]
  let sources = min(min(ib_a, ib_b), min(mirror_a, mirror_b))
  let headroom = min(sources, min(load_p, load_n))
  let follower = min(follower_a, follower_b)
  let feedback = min(feedback_a, feedback_b)
  if $probe_pass = 1
    echo "headroom_trough_v = $&headroom"
    echo "pair_margin_trough_v = $&follower"
    echo "feedback_margin_trough_v = $&feedback"
    echo "source margins $&ib_a $&ib_b, mirror margins $&mirror_a $&mirror_b, load margins $&load_p $&load_n"
  else
    echo "headroom_peak_v = $&headroom"
    echo "pair_margin_peak_v = $&follower"
    echo "feedback_margin_peak_v = $&feedback"
  end
  destroy
  set probe_pass = 0
  set vin_a = 0.95
  set vin_b = 0.85
end
.endc
.end
