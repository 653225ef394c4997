adapted deck case: no vbp diode
.param ip=4.6u vpk=0.1
ipref vbp 0 {ip}
* no diode
vinp inp 0 dc 0 ac 0.5 sin(0 {vpk/2} 100k)
rload inp 0 1k
.control
let target = 100e-6
op
.endc
.end
