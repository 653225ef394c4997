ota_degen_core: input offset and PSRR at 1 MHz of one mismatch sample, Gm tuned to 100 uS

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
* Every transconductance is half the difference of the currents into vop and
* von. The tuning runs at 100 kHz and 1 MHz together, so the signal Gm at 1 MHz
* comes with it. The ripple transconductance has 1 V of ripple in series with the
* supply and the inputs at ac 0. A matched cell gives no differential ripple
* current at all, so it is floored at 1e-18 A/V to keep psrr_db finite.
* The null takes a linear step from the tuned Gm, then secant steps, each an
* operating point; the output current must fall below 1 pA within 8 points, and
* vos_mv is printed only then. The input sources are altered from the vectors
* themselves, because $& prints six digits, which at a few mV of offset leaves
* steps of 10 nV (1 pA at 100 uS) and stalled a sample at 1.1 pA.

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
let gm = 0
let gm_us = 0
let gm_1meg = 0
let gdd = 0

* the degeneration gate, by regula falsi with the Illinois step between
* 0.3 V and the supply, for 100 uS at 100 kHz
alter vdeg dc = $&low
ac dec 1 100k 1meg
let f_low = real(i(vop)[0] - i(von)[0])/2 - target
destroy all
alter vdeg dc = $&high
ac dec 1 100k 1meg
let f_high = real(i(vop)[0] - i(von)[0])/2 - target
let gm_1meg = mag(i(vop)[1] - i(von)[1])/2
destroy all
let vmid = high
let f = f_high
if f_low*f_high < 0
  while steps < 40
    let vmid = high - f_high*(high - low)/(f_high - f_low)
    alter vdeg dc = $&vmid
    ac dec 1 100k 1meg
    let f = real(i(vop)[0] - i(von)[0])/2 - target
    let gm_1meg = mag(i(vop)[1] - i(von)[1])/2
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

* null search
let vid = 0
let io = 0
let iocm = 0
let io_zero = 0
let vid_last = 0
let io_last = 0
let slope = gm
let residual = 1
let points = 0
while points < 8
  let half = vid/2
  alter vinp dc = half
  let half = -vid/2
  alter vinn dc = half
  op
  let io = (i(vop) - i(von))/2
  let iocm = (i(vop) + i(von))*1e6
  destroy all
  if points = 0
    let io_zero = io*1e9
  else
    let slope = (io - io_last)/(vid - vid_last)
  end
  let residual = abs(io)
  let points = points + 1
  if residual < 1e-12
    break
  end
  let vid_last = vid
  let io_last = io
  let vid = vid - io/slope
end

echo "vdeg_v = $&vmid"
echo "tune_steps = $&steps"
echo "gm_us = $&gm_us"
echo "gm_1meg_us = $&gm_1meg_us"
echo "gdd_na_per_v = $&gdd_na"
echo "null_steps = $&points"
echo "io_zero_na = $&io_zero"
if abs(f) >= 1e-8
  echo "error: tuning stopped $&f A/V from 100 uS after $&steps steps"
else
  echo "psrr_db = $&psrr_db"
  if residual < 1e-12
    let vos_mv = vid*1e3
    echo "vos_mv = $&vos_mv"
    echo "iout_cm_null_ua = $&iocm"
  else
    echo "error: null search stopped at $&residual A after $&points points"
  end
end
.endc
.end
