.subckt fukat_header vdda en vout vssa

* DRIVER
XDRIVEP gate en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDRIVEN gate en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channel for low leakage at ff_hot

* SWITCH
XHEADER vout gate vdda vdda sky130_fd_pr__pfet_01v8_hvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ about 100 ohm on, tens of pA off

* Hold the rail at vssa while off, so the domain never floats up on the header leakage.
XPULLDOWN vout gate vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends
