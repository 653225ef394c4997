ota_degen_core: input offset, the differential input that nulls the differential output current, Gm tuned to 100 uS

*-----------------------------------------------------------------
* OPTIONS
*-----------------------------------------------------------------
.param ip=4.6u
.option reltol=1e-5 abstol=1e-15 vntol=1e-9

*-----------------------------------------------------------------
* FORCE
*-----------------------------------------------------------------
vsupply vdd 0 {vdd}
vcm cm 0 0.9
vinp inp cm dc 0 ac 0.5
vinn inn cm dc 0 ac -0.5
vop outp 0 0.9
von outn 0 0.9
vdeg vdeg 0 1.2

* follower source bias on the cell's own supply
ipref vbp 0 {ip}
xpref vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=9 nf=3

*-----------------------------------------------------------------
* DUT
*-----------------------------------------------------------------
xdut inp inn outp outn vdeg vbp vdd 0 ota_degen_core

*-----------------------------------------------------------------
* MEASURES
*-----------------------------------------------------------------
* The differential output current is half the difference of the currents into
* vop and von. Newton steps on the input, each an operating point, with the
* tuned Gm as the slope; the null must fall below 1 pA within 8 steps, and
* vos_mv is printed only then.

*-----------------------------------------------------------------
* CONTROL
*-----------------------------------------------------------------
.control
set num_threads=1
* results live in the constant plot, as destroy all removes each analysis plot
let target = 100e-6
let low = 0.3
let high = @vsupply[dc]
let f_low = 0
let f_high = 0
let f = 0
let side = 0
let steps = 2
let gm = 0
let gm_us = 0

* the degeneration gate, by regula falsi with the Illinois step between
* 0.3 V and the supply, for 100 uS at 100 kHz
alter vdeg dc = $&low
ac lin 1 100k 100k
let f_low = real(i(vop) - i(von))/2 - target
destroy all
alter vdeg dc = $&high
ac lin 1 100k 100k
let f_high = real(i(vop) - i(von))/2 - target
destroy all
let vmid = high
let f = f_high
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
let gm = f + target
let gm_us = gm*1e6

* null search
let vid = 0
let io = 0
let iocm = 0
let io_zero = 0
let residual = 1
let newton = 0
while newton < 8
  let half = vid/2
  alter vinp dc = $&half
  let half = -vid/2
  alter vinn dc = $&half
  op
  let io = (i(vop) - i(von))/2
  let iocm = (i(vop) + i(von))*1e6
  destroy all
  if newton = 0
    let io_zero = io*1e9
  end
  let residual = abs(io)
  let newton = newton + 1
  if residual < 1e-12
    break
  end
  let vid = vid - io/gm
end
echo "vdeg_v = $&vmid"
echo "tune_steps = $&steps"
echo "gm_us = $&gm_us"
echo "null_steps = $&newton"
echo "io_zero_na = $&io_zero"
if abs(f) >= 1e-8
  echo "tuning stopped $&f A/V from 100 uS after $&steps steps"
else
  if residual < 1e-12
    let vos_mv = vid*1e3
    echo "vos_mv = $&vos_mv"
    echo "iout_cm_null_ua = $&iocm"
  else
    echo "null search stopped at $&residual A after $&newton steps"
  end
end
.endc
.end
