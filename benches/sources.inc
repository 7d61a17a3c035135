* Bench sources

* supply
vdd vdd 0 {vdd}

* PTAT reference into the ibias pin, through an ammeter
bibias 0 ibias_src i=10u*(temper+273.15)/300.15
vreference ibias_src ibias 0
ribias ibias 0 1meg
cibias ibias 0 1p

* mixer model, 100 kohm a side returned through a large capacitor so that it carries no DC
rmixp iinp mixp 100k
cmixp mixp 0 1u
rmixn iinn mixn 100k
cmixn mixn 0 1u
cpadp iinp 0 0.2p
cpadn iinn 0 0.2p

* clock from 50 ohm with 50 ps edges
vclk clk_src 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)
rclk clk_src clk 50
