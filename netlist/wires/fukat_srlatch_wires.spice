.subckt fukat_srlatch_wires vdda vdd_lat vssa en_lat set reset dout
Cen_lat en_lat vssa 2f
Cset set vssa 2f
Creset reset vssa 2f
Cdout dout vssa 5f
.ends
