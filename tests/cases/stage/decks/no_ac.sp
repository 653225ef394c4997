slowed deck case: no ac sweep
.param vpk=0.1 fin=100k
vinp inp 0 dc 0 ac 0.5 sin(0 {vpk/2} {fin})
rload inp 0 1k
.control
op
.endc
.end
