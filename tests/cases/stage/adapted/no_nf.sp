adapted deck case: the vbp diode without its finger count
.param ip=4.6u vpk=0.1
ipref vbp 0 {ip}
xpref vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=9
vinp inp 0 dc 0 ac 0.5 sin(0 {vpk/2} 100k)
rload inp 0 1k
.control
let target = 100e-6
op
.endc
.end
