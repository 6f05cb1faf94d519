.subckt fukat_latch_wires vdda vdd_lat vssa en_lat strobe inp inn outp outn
Cen_lat en_lat vssa 3f
Cstrobe strobe vssa 3f
Cinp inp vssa 3f
Cinn inn vssa 3f
Coutp outp vssa 2f
Coutn outn vssa 2f
.ends
