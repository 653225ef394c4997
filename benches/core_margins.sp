ota_degen_core: operating point of every device at the input trough and peak, Gm tuned to 100 uS, for the schematic and the extracted netlist

*-----------------------------------------------------------------
* OPTIONS
*-----------------------------------------------------------------
.param ip=4.6u
.option reltol=1e-5 abstol=1e-15 vntol=1e-9
* KLU factors the extracted netlist two to three times faster than Sparse. At its
* default pivot ratio a transient there stops within its first nanoseconds; at 0.1
* it runs, and gives Sparse's figures where doc/ci_time.md compares the two.
.option klu pivrel=0.1

*-----------------------------------------------------------------
* FORCE
*-----------------------------------------------------------------
vsupply vdd 0 {vdd}
vbench vddbench 0 {vdd}
vcm cm 0 0.9
vinp inp cm dc 0 ac 0.5
vinn inn cm dc 0 ac -0.5
vop outp 0 0.9
von outn 0 0.9
vdeg vdeg 0 1.2

* follower source bias, one finger group of the cell's follower sources
ipref vbp 0 {ip}
xpref vbp vbp vddbench vddbench sky130_fd_pr__pfet_01v8 w=6 l=9 nf=3

*-----------------------------------------------------------------
* DUT
*-----------------------------------------------------------------
xdut inp inn outp outn vdeg vbp vdd 0 ota_degen_core

*-----------------------------------------------------------------
* MEASURES
*-----------------------------------------------------------------
* ngspice prints V_DS, V_dsat and I_D of every device under a line '==== trough' or
* '==== peak'. benches/core_margins.tcl reads them, as the extracted devices carry
* no names that a probe could use.

*-----------------------------------------------------------------
* CONTROL
*-----------------------------------------------------------------
.control
set num_threads=1
let low = 0.3
let high = @vsupply[dc]
let vmid = high
let gm = 0
let steps = 0
* results live in the constant plot, as destroy all removes each analysis plot
let gm_us = 0
while steps < 40
  let vmid = (low + high)/2
  alter vdeg dc = $&vmid
  ac lin 1 100k 100k
  let gm = real(i(vop) - i(von))/2
  destroy all
  let steps = steps + 1
  if abs(gm - 100e-6) < 1e-8
    break
  end
  if gm > 100e-6
    let high = vmid
  else
    let low = vmid
  end
end
alter vdeg dc = $&vmid
let gm_us = gm*1e6
op
let idd_ua = -i(vsupply)*1e6
echo "vdeg_v = $&vmid"
echo "gm_us = $&gm_us"
echo "idd_ua = $&idd_ua"
destroy all
set width=1000

* trough
alter vinp dc = -0.05
alter vinn dc = 0.05
op
echo "==== trough"
show all : vds vdsat id
destroy all

* peak
alter vinp dc = 0.05
alter vinn dc = -0.05
op
echo "==== peak"
show all : vds vdsat id
.endc
.end
