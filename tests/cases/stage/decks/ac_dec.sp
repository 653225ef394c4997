slowed deck case: an ac sweep over a decade
.param vpk=0.1 fin=100k
vinp inp 0 dc 0 ac 0.5 sin(0 {vpk/2} {fin})
rload inp 0 1k
.control
ac dec 1 100k 1meg
.endc
.end
