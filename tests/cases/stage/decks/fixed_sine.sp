slowed deck case: a sine source at a written frequency
.param vpk=0.1 fin=100k
vinp inp 0 dc 0 ac 0.5 sin(0 {vpk/2} 100k)
rload inp 0 1k
.control
ac lin 1 100k 100k
.endc
.end
