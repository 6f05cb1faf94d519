.subckt fukat_header_wires vdda en vout vssa
Cen en vssa 5f
.ends
