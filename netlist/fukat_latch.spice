.subckt fukat_latch vdda vdd_lat vssa en_lat strobe inp inn outp outn

* CLOCK GATE
* The NAND runs on vdda, not vdd_lat, so that reset stays high and the reset devices hold both
* outputs low while en_lat is low, even with vdd_lat at 0 V.
XGATE_PSTROBE reset strobe vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; drives about 6 fF
XGATE_PENABLE reset en_lat vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XGATE_NSTROBE reset strobe stack vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XGATE_NENABLE stack en_lat vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* TAIL
XTAIL tail reset vdd_lat vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; switch, l=0.25 leaks far less than l=0.15 at ff_hot

* INPUT PAIR
* Short L on purpose. The preamp holds the gates only about one diode Vsg below vdd_lat, and the
* threshold of pfet_01v8 falls steeply below l=0.35, so the pair still carries microamps there.
XINP drainn inp tail vdda sky130_fd_pr__pfet_01v8 w=24 l=0.2 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; 4.8 um2 for offset
XINN drainp inn tail vdda sky130_fd_pr__pfet_01v8 w=24 l=0.2 ad=6.96 as=6.96 pd=48.58 ps=48.58

* CROSS-COUPLED INVERTERS
XCROSSPP outp outn drainp vdda sky130_fd_pr__pfet_01v8 w=1.3 l=0.25 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; short L against the body effect, w clear of bin edges
XCROSSPN outn outp drainn vdda sky130_fd_pr__pfet_01v8 w=1.3 l=0.25 ad=0.377 as=0.377 pd=3.18 ps=3.18
XCROSSNP outp outn vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; small, mismatch divided by the pair gain
XCROSSNN outn outp vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* RESET
XRESETOP outp reset vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; w=0.5 so that a 5% cut stays above the 0.42 minimum
XRESETON outn reset vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRESETDP drainp reset vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRESETDN drainn reset vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends
