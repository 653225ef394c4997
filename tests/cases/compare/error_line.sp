compare test case: a bench that prints a figure and then an error line
rload 1 0 1k
.control
op
echo "gm_us = 100"
echo "error: the bench could not tune"
.endc
.end
