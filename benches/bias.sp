fukat reference start-up, current and loop gain
.include netlist/wires/fukat_bias_wires.spice
.include netlist/wires/fukat_preamp_wires.spice
.option num_threads=1 method=gear

* SUPPLIES AND ENABLES
Vref vdda_ref 0 {vdd}
Vpre vdda_pre 0 {vdd}
Ven enable 0 pwl(0 0 1u 0 1.001u {vdd})
Vhold en_ref enable 0 $ raised to vdd for the operating point of the loop gain

* REFERENCE DOMAIN
Xheader vdda_ref en_ref vdd_ref 0 fukat_header
Cref vdd_ref 0 1p
Xbias vdda_ref vdd_ref 0 en_ref nbias pbias fukat_bias
Xwires vdda_ref vdd_ref 0 en_ref nbias pbias fukat_bias_wires

* PREAMP LOAD
* The real preamp at trim code 4 loads pbias with its bleed CAT gates.
Vpreen en_pre 0 {vdd}
Vtrim2 trim2 0 {vdd}
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0
Vcal cal 0 0
Vcm common 0 0.9
Xpreheader vdda_pre en_pre vdd_pre 0 fukat_header
Xpreamp vdda_pre vdd_pre 0 en_pre common common outp outn nbias pbias trim0 trim1 trim2 cal fukat_preamp
Xprewires vdda_pre vdd_pre 0 en_pre common common outp outn nbias pbias trim0 trim1 trim2 cal fukat_preamp_wires

* MEASURED UNITS
XUNIT unit pbias vdd_pre vdda_pre sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vunit unit 0 {vdd-1}
XTAIL tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vtail tail 0 0.5

* RESISTOR REPLICA
XRREPLICA replica 0 0 sky130_fd_pr__res_high_po_0p35 l=180
Vreplica replica 0 0.036

* LOOP BREAK
* The core's mirror gate is internal, so the loop gain comes from the impedance at pbias
* with the loop closed and with n1 held at AC ground: T = 1 - Zdead/Zclosed.
Iinject 0 pbias dc 0 ac 1
Ckill xbias.n1 0 1f
.nodeset v(pbias)={vdd-1.1} v(nbias)=0.7 v(xbias.n1)=0.35 v(xbias.kick)=0

.control
set num_threads=1

* START-UP FROM ZERO
tran 2n 21u 0 5n
let itail = -i(vtail)
let ibleed = i(vunit)
meas tran tail_final avg itail from=20u to=21u
meas tran bleed_final avg ibleed from=20u to=21u
meas tran off_current avg i(vref) from=0.5u to=0.95u
let rvalue = 0.036/(-i(vreplica)[0])
let ut = 1.380649e-23*($temp+273.15)/1.602177e-19
let itheory = ut*log(4)/rvalue
let ratio_tail = tail_final/itheory
let ratio_bleed = bleed_final/itheory
let current = tail_final*1e9
echo "current_na = $&current"
echo "note: R $&rvalue ohm, UT*ln4/R $&itheory A, tail $&ratio_tail, bleed $&ratio_bleed of it, off current $&off_current A"

let tail_low = 0.98*tail_final
let tail_high = 1.02*tail_final
let bleed_low = 0.98*bleed_final
let bleed_high = 1.02*bleed_final
let t1 = -1
let t2 = -1
let t3 = -1
let t4 = -1
meas tran t1 when itail=tail_low cross=last
meas tran t2 when itail=tail_high cross=last
meas tran t3 when ibleed=bleed_low cross=last
meas tran t4 when ibleed=bleed_high cross=last
let settled = max(max(t1, t2), max(t3, t4))
let error = max(abs(ratio_tail - 1), abs(ratio_bleed - 1))
let start = (settled - 1.001e-6)*1e6
if error < 0.2
  if start > 0
    echo "start_us = $&start"
  else
    echo "note: no start-up time, the output never left the 2% band"
  end
else
  echo "note: no start-up time, settled current off UT*ln4/R by $&error"
end

* LOOP GAIN AT THE OPERATING POINT
let supply = v(vdda_ref)[0]
set startup = $curplot
alter vhold dc = $&supply
op
let op_ratio = v(xbias.source)/{$startup}.rvalue/{$startup}.itheory
set oppoint = $curplot
ac dec 20 10 100meg
let zclosed = v(pbias)
let n1closed = vecmax(abs(v(xbias.n1)))
set closed = $curplot
alter ckill 1
ac dec 20 10 100meg
let zdead = v(pbias)
let n1dead = vecmax(abs(v(xbias.n1)))
let loop = abs(1 - zdead/{$closed}.zclosed)
let peak = vecmax(loop)
let held = n1dead/{$closed}.n1closed
let op_ratio = {$oppoint}.op_ratio
if abs(op_ratio - 1) < 0.3
  if held < 1e-3
    echo "loop_gain = $&peak"
  else
    echo "note: no loop gain, n1 not held at AC ground ($&held)"
  end
else
  echo "note: no loop gain, operating point at $&op_ratio of UT*ln4/R"
end
.endc
.end
