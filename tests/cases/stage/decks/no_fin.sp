slowed deck case: the signal frequency set in the source alone
.param vpk=0.1
vinp inp 0 dc 0 ac 0.5 sin(0 {vpk/2} {fin})
rload inp 0 1k
.control
ac lin 1 100k 100k
.endc
.end
