stand-in deck with two klu lines
.option reltol=1e-5 abstol=1e-15 vntol=1e-9
.option klu pivrel=0.1
.option klu pivrel=0.01
.end
