* ciia top levels

* Analog core with its logic-level interface
* Kit standard cells buffer every logic-level net between the analog blocks and
* the calibration logic, and the NOR gate strobes the comparator on the low clock
* phase only while the logic holds hold low.
.subckt ciia_core vdd vss inp inn outp outn ibias en clk cmp pg en_i clk_i hold t0 t1 t2 t3 t4 t5

* Input buffers
xen_buf en vss vss vdd vdd en_i sky130_fd_sc_hd__buf_2
xclk_buf clk vss vss vdd vdd clk_i sky130_fd_sc_hd__buf_2

* Bias and power-good
xbias vdd vss ibias en_i pg_a vcm itia idac ib_buf ciia_bias
xpg_buf pg_a vss vss vdd vdd pg sky130_fd_sc_hd__buf_2

* Signal path
xbuffer vdd vss inp inn sum_p sum_n ib_buf ciia_buffer
xtia vdd vss sum_p sum_n outp outn vcm itia ciia_tia
xdac vdd vss sum_p sum_n idac d0 d1 d2 d3 d4 d5 dhold ciia_dac

* Trim switch drivers
xdrive0 t0 vss vss vdd vdd d0 sky130_fd_sc_hd__buf_2
xdrive1 t1 vss vss vdd vdd d1 sky130_fd_sc_hd__buf_2
xdrive2 t2 vss vss vdd vdd d2 sky130_fd_sc_hd__buf_2
xdrive3 t3 vss vss vdd vdd d3 sky130_fd_sc_hd__buf_2
xdrive4 t4 vss vss vdd vdd d4 sky130_fd_sc_hd__buf_2
xdrive5 t5 vss vss vdd vdd d5 sky130_fd_sc_hd__buf_2
xdrive_hold hold vss vss vdd vdd dhold sky130_fd_sc_hd__buf_2

* Comparator and its strobe
xstrobe clk_i hold vss vss vdd vdd strobe sky130_fd_sc_hd__nor2_1
xcomp vdd vss outp outn strobe decision ciia_comp
xcmp_buf decision vss vss vdd vdd cmp sky130_fd_sc_hd__buf_2
.ends ciia_core

* Whole amplifier with its calibration logic
* The logic runs in Icarus through d_cosim. The testbench supplies the model
* ciia_cal_logic, because the path of the compiled logic is known only there.
.subckt ciia_amp vdd vss inp inn outp outn ibias en clk done
xcore vdd vss inp inn outp outn ibias en clk cmp pg en_i clk_i hold t0 t1 t2 t3 t4 t5 ciia_core

* Logic and its bridges
* The input bridge has one threshold and no unknown band, because a clock edge
* that passes through unknown reaches the logic as two rising edges.
alogic_in [clk_i en_i pg cmp] [clk_d en_d pg_d cmp_d] ciia_to_logic
alogic [clk_d en_d pg_d cmp_d] [t5_d t4_d t3_d t2_d t1_d t0_d done_d hold_d] ciia_cal_logic
alogic_out [t5_d t4_d t3_d t2_d t1_d t0_d done_d hold_d] [t5 t4 t3 t2 t1 t0 done_a hold] ciia_from_logic
xdone_buf done_a vss vss vdd vdd done sky130_fd_sc_hd__buf_2
.model ciia_to_logic adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd}
.model ciia_from_logic dac_bridge out_low=0 out_high={vdd}
.ends ciia_amp
