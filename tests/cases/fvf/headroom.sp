ota_degen_core: V_DS, gm and I_D of every device outside the string at one input, vdeg given

*-----------------------------------------------------------------
* OPTIONS
*-----------------------------------------------------------------
.param ip=4.6u vdg=0.767 dvin=0.1
.option reltol=1e-6 abstol=1e-15 vntol=1e-10

*-----------------------------------------------------------------
* FORCE
*-----------------------------------------------------------------
vsupply vdd 0 {vdd}
vbench vddbench 0 {vdd}
vinp inp 0 {0.9 + dvin/2}
vinn inn 0 {0.9 - dvin/2}
vop outp 0 0.9
von outn 0 0.9
vdeg vdeg 0 {vdg}
ipref vbp 0 {ip}
xpref vbp vbp vddbench vddbench sky130_fd_pr__pfet_01v8 w=6 l=9 nf=3

*-----------------------------------------------------------------
* DUT
*-----------------------------------------------------------------
xdut inp inn outp outn vdeg vbp vdd 0 ota_degen_core

*-----------------------------------------------------------------
* CONTROL
*-----------------------------------------------------------------
.control
set num_threads=1
op
let value = @m.xdut.xm1a.msky130_fd_pr__nfet_01v8[vds]
echo "xm1a_vds = $&value"
let value = @m.xdut.xm1a.msky130_fd_pr__nfet_01v8[gm]
echo "xm1a_gm = $&value"
let value = @m.xdut.xm1a.msky130_fd_pr__nfet_01v8[id]
echo "xm1a_id = $&value"
let value = @m.xdut.xm1b.msky130_fd_pr__nfet_01v8[vds]
echo "xm1b_vds = $&value"
let value = @m.xdut.xm1b.msky130_fd_pr__nfet_01v8[gm]
echo "xm1b_gm = $&value"
let value = @m.xdut.xm1b.msky130_fd_pr__nfet_01v8[id]
echo "xm1b_id = $&value"
let value = @m.xdut.xiba.msky130_fd_pr__pfet_01v8[vds]
echo "xiba_vds = $&value"
let value = @m.xdut.xiba.msky130_fd_pr__pfet_01v8[gm]
echo "xiba_gm = $&value"
let value = @m.xdut.xiba.msky130_fd_pr__pfet_01v8[id]
echo "xiba_id = $&value"
let value = @m.xdut.xibb.msky130_fd_pr__pfet_01v8[vds]
echo "xibb_vds = $&value"
let value = @m.xdut.xibb.msky130_fd_pr__pfet_01v8[gm]
echo "xibb_gm = $&value"
let value = @m.xdut.xibb.msky130_fd_pr__pfet_01v8[id]
echo "xibb_id = $&value"
let value = @m.xdut.xm2a.msky130_fd_pr__nfet_01v8[vds]
echo "xm2a_vds = $&value"
let value = @m.xdut.xm2a.msky130_fd_pr__nfet_01v8[gm]
echo "xm2a_gm = $&value"
let value = @m.xdut.xm2a.msky130_fd_pr__nfet_01v8[id]
echo "xm2a_id = $&value"
let value = @m.xdut.xm2b.msky130_fd_pr__nfet_01v8[vds]
echo "xm2b_vds = $&value"
let value = @m.xdut.xm2b.msky130_fd_pr__nfet_01v8[gm]
echo "xm2b_gm = $&value"
let value = @m.xdut.xm2b.msky130_fd_pr__nfet_01v8[id]
echo "xm2b_id = $&value"
let value = @m.xdut.xm3a.msky130_fd_pr__nfet_01v8[vds]
echo "xm3a_vds = $&value"
let value = @m.xdut.xm3a.msky130_fd_pr__nfet_01v8[gm]
echo "xm3a_gm = $&value"
let value = @m.xdut.xm3a.msky130_fd_pr__nfet_01v8[id]
echo "xm3a_id = $&value"
let value = @m.xdut.xm3b.msky130_fd_pr__nfet_01v8[vds]
echo "xm3b_vds = $&value"
let value = @m.xdut.xm3b.msky130_fd_pr__nfet_01v8[gm]
echo "xm3b_gm = $&value"
let value = @m.xdut.xm3b.msky130_fd_pr__nfet_01v8[id]
echo "xm3b_id = $&value"
let value = @m.xdut.xloadp.msky130_fd_pr__pfet_01v8[vds]
echo "xloadp_vds = $&value"
let value = @m.xdut.xloadp.msky130_fd_pr__pfet_01v8[gm]
echo "xloadp_gm = $&value"
let value = @m.xdut.xloadp.msky130_fd_pr__pfet_01v8[id]
echo "xloadp_id = $&value"
let value = @m.xdut.xloadn.msky130_fd_pr__pfet_01v8[vds]
echo "xloadn_vds = $&value"
let value = @m.xdut.xloadn.msky130_fd_pr__pfet_01v8[gm]
echo "xloadn_gm = $&value"
let value = @m.xdut.xloadn.msky130_fd_pr__pfet_01v8[id]
echo "xloadn_id = $&value"
.endc
.end
