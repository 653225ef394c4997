differential_ota: the differential OTA of the chapter's figure 2.12 at its own sizes, gain and -3 dB frequency

*-----------------------------------------------------------------
* OPTIONS
*-----------------------------------------------------------------
* The chapter's 10/6 pfets need |V_GS| near 3.2 V at 200 uA at tt, so its circuit
* cannot run from the kit's 1.8 V. The bench supply is 5 V, beyond the rating of the
* 1.8 V devices, and the figures are the models' extrapolation there.
* vcm puts the pair's sources near M5's gate level, so M6 copies 2 I_p closely.
.param supply=5.0 vcm=2.0 ip=200u cload=1p
.option reltol=1e-5 abstol=1e-15 vntol=1e-9

*-----------------------------------------------------------------
* FORCE
*-----------------------------------------------------------------
vsupply vdd 0 {supply}
vcm cm 0 {vcm}

* inputs at vcm +- dV/2
vac dv 0 dc 0 ac 1
einp inp cm dv 0 0.5
einn inn cm dv 0 -0.5

* I_p into the M7 branch and 2 I_p into the tail mirror
ipbias bias 0 {ip}
iptail vdd ref {2*ip}

* Bench-side common-mode feedback, outside the chapter's devices. An ideal amplifier
* drives the load gates with M7's diode voltage plus 10 times the outputs' mean less
* that voltage, so the outputs sit at M7's level and M3 and M4 work at M7's V_DS. The
* differential signal does not reach it.
bcmfb gate 0 v = v(bias) + 10*((v(outp) + v(outn))/2 - v(bias))

*-----------------------------------------------------------------
* DUT
*-----------------------------------------------------------------
* M1 drives outn and M2 outp, so v(outp) - v(outn) follows dV = v(inp) - v(inn)
xm1 outn inp s 0 sky130_fd_pr__nfet_01v8 w=50 l=6 nf=10
xm2 outp inn s 0 sky130_fd_pr__nfet_01v8 w=50 l=6 nf=10
xm3 outn gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=6 nf=2
xm4 outp gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=6 nf=2
xm7 bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=6 nf=2
xm5 ref ref 0 0 sky130_fd_pr__nfet_01v8 w=200 l=6 nf=40
xm6 s ref 0 0 sky130_fd_pr__nfet_01v8 w=200 l=6 nf=40
cload outp outn {cload}

*-----------------------------------------------------------------
* MEASURES
*-----------------------------------------------------------------
* gain_db at 1 Hz and f3db_khz from v(outp) - v(outn) per volt of dV. cmfb_mv is the
* bench's correction on the load gates at the operating point, sat_mN_mv is V_DS -
* V_DSAT of each device there, and cp_ff one output's own capacitance (cdd + cgdo +
* capbd of M1 and M3).

*-----------------------------------------------------------------
* CONTROL
*-----------------------------------------------------------------
.control
set num_threads=1
* figures live in the constant plot, which outlasts each analysis
let a_low = 0
let f_cut = -1

* operating point
op
let level = v(bias)
let output_cm = (v(outp) + v(outn))/2
let cmfb_mv = (v(gate) - v(bias))*1e3
let supply_v = @vsupply[dc]
let cload_pf = @cload[capacitance]*1e12
let tail_ua = @m.xm6.msky130_fd_pr__nfet_01v8[id]*1e6
let gm_us = @m.xm1.msky130_fd_pr__nfet_01v8[gm]*1e6
let gds_pair_us = @m.xm1.msky130_fd_pr__nfet_01v8[gds]*1e6
let gds_load_us = @m.xm3.msky130_fd_pr__pfet_01v8[gds]*1e6
let cp_pair = @m.xm1.msky130_fd_pr__nfet_01v8[cdd] + @m.xm1.msky130_fd_pr__nfet_01v8[cgdo] + @m.xm1.msky130_fd_pr__nfet_01v8[capbd]
let cp_load = @m.xm3.msky130_fd_pr__pfet_01v8[cdd] + @m.xm3.msky130_fd_pr__pfet_01v8[cgdo] + @m.xm3.msky130_fd_pr__pfet_01v8[capbd]
let cp_ff = (cp_pair + cp_load)*1e15
let sat_m1_mv = (@m.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xm1.msky130_fd_pr__nfet_01v8[vdsat])*1e3
let sat_m2_mv = (@m.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xm2.msky130_fd_pr__nfet_01v8[vdsat])*1e3
let sat_m3_mv = (@m.xm3.msky130_fd_pr__pfet_01v8[vds] - @m.xm3.msky130_fd_pr__pfet_01v8[vdsat])*1e3
let sat_m4_mv = (@m.xm4.msky130_fd_pr__pfet_01v8[vds] - @m.xm4.msky130_fd_pr__pfet_01v8[vdsat])*1e3
let sat_m5_mv = (@m.xm5.msky130_fd_pr__nfet_01v8[vds] - @m.xm5.msky130_fd_pr__nfet_01v8[vdsat])*1e3
let sat_m6_mv = (@m.xm6.msky130_fd_pr__nfet_01v8[vds] - @m.xm6.msky130_fd_pr__nfet_01v8[vdsat])*1e3
let sat_m7_mv = (@m.xm7.msky130_fd_pr__pfet_01v8[vds] - @m.xm7.msky130_fd_pr__pfet_01v8[vdsat])*1e3
let sat_least_mv = min(min(min(sat_m1_mv, sat_m2_mv), min(sat_m3_mv, sat_m4_mv)), min(min(sat_m5_mv, sat_m6_mv), sat_m7_mv))
echo "level_v = $&level"
echo "output_cm_v = $&output_cm"
echo "cmfb_mv = $&cmfb_mv"
echo "supply_v = $&supply_v"
echo "cload_pf = $&cload_pf"
echo "tail_ua = $&tail_ua"
echo "sat_m1_mv = $&sat_m1_mv"
echo "sat_m2_mv = $&sat_m2_mv"
echo "sat_m3_mv = $&sat_m3_mv"
echo "sat_m4_mv = $&sat_m4_mv"
echo "sat_m5_mv = $&sat_m5_mv"
echo "sat_m6_mv = $&sat_m6_mv"
echo "sat_m7_mv = $&sat_m7_mv"
echo "gm_us = $&gm_us"
echo "gds_pair_us = $&gds_pair_us"
echo "gds_load_us = $&gds_load_us"
echo "cp_ff = $&cp_ff"
if sat_least_mv < 0
  echo "error: a device of the differential OTA is out of saturation at the operating point"
end

* gain and -3 dB frequency
ac dec 20 1 100meg
let gain = db(v(outp) - v(outn))
meas ac a_low find gain at=1
let a_cut = a_low - 3
meas ac f_cut when gain=a_cut fall=1
if f_cut > 0
  let f3db_khz = f_cut/1e3
  echo "gain_db = $&a_low"
  echo "f3db_khz = $&f3db_khz"
else
  echo "error: the gain of the differential OTA does not fall by 3 dB below 100 MHz"
end

.endc
.end
