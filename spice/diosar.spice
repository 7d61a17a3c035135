* diosar assembly

.include filter.spice

* Analog channel
.subckt diosar_analog vdd vss iinp iinn ibias clk mode hold cmp_en
+ dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0
+ clk_logic cmpp cmpn

* filter
* The biquad and the transimpedance stage both invert, so a positive current into iinp raises outp and the code.
xf vdd vss iinp iinn ibias mode outp outn filter

* sampler, DAC and comparator
xs vdd vss outp outn topp topn hold_wire sampler
xd vdd vss topp topn dacp6_wire dacp5_wire dacp4_wire dacp3_wire dacp2_wire dacp1_wire dacp0_wire
+ dacn6_wire dacn5_wire dacn4_wire dacn3_wire dacn2_wire dacn1_wire dacn0_wire cdac
xc vdd vss topp topn clk_cmp cmpp cmpn comparator
xk vdd vss clk cmp_en clk_logic clk_cmp clkgen

* estimated wire loads
* The drawn DAC carries its own top-plate straps, spines and bottom-plate lines, so only the wires between
* the blocks are estimated here: about 100 um from each spine to the sampler and the comparator, the hold
* line of about 200 um to the sampler, and about 50 um of each control line from the logic to the drivers.
rw_hold hold hold_wire 20
cw_hold hold_wire vss 20f
cw_topp topp vss 10f
cw_topn topn vss 10f
cw_outp outp vss 15f
cw_outn outn vss 15f
cw_clk_cmp clk_cmp vss 6f
rw_dp6 dacp6 dacp6_wire 20
rw_dp5 dacp5 dacp5_wire 20
rw_dp4 dacp4 dacp4_wire 20
rw_dp3 dacp3 dacp3_wire 20
rw_dp2 dacp2 dacp2_wire 20
rw_dp1 dacp1 dacp1_wire 20
rw_dp0 dacp0 dacp0_wire 20
rw_dn6 dacn6 dacn6_wire 20
rw_dn5 dacn5 dacn5_wire 20
rw_dn4 dacn4 dacn4_wire 20
rw_dn3 dacn3 dacn3_wire 20
rw_dn2 dacn2 dacn2_wire 20
rw_dn1 dacn1 dacn1_wire 20
rw_dn0 dacn0 dacn0_wire 20
cw_dp6 dacp6_wire vss 5f
cw_dp5 dacp5_wire vss 5f
cw_dp4 dacp4_wire vss 5f
cw_dp3 dacp3_wire vss 5f
cw_dp2 dacp2_wire vss 5f
cw_dp1 dacp1_wire vss 5f
cw_dp0 dacp0_wire vss 5f
cw_dn6 dacn6_wire vss 5f
cw_dn5 dacn5_wire vss 5f
cw_dn4 dacn4_wire vss 5f
cw_dn3 dacn3_wire vss 5f
cw_dn2 dacn2_wire vss 5f
cw_dn1 dacn1_wire vss 5f
cw_dn0 dacn0_wire vss 5f
.ends

* Whole channel with the SAR logic in d_cosim
.subckt diosar vdd vss iinp iinn ibias clk rst_n mode data7 data6 data5 data4 data3 data2 data1 data0 valid
xanalog vdd vss iinp iinn ibias clk mode hold cmp_en
+ dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0
+ clk_logic cmpp cmpn diosar_analog

* logic inputs
abridge_in [clk_logic rst_n mode cmpp cmpn] [d_clk d_rst_n d_mode d_cmpp d_cmpn] logic_in

* SAR logic
alogic [d_clk d_rst_n d_mode d_cmpp d_cmpn]
+ [d_hold d_cmp_en d_dacp6 d_dacp5 d_dacp4 d_dacp3 d_dacp2 d_dacp1 d_dacp0
+ d_dacn6 d_dacn5 d_dacn4 d_dacn3 d_dacn2 d_dacn1 d_dacn0
+ d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0 d_valid] null sar_logic

* logic outputs
abridge_out [d_hold d_cmp_en d_dacp6 d_dacp5 d_dacp4 d_dacp3 d_dacp2 d_dacp1 d_dacp0
+ d_dacn6 d_dacn5 d_dacn4 d_dacn3 d_dacn2 d_dacn1 d_dacn0
+ d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0 d_valid]
+ [hold cmp_en dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0
+ data7 data6 data5 data4 data3 data2 data1 data0 valid] logic_out

.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
* The outputs change 1.4 ns after their cause, above the routed logic's slowest path at the slow corner
* (1.35 ns from cmpp and cmpn through the latches to dacp and dacn, 0.80 ns clock-to-output of hold),
* so the comparator and DAC timing is not flattered by a logic with no delay.
.model sar_logic d_cosim simulation="$ROOT/build/cosim/sar_cosim.so" delay=1.4n
.ends
