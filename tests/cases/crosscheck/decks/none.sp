stand-in deck without a klu line
.option reltol=1e-5 abstol=1e-15 vntol=1e-9
.end
