ota_degen_core: HD3 at 100 mV peak differential and 100 kHz, Gm tuned to 100 uS

*-----------------------------------------------------------------
* OPTIONS
*-----------------------------------------------------------------
.param ip=4.6u vpk=0.1 fin=100k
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
vinp inp cm dc 0 ac 0.5 sin(0 {vpk/2} {fin})
vinn inn cm dc 0 ac -0.5 sin(0 {-vpk/2} {fin})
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
* The output current is half the difference of the currents into vop and von.
* One period settles, then one period of 128 points goes to the FFT, so the
* fundamental falls in bin 1 and the third harmonic in bin 3. The long form of
* make hd3long, two settling and four measured periods of 4096 points each,
* reads within 0.03 dB of this one (doc/ci_time.md).
* The window is taken from the input source's own frequency and must hold a
* whole number of periods; otherwise no hd3_db is printed.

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
let settle = 1
let periods = 1
let points = 128
let fin = 0
let cycles = 0
let bin = 0
let bin_error = 1
let samples = 0
let fundamental_ua = 0
let hd3_db = 0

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
let gm_us = (f + target)*1e6
echo "vdeg_v = $&vmid"
echo "tune_steps = $&steps"
echo "gm_us = $&gm_us"

* transient and FFT
let fin = @vinp[sin][2]
let step = 1/(fin*points)
let start = settle/fin
let stop = start + periods/fin - step
let cycles = (stop - start + step)*fin
if abs(f) >= 1e-8
  echo "error: tuning stopped $&f A/V from 100 uS after $&steps steps"
else
  if abs(cycles - floor(cycles + 0.5)) > 1e-6 | cycles < 0.5
    echo "error: the window holds $&cycles periods of the input, not a whole number"
  else
    set specwindow=none
    tran $&step $&stop $&start $&step
    let io = (i(vop) - i(von))/2
    linearize io
    let samples = length(io)
    let bin = floor(cycles + 0.5)
    let bin_error = abs(samples*step*fin - bin)
    fft io
    if bin_error > 1e-6
      echo "error: the FFT takes $&samples points, which do not span $&bin periods"
    else
      let fundamental_ua = mag(io[bin])*1e6
      let hd3_db = db(mag(io[3*bin])/mag(io[bin]))
      echo "fft_points = $&samples"
      echo "fundamental_ua = $&fundamental_ua"
      echo "hd3_db = $&hd3_db"
    end
  end
end
.endc
.end
