.subckt fukat_core vdda vssa inp inn strobe en_ref en_pre en_lat trim0 trim1 trim2 cal quarter isolate dout

* SWITCHED RAILS
Xheader_ref vdda en_ref vdd_ref vssa fukat_header
Xheader_pre vdda en_pre vdd_pre vssa fukat_header
Xheader_lat vdda en_lat vdd_lat vssa fukat_header

* SIGNAL PATH
Xbias vdda vdd_ref vssa en_ref nbias fukat_bias
Xpreamp vdda vdd_pre vssa en_pre inp inn prep pren nbias trim0 trim1 trim2 cal quarter isolate fukat_preamp
Xlatch vdda vdd_lat vssa en_lat strobe prep pren latp latn fukat_latch
Xsrlatch vdda vdd_lat vssa en_lat latp latn dout fukat_srlatch
.ends

.subckt fukat vdda vssa vddd vssd inp inn strobe en autotrim trim0 trim1 trim2 cal dout ready code0 code1 code2 fine
Xcore vdda vssa inp inn strobe en_ref en_pre en_lat core_code0 core_code1 core_code2 core_fine quarter isolate dout
+ fukat_core

* WAKE SEQUENCER
* The sequencer runs in Icarus through d_cosim. Each deck defines the model fukat_wake_cosim
* with the compiled sequencer's path, because only the deck knows the project root.
* d_cosim loses a pin change that reaches it within the model's delay after another one, so a
* deck that moves trim or cal pins together gives the model a delay shorter than the skew
* between their edges, or moves them further apart than the delay.
* The input bridge has one threshold: an unknown state between two would give Verilog a
* second posedge on every strobe edge. Icarus takes trim[2:0] and gives code[2:0] most
* significant bit first.
.model fukat_wake_in adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model fukat_wake_out dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
Asample [strobe en autotrim trim2 trim1 trim0 cal dout]
+ [strobe_digital en_digital autotrim_digital trim2_digital trim1_digital trim0_digital cal_digital dout_digital]
+ fukat_wake_in
Asequencer [strobe_digital en_digital autotrim_digital trim2_digital trim1_digital trim0_digital cal_digital
+ dout_digital] [ref_digital pre_digital lat_digital ready_digital code2_digital code1_digital code0_digital
+ fine_digital quarter_digital isolate_digital] fukat_wake_cosim
Adrive [ref_digital pre_digital lat_digital ready_digital code2_digital code1_digital code0_digital fine_digital
+ quarter_digital isolate_digital] [ref_cell pre_cell lat_cell ready_cell code2_cell code1_cell code0_cell fine_cell
+ quarter_cell isolate_cell] fukat_wake_out

* ENABLES AND READY
Xbuffer_ref ref_cell en_ref vddd vssd fukat_buffer
Xbuffer_pre pre_cell en_pre vddd vssd fukat_buffer
Xbuffer_lat lat_cell en_lat vddd vssd fukat_buffer
Xbuffer_ready ready_cell ready vddd vssd fukat_buffer

* LEVEL IN FORCE
* The core and the pins get buffers of their own, so that a load on a pin never reaches the CAT.
Xbuffer_code0 code0_cell core_code0 vddd vssd fukat_buffer
Xbuffer_code1 code1_cell core_code1 vddd vssd fukat_buffer
Xbuffer_code2 code2_cell core_code2 vddd vssd fukat_buffer
Xbuffer_fine fine_cell core_fine vddd vssd fukat_buffer
Xbuffer_quarter quarter_cell quarter vddd vssd fukat_buffer
Xbuffer_isolate isolate_cell isolate vddd vssd fukat_buffer
Xbuffer_code0_pin code0_cell code0 vddd vssd fukat_buffer
Xbuffer_code1_pin code1_cell code1 vddd vssd fukat_buffer
Xbuffer_code2_pin code2_cell code2 vddd vssd fukat_buffer
Xbuffer_fine_pin fine_cell fine vddd vssd fukat_buffer
.ends
