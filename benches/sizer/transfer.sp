sizer bench: DC transfer of a sized transconductor over +/- vpk, outputs held

*-----------------------------------------------------------------
* OPTIONS
*-----------------------------------------------------------------
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

*-----------------------------------------------------------------
* FORCE
*-----------------------------------------------------------------
vcm cm 0 {vcm}
vd dv 0 dc 0
einp inp cm dv 0 0.5
einn inn cm dv 0 -0.5
.csparam peak={vpk}
vop outp 0 {vdrain}
von outn 0 {vdrain}

*-----------------------------------------------------------------
* DUT
*-----------------------------------------------------------------
* the filled template, included by the runner, places xdut and its bias

*-----------------------------------------------------------------
* MEASURES
*-----------------------------------------------------------------
* The output current at 41 even steps of dV from -vpk to vpk goes to transfer.txt
* as dV and current columns, for a fit outside ngspice.

*-----------------------------------------------------------------
* CONTROL
*-----------------------------------------------------------------
.control
set num_threads=1
let steps = 40
let vstep = 2*peak/steps
let low = -peak
dc vd $&low $&peak $&vstep
let io = (i(vop) - i(von))/2
wrdata transfer.txt io
let points = length(io)
echo "transfer_points = $&points"
.endc
.end
