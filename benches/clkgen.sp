clock generator delays into the comparator's clock input

.param cm={0.42*vdd}
.csparam half={vdd/2}

* The comparator is no cell of this configuration, so its schematic netlist is read as written.
.include build/xschem/comparator.spice

* supply, pad clock and enable
vvdd vdd 0 {vdd}
vclk clksrc 0 pulse({vdd} 0 2n 50p 50p 1.95n 4n)
rclk clksrc clk 50
ven ensrc 0 {vdd}
ren ensrc cmp_en 1k

* comparator on clk_cmp, inputs held 1 mV apart at the sampled common mode
vinp inp 0 {cm + 0.5m}
vinn inn 0 {cm - 0.5m}
xclk vdd 0 clk cmp_en clk_logic clk_cmp clkgen
xcmp vdd 0 inp inn clk_cmp outp outn comparator
cwire clk_cmp 0 6f
cbridgep outp 0 4f
cbridgen outn 0 4f
cbridgeclk clk_logic 0 4f

.control
save clk clk_cmp clk_logic
tran 2p 12n

* measure both delays in the second cycle, after the first reset
meas tran tcmp trig v(clk) val=$&half fall=2 targ v(clk_cmp) val=$&half rise=2
meas tran tlogic trig v(clk) val=$&half rise=2 targ v(clk_logic) val=$&half rise=2
let delay_ps = 1e12 * tcmp
let clk_logic_ps = 1e12 * tlogic
echo "delay_ps = $&delay_ps"
echo "clk_logic_ps = $&clk_logic_ps"
.endc

.end
