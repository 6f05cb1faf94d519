* fukat preamp alone: differential gain at code 4, biased by the reference
.option num_threads=1
.include netlist/fukat_bias.spice
.include netlist/fukat_header.spice

* SUPPLY AND DOMAINS
Vanalog vdda 0 {vdd}
Venable enable 0 {vdd}
Xheader_ref vdda enable vdd_ref 0 fukat_header
Xheader_pre vdda enable vdd_pre 0 fukat_header
Xbias vdda vdd_ref 0 enable nbias fukat_bias

* CODE 4, CAL LOW
Vcal cal 0 0
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 {vdd}

* INPUT
Vdifference difference 0 0
Bpositive inp 0 V=0.9+0.5*v(difference)
Bnegative inn 0 V=0.9-0.5*v(difference)

Xpreamp vdda vdd_pre 0 enable inp inn outp outn nbias trim0 trim1 trim2 cal fukat_preamp

* CORNER
Btemperature temperature 0 V=temper

.control
set num_threads=1
* The gain is taken over +-2 mV, well inside the pair's linear range.
dc vdifference -2m 2m 1m
let output = v(outp) - v(outn)
let gain = (output[4] - output[0]) / 4m
let common = (v(outp)[2] + v(outn)[2]) / 2
let supply = v(vdda)[2]
let temp_c = v(temperature)[2]
echo "note: corner at $&supply V and $&temp_c C, output common mode $&common V"
echo "supply_v = $&supply"
echo "temp_c = $&temp_c"
echo "common_v = $&common"
echo "gain = $&gain"
.endc
.end
