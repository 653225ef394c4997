compare test case: a bench whose analysis names a source that is not there
rload 1 0 1k
.control
dc vnone 0 1 0.1
quit 1
.endc
.end
