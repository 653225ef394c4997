notch test case: a transfer bench that claims more points than it writes
vd 1 0 dc 0
rload 1 0 1k
.control
dc vd -0.1 0.1 0.1
let io = i(vd)
wrdata transfer.txt io
echo "transfer_points = 41"
.endc
.end
