diosar DC linearity, wide mode

.include ../spice/diosar.spice

.param input_current=0

* supply and references
vdd vdd 0 {vdd}
bibias 0 ibias i=10u*(temper+273.15)/300.15
ribias ibias 0 1meg
cibias ibias 0 1p

* mixer model carrying the DC level
iinp 0 iinp dc {input_current}
iinn iinn 0 dc {input_current}
rmixp iinp mixp 100k
cmixp mixp 0 1u
rmixn iinn mixn 100k
cmixn mixn 0 1u
cpadp iinp 0 0.2p
cpadn iinn 0 0.2p

* clock, reset and mode
vclk clk_src 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)
rclk clk_src clk 50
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

.save v(vdd) v(valid) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(xdut.xanalog.outp) v(xdut.xanalog.outn)

.control
* measure the transresistance around zero input
let probe = 1u
alterparam input_current = $&probe
reset
op
let up = v(xdut.xanalog.outp) - v(xdut.xanalog.outn)
set up = $&up
set supply = $&v(vdd)
alterparam input_current = -$&probe
reset
op
let down = v(xdut.xanalog.outp) - v(xdut.xanalog.outn)
let transresistance = ($up - down) / (4 * probe)
set transresistance = $&transresistance
print transresistance
destroy all

* convert twelve levels over +-80% of full scale
echo fraction code > dc.txt
let level = 0
while level < 12
  let fraction = -0.8 + 1.6 * level / 11
  let current = fraction * $supply / 1.2 / 2 / (2 * $transresistance)
  let half = $supply / 2
  alterparam input_current = $&current
  reset
  tran 20p 96n
  meas tran last_valid when v(valid)=$&half rise=last
  let read = last_valid + 1n
  meas tran bit0 find v(d0) at=$&read
  meas tran bit1 find v(d1) at=$&read
  meas tran bit2 find v(d2) at=$&read
  meas tran bit3 find v(d3) at=$&read
  meas tran bit4 find v(d4) at=$&read
  meas tran bit5 find v(d5) at=$&read
  meas tran bit6 find v(d6) at=$&read
  meas tran bit7 find v(d7) at=$&read
  let code = (bit0 gt half) + 2*(bit1 gt half) + 4*(bit2 gt half) + 8*(bit3 gt half) + 16*(bit4 gt half) + 32*(bit5 gt half) + 64*(bit6 gt half) + 128*(bit7 gt half)
  echo $&fraction $&code >> dc.txt
  echo level $&level fraction $&fraction code $&code
  set level = $&level
  destroy all
  let level = $level + 1
end
.endc
.end
