* a device with a model that does not exist
Vsupply top 0 1.8
XM1 top top 0 0 nokit_nfet w=1 l=1
.end
