.subckt fukat_bias_wires vdda vdd_ref vssa en_ref nbias
Cen en_ref vssa 5f
Cnbias nbias vssa 15f
.ends
