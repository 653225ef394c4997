one nfet_01v8 at a given width, finger count, gate and drain: its drain current and gm

*-----------------------------------------------------------------
* FORCE
*-----------------------------------------------------------------
vgate g 0 {vgs}
vdrain d 0 {vds}

*-----------------------------------------------------------------
* DUT
*-----------------------------------------------------------------
xm d g 0 0 sky130_fd_pr__nfet_01v8 w={w} l={l} nf={nf}

*-----------------------------------------------------------------
* CONTROL
*-----------------------------------------------------------------
.control
set num_threads=1
op
let value = @m.xm.msky130_fd_pr__nfet_01v8[id]
echo "id = $&value"
let value = @m.xm.msky130_fd_pr__nfet_01v8[gm]
echo "gm = $&value"
.endc
.end
