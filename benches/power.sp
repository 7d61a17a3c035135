diosar supply power, wide mode, logic as kit cells

.include ../spice/diosar.spice
.include ../build/synth/sar_logic.spice

.param amplitude={0.891*6u*vdd/1.2}
.param tone=3.0e6

* supply, reference, mixer model and clock
.include sources.inc

* mixer current, -1 dBFS near 3 MHz
binp 0 iinp i={amplitude}*sin(2*pi*{tone}*time)
binn 0 iinn i=-{amplitude}*sin(2*pi*{tone}*time)

* reset and mode
vrst rst_src 0 pwl(0 0 9n 0 9.05n {vdd})
rrst rst_src rst_n 1k
vmode mode 0 0

* analog channel and synthesised logic
xanalog vdd 0 iinp iinn ibias clk mode hold cmp_en
+ dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0
+ clk_logic cmpp cmpn diosar_analog
xlogic clk_logic rst_n mode cmpp cmpn hold cmp_en
+ dacp0 dacp1 dacp2 dacp3 dacp4 dacp5 dacp6 dacn0 dacn1 dacn2 dacn3 dacn4 dacn5 dacn6
+ d0 d1 d2 d3 d4 d5 d6 d7 valid vdd_logic 0 sar_logic_cells
vlogic vdd vdd_logic 0
cd7 d7 0 10f
cd6 d6 0 10f
cd5 d5 0 10f
cd4 d4 0 10f
cd3 d3 0 10f
cd2 d2 0 10f
cd1 d1 0 10f
cd0 d0 0 10f
cvalid valid 0 10f

.save i(vdd) i(vlogic) i(vreference) v(vdd)
.tran 100p 90n

.control
run
* Average over the one frame after the priming frame. The code of a frame moves only the DAC's switching
* energy, about 2% of the total, so more frames would not change the figure.
meas tran supply_current avg i(vdd) from=50n to=90n
meas tran logic_current avg i(vlogic) from=50n to=90n
meas tran reference_current avg i(vreference) from=50n to=90n
let total_mw = (-supply_current + reference_current) * v(vdd)[0] * 1e3
let logic_mw = logic_current * v(vdd)[0] * 1e3
let analog_mw = total_mw - logic_mw
print analog_mw logic_mw total_mw
.endc
.end
