* ota_degen_core tuning: the degeneration gate for 80, 100 and 121 uS, HD3 at each

* INCLUDE/OPTIONS
* The runner prepends .lib, .temp and .param vdd, bias_scale and celsius, and
* includes study/tuning/core.spice and one candidate's .subckt degeneration.
.param vpk=0.1
.param ip=4.6u
.param code=16
.param rpoly=1
.param native_w=1.8
.param bias_law=0
.options reltol=1e-5 abstol=1e-15 vntol=1e-9 chgtol=1e-17

* DUT
xdut inp inn outp outn vdeg vbp vdd 0 ota_degen_core

* FORCE
vsupply vdd 0 {vdd}
vbench vddbench 0 {vdd}
vcm cm 0 0.9
vsig sig 0 dc 0 ac 1 sin(0 {vpk} 100k)
einp inp cm sig 0 0.5
einn inn cm sig 0 -0.5
vop outp 0 dc 0.9
von outn 0 dc 0.9
vdeg vdeg 0 dc 1.2

* bench bias, one follower source of the cell
ipref vbp 0 dc {ip*bias_scale}
xpref vbp vbp vddbench vddbench sky130_fd_pr__pfet_01v8 w=6 l=9 nf=3

* point values for the control code
vcelsius celsius 0 dc {celsius}
vscale scale 0 dc {bias_scale}
vlaw law 0 dc {bias_law}

* MEASURES
* Gm and HD3 use the differential half of the currents into vop and von. A
* candidate reads code (0, 16 or 31 for 80, 100 and 121 uS), native_w and rpoly, the
* factor on any xhigh_po resistor of its own. With bias_law=1 the bias current
* also follows the card's temperature law, as a reference of poly resistors
* without its own correction would.

* CONTROL
.control
set num_threads=1
set specwindow=none
set step = 2.44140625n
set settle = 20u
set stop = 59.99755859375u

* xhigh_po sheet and temperature
* ngspice leaves out the card's tc1 and tc2 on the bias-dependent body, so the
* card's law (tnom 25 C) is applied here, with the point's sheet from bias_scale.
let celsius = @vcelsius[dc]
let sheet = 2000/@vscale[dc]
let delta = celsius - 25
let tc1 = -1.47e-3 - 5e-7*sheet
let law = (1 + tc1*delta + 2.7e-6*delta*delta)/(1 + tc1*2 + 2.7e-6*4)
let poly = law*sheet/2000
echo "rpoly = $&poly"
alterparam rpoly = $&poly
let follow = @vlaw[dc]
let bias = @ipref[dc]
if follow > 0
  let bias = bias/law
end
let bias_ua = bias*1e6
echo "bias_ua = $&bias_ua"

* results live in the constant plot, as destroy all removes each analysis plot
let top = @vsupply[dc]
let target = 0
let low = 0
let high = 0
let f_low = 0
let f_high = 0
let f = 0
let side = 0
let steps = 0
let vmid = 0
let vdeg100 = 0
let fundamental = 0
let third = 0
let hd3 = 0
let room = 0

foreach label 80 100 121
  if $label = 80
    alterparam code = 0
  end
  if $label = 100
    alterparam code = 16
  end
  if $label = 121
    alterparam code = 31
  end
  reset
  alter ipref dc = $&bias
  let target = $label*1e-6

* the degeneration gate, by regula falsi with the Illinois step between 0 V and
* the supply; a target out of reach leaves the gate at the end it was pushed to
  let low = 0
  let high = top
  alter vdeg dc = $&low
  ac lin 1 100k 100k
  let f_low = real(i(vop) - i(von))/2 - target
  destroy all
  alter vdeg dc = $&high
  ac lin 1 100k 100k
  let f_high = real(i(vop) - i(von))/2 - target
  destroy all
  let steps = 2
  let side = 0
  if f_high < 0
    let vmid = high
    let f = f_high
  end
  if f_low > 0
    let vmid = low
    let f = f_low
  end
  if f_low*f_high < 0
    while steps < 40
      let vmid = high - f_high*(high - low)/(f_high - f_low)
      alter vdeg dc = $&vmid
      ac lin 1 100k 100k
      let f = real(i(vop) - i(von))/2 - target
      destroy all
      let steps = steps + 1
      if abs(f) < 1e-8
        break
      end
      if f > 0
        let high = vmid
        let f_high = f
        if side = 1
          let f_low = f_low/2
        end
        let side = 1
      else
        let low = vmid
        let f_low = f
        if side = -1
          let f_high = f_high/2
        end
        let side = -1
      end
    end
  end
  alter vdeg dc = $&vmid
  let room = top - vmid
  let gm = (f + target)*1e6
  echo "vdeg_at_$label = $&vmid"
  echo "room_at_$label = $&room"
  echo "gm_at_$label = $&gm"
  echo "steps_at_$label = $&steps"
  if $label = 100
    let vdeg100 = vmid
  end

* HD3, 4 periods of 16384 points after 2 periods of settling
  tran $step $stop $settle $step
  let idiff = (i(vop) - i(von))/2
  linearize idiff
  fft idiff
  let fundamental = mag(idiff[4])
  let third = mag(idiff[12])
  let hd3 = db(third/fundamental)
  destroy all
  echo "hd3_at_$label = $&hd3"
end

* supply current and operating points at 100 uS
alterparam code = 16
reset
alter ipref dc = $&bias
alter vdeg dc = $&vdeg100
op
let idd_ua = -i(vsupply)*1e6
echo "idd_ua = $&idd_ua"
destroy all

set width=1000
alter vsig dc = -0.1
op
echo "==== trough"
show all : vds vdsat id
destroy all
alter vsig dc = 0.1
op
echo "==== peak"
show all : vds vdsat id
.endc
.end
