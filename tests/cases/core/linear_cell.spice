* A linear stand-in for ota_degen_core: 5 kOhm from each input to its output
* gives exactly 100 uS and no harmonics, so the HD3 bench reads its own floor.
* The gate and bias ports go to 1 MOhm loads so that no node floats.
.subckt ota_degen_core inp inn outp outn vdeg vbp vdd vss
rp inp outp 5k
rn inn outn 5k
rdeg vdeg vss 1meg
rbias vbp vss 1meg
rsupply vdd vss 1meg
.ends
