diosar whole channel converting a tone, wide mode

.include ../spice/diosar.spice

* -1 dBFS, 7 cycles in 64 conversions at 25 MS/s
.param amplitude={0.891*6u*vdd/1.2}
.param tone=2.734375e6

* supply, reference, mixer model and clock
.include sources.inc

* mixer current
binp 0 iinp i={amplitude}*sin(2*pi*{tone}*time)
binn 0 iinn i=-{amplitude}*sin(2*pi*{tone}*time)

* reset and mode
vrst rst_src 0 pwl(0 0 9n 0 9.05n {vdd})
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

.save v(valid) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
.tran 20p 2780n

.control
set wr_singlescale
set wr_vecnames
run
wrdata tone.txt valid d0 d1 d2 d3 d4 d5 d6 d7
.endc
.end
