slowed deck case: a transient stop written for 100 kHz
.param vpk=0.1 fin=100k
vinp inp 0 dc 0 ac 0.5 sin(0 {vpk/2} {fin})
rload inp 0 1k
.control
ac lin 1 100k 100k
let period = 1/100k
.endc
.end
