stand-in deck that asks for KLU a second time under another spelling
.option reltol=1e-5 abstol=1e-15 vntol=1e-9
.option klu pivrel=0.1
.options KLU
.end
