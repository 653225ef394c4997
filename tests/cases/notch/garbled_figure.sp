notch test case: a transfer bench whose point count is garbled
vd 1 0 dc 0
rload 1 0 1k
.control
dc vd -0.1 0.1 0.1
let io = i(vd)
wrdata transfer.txt io
echo "transfer_points = 3l"
.endc
.end
