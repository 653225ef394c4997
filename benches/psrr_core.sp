ota_degen_core: PSRR at 1 MHz, differential Gm over the differential output current per volt of supply ripple, Gm tuned to 100 uS

*-----------------------------------------------------------------
* OPTIONS
*-----------------------------------------------------------------
.param ip=4.6u
.option reltol=1e-5 abstol=1e-15 vntol=1e-9

*-----------------------------------------------------------------
* FORCE
*-----------------------------------------------------------------
vsupply vdd 0 {vdd}
vripple vdd ripple dc 0 ac 0
vcm cm 0 0.9
vinp inp cm dc 0 ac 0.5
vinn inn cm dc 0 ac -0.5
vop outp 0 0.9
von outn 0 0.9
vdeg vdeg 0 1.2

* follower source bias on the rippled supply, as the cell's own bias will be
ipref vbp 0 {ip}
xpref vbp vbp ripple ripple sky130_fd_pr__pfet_01v8 w=6 l=9 nf=3

*-----------------------------------------------------------------
* DUT
*-----------------------------------------------------------------
xdut inp inn outp outn vdeg vbp ripple 0 ota_degen_core

*-----------------------------------------------------------------
* MEASURES
*-----------------------------------------------------------------
* Both transconductances are half the difference of the currents into vop and
* von, one with the input driven and one with 1 V of ripple in series with the
* supply. A matched cell gives no differential ripple current at all, so the
* ripple transconductance is floored at 1e-18 A/V to keep the figure finite.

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
let gm_1meg = 0
let gdd = 0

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

* signal
ac lin 1 1meg 1meg
let gm_1meg = mag(i(vop) - i(von))/2
destroy all

* ripple
alter vinp ac = 0
alter vinn ac = 0
alter vripple ac = 1
ac lin 1 1meg 1meg
let gdd = mag(i(vop) - i(von))/2
destroy all
let gdd_floor = max(gdd, 1e-18)
let psrr_db = db(gm_1meg/gdd_floor)
let gm_1meg_us = gm_1meg*1e6
let gdd_na = gdd*1e9
echo "vdeg_v = $&vmid"
echo "tune_steps = $&steps"
echo "gm_us = $&gm_us"
echo "gm_1meg_us = $&gm_1meg_us"
echo "gdd_na_per_v = $&gdd_na"
if abs(f) < 1e-8
  echo "psrr_db = $&psrr_db"
else
  echo "tuning stopped $&f A/V from 100 uS after $&steps steps"
end
.endc
.end
