sizer bench: Gm, output offset and HD3 of a sized transconductor, outputs held

*-----------------------------------------------------------------
* OPTIONS
*-----------------------------------------------------------------
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

*-----------------------------------------------------------------
* FORCE
*-----------------------------------------------------------------
* dV on one source, split evenly about the common mode
vcm cm 0 {vcm}
vd dv 0 dc 0 ac 1 sin(0 {vpk} {fin})
einp inp cm dv 0 0.5
einn inn cm dv 0 -0.5
vop outp 0 {vdrain}
von outn 0 {vdrain}

*-----------------------------------------------------------------
* DUT
*-----------------------------------------------------------------
* the filled template, included by the runner, places xdut and its bias

*-----------------------------------------------------------------
* MEASURES
*-----------------------------------------------------------------
* The output current is half the difference of the currents into vop and von, so
* a common-mode current drops out. Gm comes from .ac at the signal frequency and
* keeps its sign. The offset is the input that nulls the output current at the
* operating point, to first order. One period settles, then one period of 256
* points goes to the FFT, so the fundamental falls in bin 1 and the third
* harmonic in bin 3.

*-----------------------------------------------------------------
* CONTROL
*-----------------------------------------------------------------
.control
set num_threads=1
let points = 256
let fin = @vd[sin][2]
let vpk = @vd[sin][1]
let io_dc = 0
let gm = 0

op
let io_dc = (i(vop) - i(von))/2
destroy all

ac lin 1 $&fin $&fin
let gm = real(i(vop) - i(von))/2
destroy all
if gm = 0
  echo "error: no Gm at the operating point"
else
  let offset_mv = -io_dc/gm*1e3
  let gm_us = gm*1e6
  echo "gm_us = $&gm_us"
  let io_dc_ua = io_dc*1e6
  echo "io_dc_ua = $&io_dc_ua"
  echo "offset_mv = $&offset_mv"
end

let step = 1/(fin*points)
let start = 1/fin
let stop = start + 1/fin - step
set specwindow=none
tran $&step $&stop $&start $&step
let io = (i(vop) - i(von))/2
linearize io
let samples = length(io)
if samples = points
  fft io
  let fundamental = mag(io[1])
  let third = mag(io[3])
  let hd3_db = db(third/fundamental)
  let fundamental_ua = fundamental*1e6
  let amplitude_mv = vpk*1e3
  echo "amplitude_mv = $&amplitude_mv"
  echo "fundamental_ua = $&fundamental_ua"
  echo "hd3_db = $&hd3_db"
else
  echo "error: the FFT takes $&samples points, not one period of $&points"
end
.endc
.end
