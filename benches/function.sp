diosar whole channel, both modes

.include ../spice/diosar.spice

.param full_scale_current={6u*vdd/1.2}
.param amplitude={1.05*full_scale_current}
.param wide_tone={25e6*2/15}
.param lownoise_tone=1.5625e6
.param mode_change=660n
.param stop=1340n

* supply, reference, mixer model and clock
.include sources.inc

* mixer current
* The wide tone puts each of 15 frames at its own phase, and the low-noise tone continues that phase at the mode
* change, so that its four samples fall on both sides of zero.
.param tone_phase={2*3.14159265358979*wide_tone*mode_change}
binp 0 iinp i=(time < {mode_change}) ? {amplitude}*sin(2*pi*{wide_tone}*time) : {amplitude}*sin({tone_phase} + 2*pi*{lownoise_tone}*(time - {mode_change}))
binn 0 iinn i=(time < {mode_change}) ? -{amplitude}*sin(2*pi*{wide_tone}*time) : -{amplitude}*sin({tone_phase} + 2*pi*{lownoise_tone}*(time - {mode_change}))

* reset and mode
vrst rst_src 0 pwl(0 0 9n 0 9.05n {vdd})
rrst rst_src rst_n 1k
vmode mode_src 0 pwl(0 0 {mode_change} 0 {mode_change + 50p} {vdd})
rmode mode_src mode 1k

* device under test
xdut vdd 0 iinp iinn ibias clk rst_n mode d7 d6 d5 d4 d3 d2 d1 d0 valid diosar
cd7 d7 0 10f
cd6 d6 0 10f
cd5 d5 0 10f
cd4 d4 0 10f
cd3 d3 0 10f
cd2 d2 0 10f
cd1 d1 0 10f
cd0 d0 0 10f
cvalid valid 0 10f

.save v(xdut.clk_logic) v(xdut.hold) v(valid) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
+ v(xdut.xanalog.topp) v(xdut.xanalog.topn) v(xdut.xanalog.outp) v(xdut.xanalog.outn)
.tran 20p {stop}

.control
set wr_singlescale
set wr_vecnames
run
let clk = v(xdut.clk_logic)
let hold = v(xdut.hold)
let topp = v(xdut.xanalog.topp)
let topn = v(xdut.xanalog.topn)
let outp = v(xdut.xanalog.outp)
let outn = v(xdut.xanalog.outn)
wrdata function.txt clk hold valid d0 d1 d2 d3 d4 d5 d6 d7 topp topn outp outn
.endc
.end
