compare test case: a bench that prints Gm and no HD3
rload 1 0 1k
.control
op
echo "gm_us = 100"
.endc
.end
