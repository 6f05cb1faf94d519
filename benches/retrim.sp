* fukat trim changes on the running core: bias lines after code 4 to 3 and 3 to 4
.option num_threads=1
.include netlist/fukat.spice

* SUPPLY, ENABLES AND STROBE
Vanalog vdda 0 {vdd}
Venable enable 0 pwl(0 0 0.2u 0 0.201u {vdd})
Rref enable en_ref 1k
Rpre enable en_pre 1k
Rlat enable en_lat 1k
Vstrobe strobe_source 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
Rstrobe strobe_source strobe 200
Cdout dout 0 10f

* TRIM
* Each change follows a strobe edge by 0.1 us, as a search would change the code after a decision.
* Code 4 to 3 at 20.6 us swaps all seven unit stacks, and 3 to 4 at 40.6 us swaps them back.
Vtrim0 trim0 0 pwl(0 0 20.6u 0 20.61u {vdd} 40.6u {vdd} 40.61u 0)
Vtrim1 trim1 0 pwl(0 0 20.6u 0 20.61u {vdd} 40.6u {vdd} 40.61u 0)
Vtrim2 trim2 0 pwl(0 {vdd} 20.6u {vdd} 20.61u 0 40.6u 0 40.61u {vdd})

* CAL
* The cal pin's toggle gets the third slot, from 60.6 us, once the preamp has the pin.

* TIA OUTPUT, 10 MV THROUGH 5 KOHM
Bpositive tia_p 0 V=0.9+0.005
Bnegative tia_n 0 V=0.9-0.005
Rpositive tia_p inp 5k
Rnegative tia_n inn 5k

Xcore vdda 0 inp inn strobe en_ref en_pre en_lat trim0 trim1 trim2 dout fukat_core

.control
set num_threads=1
tran 1n 60.6u 0 10n
wrdata retrim.txt v(strobe) v(xcore.nbias) v(xcore.xpreamp.pbleed)
.endc
.end
