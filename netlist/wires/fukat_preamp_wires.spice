.subckt fukat_preamp_wires vdda vdd_pre vssa en_pre inp inn outp outn nbias trim0 trim1 trim2 cal
Cen_pre en_pre vssa 8f
Cinp inp vssa 10f ; from the macro pins
Cinn inn vssa 10f
Coutp outp vssa 5f ; short run to the latch
Coutn outn vssa 5f
Cnbias nbias vssa 15f ; crosses the macro from the reference
Ctrim0 trim0 vssa 8f
Ctrim1 trim1 vssa 8f
Ctrim2 trim2 vssa 8f
Ccal cal vssa 8f
.ends
