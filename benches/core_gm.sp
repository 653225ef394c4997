ota_degen_core: Gm at 100 kHz with the degeneration gate tuned for 100 uS, and supply current

*-----------------------------------------------------------------
* OPTIONS
*-----------------------------------------------------------------
.param ip=4.6u
.option reltol=1e-5 abstol=1e-15 vntol=1e-9
* KLU factors the extracted netlist two to three times faster than Sparse. At its
* default pivot ratio a transient there stops within its first nanoseconds; at 0.1
* it runs, and gives Sparse's figures where doc/ci_time.md compares the two.
.option klu pivrel=0.1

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
* results live in the constant plot, as destroy all removes each analysis plot
let target = 100e-6
let low = 0.3
let high = @vsupply[dc]
let f_low = 0
let f_high = 0
let f = 0
let side = 0
let steps = 2
let vmid = 0
let gm_us = 0
let gm_phase_deg = 0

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
    let gm_phase_deg = ph(i(vop) - i(von))*180/pi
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
let gm_us = (f + target)*1e6
op
let idd_ua = -i(vsupply)*1e6
let iout_cm_ua = (i(vop) + i(von))*1e6
echo "vdeg_v = $&vmid"
echo "tune_steps = $&steps"
if abs(f) < 1e-8
  echo "gm_us = $&gm_us"
  echo "gm_phase_deg = $&gm_phase_deg"
  echo "idd_ua = $&idd_ua"
  echo "iout_cm_ua = $&iout_cm_ua"
else
  echo "error: tuning stopped $&f A/V from 100 uS after $&steps steps"
end
.endc
.end
