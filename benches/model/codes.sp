dc bench: whole channel in wide mode, a DC level or a tone from the operating point

.include diosar.spice

.param input_current=0 amplitude=0 tone=3e6 stop=71.5n
.csparam half={vdd/2}
.csparam stop_time={stop}

* supply, reference, mixer model and clock
.include $ROOT/benches/sources.inc

* mixer current, the DC level and the tone
iinp 0 iinp dc {input_current} sin({input_current} {amplitude} {tone})
iinn iinn 0 dc {input_current} sin({input_current} {amplitude} {tone})

* reset released before the first rising edge, and mode
vrst rst_src 0 pwl(0 0 1n 0 1.05n {vdd})
rrst rst_src rst_n 1k
vmode mode 0 0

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

.control
set wr_singlescale
set wr_vecnames
save v(valid) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
tran 20p $&stop_time
let half = $&half
let code = (v(d0) gt half) + 2*(v(d1) gt half) + 4*(v(d2) gt half) + 8*(v(d3) gt half) + 16*(v(d4) gt half) + 32*(v(d5) gt half) + 64*(v(d6) gt half) + 128*(v(d7) gt half)
let flag = v(valid) gt half
wrdata codes.txt code flag
.endc
.end
