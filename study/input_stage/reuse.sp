complementary current-reuse input stage (reuse)
*-----------------------------------------------------------------
* INCLUDE/OPTIONS
*-----------------------------------------------------------------
* The runner prepends .lib, .temp and .param vdd, bias_scale.
.param ip=20u
.param vcm=0.9 vpk=50m fsig=100k
.option reltol=1e-5 abstol=1e-14 vntol=1e-9 gmin=1e-15

*-----------------------------------------------------------------
* DUT
*-----------------------------------------------------------------
.subckt reuse_core inp inn outp outn vdeg vdegp vbn vbp vdd vss
* nmos pair, its degeneration and tails
xm1 outn inp snp vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.5 nf=32
xm2 outp inn snn vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.5 nf=32
xm3 snp vdeg degn vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2
xm4 degn vdeg snn vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2
xm5 snp vbn vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=16
xm6 snn vbn vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=16
* pmos pair, its degeneration and tails
xm7 outn inp spp vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=0.35 nf=64
xm8 outp inn spn vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=0.35 nf=64
xm9 spp vdegp degp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=8
xm10 degp vdegp spn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=8
xm11 spp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 nf=32
xm12 spn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 nf=32
.ends

xdut inp inn outp outn vdeg vdegp vbn vbp vdd vss reuse_core

*-----------------------------------------------------------------
* FORCE
*-----------------------------------------------------------------
vsupply vdd 0 {vdd}
vbench vddbench 0 {vdd}
vground vss 0 0
vinp inp 0 dc {vcm} ac 0.5 sin({vcm} {vpk} {fsig} 0 0 0)
vinn inn 0 dc {vcm} ac -0.5 sin({vcm} {vpk} {fsig} 0 0 180)
voutp outp 0 {vcm}
voutn outn 0 {vcm}
vdeg vdeg 0 1.2
vdegp vdegp 0 0.3

* tail references, one to one with the tails
ibn vddbench vbn {ip*bias_scale}
xbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=16
ibp vbp 0 {ip*bias_scale}
xbp vbp vbp vddbench vddbench sky130_fd_pr__pfet_01v8 w=64 l=1 nf=32

*-----------------------------------------------------------------
* MEASURES
*-----------------------------------------------------------------
* Device parameters of the stage, as seen from the top level
.save all
.save @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xdut.xm7.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xm8.msky130_fd_pr__pfet_01v8_lvt[id]

*-----------------------------------------------------------------
* CONTROL
*-----------------------------------------------------------------
.control
set num_threads=1

* DEGENERATION TUNING
* Both gates move at once. The bench holds the outputs, so the NMOS half
* depends on vdeg only and the PMOS half on vdegp only; each half runs its
* own secant on its share of the .ac Gm, and the share is read from the
* drain currents of the pair at +/-1 mV.
op
let vdd_now = v(vdd)
set vdd_v = $&vdd_now
set vn = 1.2
set vp = 0.3
set vn_old = 0
set vp_old = 0
set fn_old = 0
set fp_old = 0
set steps = 0
set tuned = 0
set gm_reached = 0
repeat 30
  if $tuned = 0
    alter @vdeg[dc] = $vn
    alter @vdegp[dc] = $vp
    ac lin 1 100k 100k
    let gm = real((i(voutp) - i(voutn))/2)
    set gm_now = $&gm
    alter @vinp[dc] = 0.901
    alter @vinn[dc] = 0.899
    op
    let nhi = @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
    let phi = @m.xdut.xm7.msky130_fd_pr__pfet_01v8_lvt[id] - @m.xdut.xm8.msky130_fd_pr__pfet_01v8_lvt[id]
    set nhi = $&nhi
    set phi = $&phi
    alter @vinp[dc] = 0.899
    alter @vinn[dc] = 0.901
    op
    let gn = abs($nhi - (@m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[id]))
    let gp = abs($phi - (@m.xdut.xm7.msky130_fd_pr__pfet_01v8_lvt[id] - @m.xdut.xm8.msky130_fd_pr__pfet_01v8_lvt[id]))
    let share = gn/(gn + gp)
    let fn = $gm_now*share - 50e-6
    let fp = $gm_now*(1 - share) - 50e-6
    set share = $&share
    set fn = $&fn
    set fp = $&fp
    alter @vinp[dc] = 0.9
    alter @vinn[dc] = 0.9
    let count = $steps + 1
    set steps = $&count
    set gm_reached = $gm_now
    let miss = abs($gm_now/100e-6 - 1)
    let skew = abs($share - 0.5)
    if miss < 1e-3
      if skew < 2.5e-3
        set tuned = 1
      end
    end
    if $tuned = 0
      let vn_new = $vn + 0.05
      if $fn > 0
        let vn_new = $vn - 0.05
      end
      let vp_new = $vp - 0.05
      if $fp > 0
        let vp_new = $vp + 0.05
      end
      if $steps > 1
        if abs($fn - $fn_old) > 1e-12
          let vn_new = $vn - $fn*($vn - $vn_old)/($fn - $fn_old)
        end
        if abs($fp - $fp_old) > 1e-12
          let vp_new = $vp - $fp*($vp - $vp_old)/($fp - $fp_old)
        end
      end
      let vn_new = max(min(vn_new, $vn + 0.2), $vn - 0.2)
      let vp_new = max(min(vp_new, $vp + 0.2), $vp - 0.2)
      let vn_new = max(min(vn_new, $vdd_v), 0.4)
      let vp_new = max(min(vp_new, $vdd_v - 0.2), 0)
      set vn_old = $vn
      set vp_old = $vp
      set fn_old = $fn
      set fp_old = $fp
      set vn = $&vn_new
      set vp = $&vp_new
    end
  end
end
echo "tune_steps = $steps"
echo "vdeg_v = $vn"
echo "vdegp_v = $vp"
if $tuned = 0
  echo "error: Gm tuning stopped after $steps steps at $gm_reached S, pair share $share"
end

* GM
alter @vdeg[dc] = $vn
alter @vdegp[dc] = $vp
ac lin 1 100k 100k
let gm = real((i(voutp) - i(voutn))/2)*1e6
echo "gm_us = $&gm"
echo "gm_nmos_share = $share"

* SUPPLY AT COMMON MODE
op
let idd = -i(vsupply)*1e6
let ibench = -i(vbench)*1e6
let iout_cm = (i(voutp) + i(voutn))*1e6
let ip_n = @m.xdut.xm5.msky130_fd_pr__nfet_01v8[id]*1e6
let ip_p = -@m.xdut.xm11.msky130_fd_pr__pfet_01v8[id]*1e6
echo "idd_ua = $&idd"
echo "ibench_ua = $&ibench"
echo "iout_cm_ua = $&iout_cm"
echo "ip_nmos_ua = $&ip_n"
echo "ip_pmos_ua = $&ip_p"

* OUTPUT CONDUCTANCE
* One side's equivalent, from +/-1 mV on each output with the inputs at
* common mode; the bench sources hide it from every other figure.
alter @voutp[dc] = 0.901
alter @voutn[dc] = 0.899
op
let ihigh = (i(voutp) - i(voutn))/2
set ihigh = $&ihigh
alter @voutp[dc] = 0.899
alter @voutn[dc] = 0.901
op
let gout = -($ihigh - (i(voutp) - i(voutn))/2)/0.002*1e6
echo "gout_us = $&gout"
alter @voutp[dc] = 0.9
alter @voutn[dc] = 0.9

* HEADROOM AT TROUGH AND PEAK
* Tails only for the figure the study asks for; the pair's own margin is
* printed beside it because the PMOS pair shares the same supply stack.
set trough_pass = 1
set tail_name = headroom_trough_v
set pair_name = headroom_pair_trough_v
set vin_a = 0.85
set vin_b = 0.95
repeat 2
  alter @vinp[dc] = $vin_a
  alter @vinn[dc] = $vin_b
  op
  let tail = @m.xdut.xm5.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm5.msky130_fd_pr__nfet_01v8[vdsat]
  let t = @m.xdut.xm6.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm6.msky130_fd_pr__nfet_01v8[vdsat]
  if t < tail
    let tail = t
  end
  let t = abs(@m.xdut.xm11.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm11.msky130_fd_pr__pfet_01v8[vdsat])
  if t < tail
    let tail = t
  end
  let t = abs(@m.xdut.xm12.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm12.msky130_fd_pr__pfet_01v8[vdsat])
  if t < tail
    let tail = t
  end
  let pair = @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let t = @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  if t < pair
    let pair = t
  end
  let t = abs(@m.xdut.xm7.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm7.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  if t < pair
    let pair = t
  end
  let t = abs(@m.xdut.xm8.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm8.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  if t < pair
    let pair = t
  end
  echo "$tail_name = $&tail"
  echo "$pair_name = $&pair"
  if $trough_pass = 1
    let source_n = v(xdut.snp)
    let source_p = v(xdut.spn)
    echo "vsource_v = $&source_n"
    echo "vsource_pmos_v = $&source_p"
  end
  set trough_pass = 0
  set tail_name = headroom_peak_v
  set pair_name = headroom_pair_peak_v
  set vin_a = 0.95
  set vin_b = 0.85
end
alter @vinp[dc] = 0.9
alter @vinn[dc] = 0.9

* HD3
* Eight periods in 16384 points after one period of settling, so the FFT
* is coherent with no padding.
set hd3_step = 4.8828125e-9
set hd3_label = hd3_db
repeat 2
  let tstart = 10e-6 + $hd3_step
  set tstart = $&tstart
  tran $hd3_step 90e-6 $tstart $hd3_step
  let iod = (i(voutp) - i(voutn))/2
  linearize iod
  set specwindow=none
  fft iod
  let df = frequency[1] - frequency[0]
  let k1 = floor(100e3/df + 0.5)
  let k3 = floor(300e3/df + 0.5)
  set k1 = $&k1
  set k3 = $&k3
  let hd3 = db(mag(iod[$k3])/mag(iod[$k1]))
  echo "$hd3_label = $&hd3"
  set hd3_step = 2.44140625e-9
  set hd3_label = hd3_half_step_db
  destroy all
end
.endc
.end
