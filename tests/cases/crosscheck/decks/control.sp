stand-in deck that asks for KLU again inside its control section
.option reltol=1e-5 abstol=1e-15 vntol=1e-9
.option klu pivrel=0.1
.control
option klu
.endc
.end
