nfet_03v3_nvt W 1.8 L 0.9 in deep triode (mu Cox, V_T, dV_T/dV_SB) and the nfet_01v8 W 160 L 1 follower's gain at 4.6 uA
* The make target puts the .lib line of the tt corner after the title.
.temp 27
vs s 0 0.34
vd d s 0.01
vg g 0 0.8
xm d g s 0 sky130_fd_pr__nfet_03v3_nvt w=1.8 l=0.9

* follower as in the cell, its drain at the feedback gate's 0.73 V
vfd fd 0 0.73
vfg fg 0 0.9
ifs fs 0 4.6u
xf fd fg fs 0 sky130_fd_pr__nfet_01v8 w=160 l=1 nf=80

.control
set num_threads=1
* results live in the constant plot, which outlasts each dc plot
let vt_low = 0
let vt_high = 0
let follower_gain = 0

* two gate voltages 0.3 V apart, 10 mV across the channel
dc vg 0.5 1.1 0.01
let g = -i(vd)/0.01
let slope = (g[40] - g[10])/0.3
let mu_cox = slope*0.9/1.8*1e6
let vt_v = 0.6 - g[10]/slope - 0.34
let r_at_0p80_ohm = 1/g[30]
echo "mu_cox_ua_v2 = $&mu_cox"
echo "vt_v = $&vt_v"
echo "r_at_0p80_ohm = $&r_at_0p80_ohm"

* body effect from the threshold 50 mV either side of 0.34 V
alter vs dc = 0.29
dc vg 0.5 1.1 0.01
let g = -i(vd)/0.01
let vt_low = 0.6 - g[10]/((g[40] - g[10])/0.3) - 0.29
alter vs dc = 0.39
dc vg 0.5 1.1 0.01
let g = -i(vd)/0.01
let vt_high = 0.6 - g[10]/((g[40] - g[10])/0.3) - 0.39
let eta = (vt_high - vt_low)/0.1
echo "eta = $&eta"

* follower gain over the input's 100 mV swing
dc vfg 0.85 0.95 0.01
let follower_gain = (v(fs)[10] - v(fs)[0])/0.1
echo "follower_gain = $&follower_gain"
.endc
.end
