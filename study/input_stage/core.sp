* ota_degen_core as drawn, on the bench of the input stage study

* INCLUDE/OPTIONS
* The runner prepends .lib, .temp and .param vdd, bias_scale, and includes the
* cell's netlist given with -cell.
.param vpk=0.1
.param ip=4.6u
.param ref_w=6
.param ref_l=9
.param ref_nf=3
.options reltol=1e-5 abstol=1e-15 vntol=1e-9 chgtol=1e-17

* DUT
xdut inp inn outp outn vdeg vbp vdd 0 ota_degen_core

* FORCE
* The differential input is v(sig) for the ac, transient and headroom runs, and
* vpk sin(theta) for the DC transfer, swept over one period of theta.
vsupply vdd 0 {vdd}
vbench vddbench 0 {vdd}
vcm cm 0 0.9
vsig sig 0 dc 0 ac 1 sin(0 {vpk} 100k)
vtheta theta 0 dc 0
bdiff diff 0 v = v(sig) + vpk*sin(v(theta))
einp inp cm diff 0 0.5
einn inn cm diff 0 -0.5
vop outp 0 dc 0.9
von outn 0 dc 0.9
vdeg vdeg 0 dc 1.2

* bench bias, one follower source of the cell; -set ip, ref_w, ref_l and ref_nf
* give another cell's
ipref vbp 0 dc {ip*bias_scale}
xpref vbp vbp vddbench vddbench sky130_fd_pr__pfet_01v8 w={ref_w} l={ref_l} nf={ref_nf}

* MEASURES
* Gm and HD3 use the differential half of the currents leaving outp and outn
* into vop and von. The DC transfer's HD3 is a 64-point DFT of the output over
* one period of a quasi-static sine, so the difference from the 100 kHz FFT is
* the cell's dynamic part. The runner takes headroom from the operating-point
* tables with -roles.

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
let iout_cm_ua = (i(vop) + i(von))*1e6
let vfollower_v = v(xdut.s1a)
let vgate_v = v(xdut.d1a)
echo "idd_ua = $&idd_ua"
echo "iout_cm_ua = $&iout_cm_ua"
echo "vfollower_v = $&vfollower_v"
echo "vgate_v = $&vgate_v"
destroy

* DC transfer, 64 points of theta from 0 to 63/64 of a period
* its HD3 is kept in the constant plot, which outlasts the dc plot
let hd3_dc_db = 0
dc vtheta 0 6.1850105367 0.0981747704
let theta = v(theta)
let io = (i(vop) - i(von))/2
let points = length(io)
if points <> 64
  echo "error: the DC transfer has $&points points, not 64"
end
let first_dc = 2*mean(io*sin(theta))
let third_dc = 2*mean(io*sin(3*theta))
let hd3_dc_db = db(abs(third_dc/first_dc))
echo "hd3_dc_db = $&hd3_dc_db"
destroy

* HD3, 4 periods of 16384 points after 2 periods of settling
tran $step $stop $settle $step
let idiff = (i(vop) - i(von))/2
let vsource = v(xdut.s1a) - v(xdut.s1b)
linearize idiff vsource
fft idiff vsource
let fundamental = mag(idiff[4])
let third = mag(idiff[12])
let hd3_db = db(third/fundamental)
let hd3_source_db = db(mag(vsource[12])/mag(vsource[4]))
let hd3_dynamic_db = hd3_db - hd3_dc_db
let bin_ratio = frequency[12]/frequency[4]
echo "hd3_db = $&hd3_db"
echo "hd3_dynamic_db = $&hd3_dynamic_db"
echo "hd3_source_db = $&hd3_source_db"
echo "fundamental_ua = $&fundamental"
echo "hd3_bin_ratio = $&bin_ratio"
destroy all

* headroom at the input trough and peak, every device's operating point for
* the runner's -roles
set width=1000
alter vsig dc = -0.1
op
echo "==== trough"
show all : vds vdsat id
destroy
alter vsig dc = 0.1
op
echo "==== peak"
show all : vds vdsat id
.endc
.end
