* diosar filter

* Bias, both biquads and the transimpedance stage
.subckt filter vdd vss iinp iinn ibias mode outp outn
xbias vdd vss ibias sink_core sink_out gate_m1 tia_n tia_p bias
xbqp vdd vss iinp vgp mode sink_core sink_out gate_m1 biquad
xbqn vdd vss iinn vgn mode sink_core sink_out gate_m1 biquad
xtia vdd vss vgp vgn outp outn mode tia_n tia_p tia

* estimated wire loads
* About 100 um from each M3 and MS to the TIA's feedback network and input pair, and about 300 um of each
* bias line from the bias cell.
cw_vgp vgp vss 15f
cw_vgn vgn vss 15f
cw_sink_core sink_core vss 30f
cw_sink_out sink_out vss 30f
cw_gate_m1 gate_m1 vss 30f
cw_tia_n tia_n vss 30f
cw_tia_p tia_p vss 30f
.ends
