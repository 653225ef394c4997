simple_ota: the single-output OTA of the chapter's figure 2.2 at its own sizes, gain, -3 dB frequency and input range

*-----------------------------------------------------------------
* OPTIONS
*-----------------------------------------------------------------
* The chapter's 10/6 pfets need |V_GS| near 2.5 V at 100 uA and 3.2 V at 200 uA at tt,
* so its circuit cannot run from the kit's 1.8 V. The bench supply is 5 V, beyond the
* rating of the 1.8 V devices, and the figures are the models' extrapolation there.
* vcm puts the pair's sources near M5's gate level, so M6 copies I_P closely.
.param supply=5.0 vcm=1.85 ip=200u cload=1p
.option reltol=1e-5 abstol=1e-15 vntol=1e-9

*-----------------------------------------------------------------
* FORCE
*-----------------------------------------------------------------
vsupply vdd 0 {supply}
vcm cm 0 {vcm}

* inputs at vcm +- dV/2, one pair for the .ac copy and one for the held copy
vac dvac 0 dc 0 ac 1
eacp inp_ac cm dvac 0 0.5
eacn inn_ac cm dvac 0 -0.5
vdc dvdc 0 dc 0
edcp inp_dc cm dvdc 0 0.5
edcn inn_dc cm dvdc 0 -0.5

* I_P into each copy's tail mirror
ipac vdd ref_ac {ip}
ipdc vdd ref_dc {ip}

* output load of the .ac copy, and the source that holds the other copy's output
cload out_ac 0 {cload}
vhold out_dc 0 0

*-----------------------------------------------------------------
* DUT
*-----------------------------------------------------------------
* M1 on the mirror's diode side, so the output current is I_D1 - I_D2 for dV = v(inp) - v(inn)
.subckt simple_ota inp inn out ref vdd
xm1 a inp s 0 sky130_fd_pr__nfet_01v8 w=50 l=6 nf=10
xm2 out inn s 0 sky130_fd_pr__nfet_01v8 w=50 l=6 nf=10
xm3 a a vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=6 nf=2
xm4 out a vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=6 nf=2
xm5 ref ref 0 0 sky130_fd_pr__nfet_01v8 w=100 l=6 nf=20
xm6 s ref 0 0 sky130_fd_pr__nfet_01v8 w=100 l=6 nf=20
.ends

xac inp_ac inn_ac out_ac ref_ac vdd simple_ota
xdc inp_dc inn_dc out_dc ref_dc vdd simple_ota

*-----------------------------------------------------------------
* MEASURES
*-----------------------------------------------------------------
* gain_db at 1 Hz and f3db_khz from v(out_ac) per volt of dV. range_mv is the dV at
* which the held output's current first reaches 99 % of I_P going up from zero, and
* range_back_mv the same going down, with the sign dropped. The output is held at the
* diode level v(a) of the operating point, where M4 works at M3's own V_DS.
* sat_mN_mv is V_DS - V_DSAT of each device of the .ac copy at the operating point,
* and cp_ff the output node's own capacitance (cdd + cgdo + capbd of M2 and M4).

*-----------------------------------------------------------------
* CONTROL
*-----------------------------------------------------------------
.control
set num_threads=1
* figures live in the constant plot, which outlasts each analysis
let level = 0
let i_edge = 0
let a_low = 0
let f_cut = -1
let up = -1
let down = 1

* operating point
op
let level = v(xac.a)
let i_edge = 0.99*@ipdc[dc]
let supply_v = @vsupply[dc]
let cload_pf = @cload[capacitance]*1e12
let tail_ua = @m.xac.xm6.msky130_fd_pr__nfet_01v8[id]*1e6
let gm_us = @m.xac.xm1.msky130_fd_pr__nfet_01v8[gm]*1e6
let gds_pair_us = @m.xac.xm2.msky130_fd_pr__nfet_01v8[gds]*1e6
let gds_load_us = @m.xac.xm4.msky130_fd_pr__pfet_01v8[gds]*1e6
let cp_pair = @m.xac.xm2.msky130_fd_pr__nfet_01v8[cdd] + @m.xac.xm2.msky130_fd_pr__nfet_01v8[cgdo] + @m.xac.xm2.msky130_fd_pr__nfet_01v8[capbd]
let cp_load = @m.xac.xm4.msky130_fd_pr__pfet_01v8[cdd] + @m.xac.xm4.msky130_fd_pr__pfet_01v8[cgdo] + @m.xac.xm4.msky130_fd_pr__pfet_01v8[capbd]
let cp_ff = (cp_pair + cp_load)*1e15
let sat_m1_mv = (@m.xac.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xac.xm1.msky130_fd_pr__nfet_01v8[vdsat])*1e3
let sat_m2_mv = (@m.xac.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xac.xm2.msky130_fd_pr__nfet_01v8[vdsat])*1e3
let sat_m3_mv = (@m.xac.xm3.msky130_fd_pr__pfet_01v8[vds] - @m.xac.xm3.msky130_fd_pr__pfet_01v8[vdsat])*1e3
let sat_m4_mv = (@m.xac.xm4.msky130_fd_pr__pfet_01v8[vds] - @m.xac.xm4.msky130_fd_pr__pfet_01v8[vdsat])*1e3
let sat_m5_mv = (@m.xac.xm5.msky130_fd_pr__nfet_01v8[vds] - @m.xac.xm5.msky130_fd_pr__nfet_01v8[vdsat])*1e3
let sat_m6_mv = (@m.xac.xm6.msky130_fd_pr__nfet_01v8[vds] - @m.xac.xm6.msky130_fd_pr__nfet_01v8[vdsat])*1e3
let sat_least_mv = min(min(min(sat_m1_mv, sat_m2_mv), min(sat_m3_mv, sat_m4_mv)), min(sat_m5_mv, sat_m6_mv))
echo "level_v = $&level"
echo "supply_v = $&supply_v"
echo "cload_pf = $&cload_pf"
echo "tail_ua = $&tail_ua"
echo "sat_m1_mv = $&sat_m1_mv"
echo "sat_m2_mv = $&sat_m2_mv"
echo "sat_m3_mv = $&sat_m3_mv"
echo "sat_m4_mv = $&sat_m4_mv"
echo "sat_m5_mv = $&sat_m5_mv"
echo "sat_m6_mv = $&sat_m6_mv"
echo "gm_us = $&gm_us"
echo "gds_pair_us = $&gds_pair_us"
echo "gds_load_us = $&gds_load_us"
echo "cp_ff = $&cp_ff"
if sat_least_mv < 0
  echo "error: a device of the simple OTA is out of saturation at the operating point"
end

* gain and -3 dB frequency
ac dec 20 1 100meg
let gain = db(v(out_ac))
meas ac a_low find gain at=1
let a_cut = a_low - 3
meas ac f_cut when gain=a_cut fall=1
if f_cut > 0
  let f3db_khz = f_cut/1e3
  echo "gain_db = $&a_low"
  echo "f3db_khz = $&f3db_khz"
else
  echo "error: the gain of the simple OTA does not fall by 3 dB below 100 MHz"
end

* input range, output held at the diode level
alter vhold dc = $&level
dc vdc 0 1.2 5m
meas dc up when i(vhold)=i_edge cross=1
dc vdc 0 -1.2 -5m
meas dc down when i(vhold)=-i_edge cross=1
if up > 0
  let range_mv = up*1e3
  echo "range_mv = $&range_mv"
else
  echo "error: the held output current stays below 99 % of I_P up to dV = 1.2 V"
end
if down < 0
  let range_back_mv = -down*1e3
  echo "range_back_mv = $&range_back_mv"
else
  echo "error: the held output current stays above -99 % of I_P down to dV = -1.2 V"
end
.endc
.end
