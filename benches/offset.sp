comparator offset and decision time

.option method=gear reltol=1e-4

.param vd=0 low=0
.param cm={0.42*vdd - low*vdd/4.8}
.csparam half={vdd/2}
.csparam half_lsb={vdd/614}

* supplies, clock and enable
vddcmp vddcmp 0 {vdd}
vddclk vddclk 0 {vdd}
vclk clksrc 0 pulse({vdd} 0 2n 50p 50p 1.95n 4n)
rclk clksrc clk 50
ven ensrc 0 {vdd}
ren ensrc cmp_en 1k

* held top plates
* The 100 k feeds set the operating point only. With C_T they have a 65 ns time constant, so the top plates
* float through a decision and keep the kickback, as they do in hold.
vinp sourcep 0 {cm + vd/2}
vinn sourcen 0 {cm - vd/2}
rinp sourcep inp 100k
rinn sourcen inn 100k
xctp inp 0 cap_cmim w=20.8u l=20.8u m=1
xctn inn 0 cap_cmim w=20.8u l=20.8u m=1

xclk vddclk 0 clk cmp_en clk_logic clk_cmp clkgen
xdut vddcmp 0 inp inn clk_cmp outp outn comparator
cwire clk_cmp 0 6f
cbridgep outp 0 4f
cbridgen outn 0 4f
cbridgeclk clk_logic 0 4f

* AC probes for the capacitance of the drain and latch pairs
iprobedp 0 xdut.drainp dc 0 ac 0
iprobedn 0 xdut.drainn dc 0 ac 0
iprobelp 0 xdut.latchp dc 0 ac 0
iprobeln 0 xdut.latchn dc 0 ac 0

.control
* search the trip point at the sampled and at the lowest common mode
* Every step is a fresh run from the operating point, with one reset phase and one decision read at 3.95 ns.
* Twelve steps over +-30 mV leave a 15 uV bracket, fine enough for the systematic offset of the nominal cell.
foreach level 0 1
  alterparam low = $level
  let below = -0.03
  let above = 0.03
  let step = 0
  repeat 12
    let middle = (below + above) / 2
    alterparam vd = $&middle
    reset
    tran 20p 3.95n
    let last = length(time) - 1
    let decision = v(outp)[last] - v(outn)[last]
    set result = $&decision
    set run = $curplot
    setplot const
    destroy $run
    if $result > 0
      let above = middle
    else
      let below = middle
    end
    let step = step + 1
  end
  let offset = 1000 * (below + above) / 2
  echo "search at level $level done after $&step steps, offset $&offset mV"
  if $level = 0
    let vos = offset
  else
    let vos_low = offset
  end
end

* time a decision with half an LSB of overdrive at the lowest common mode
* Steps of at most 10 ps give the decision times of 5 ps steps within 1.1 ps at tt.
let drive = vos_low / 1000 + $&half_lsb
alterparam vd = $&drive
reset
tran 10p 6n
meas tran tdec_low trig v(clk) val=$&half fall=1 targ v(outp) val=$&half rise=1
let decision_low_ps = 1e12 * tdec_low
meas tran qcmp_low integ i(vddcmp) from=2n to=6n
let cmp_low_ua = -1e6 * qcmp_low / 4e-9
set decision_low = $&decision_low_ps
set current_low = $&cmp_low_ua

* measure the kick on the held top plates, and what the next reset leaves of it
let plates = (v(inp) + v(inn)) / 2
let split = v(inp) - v(inn)
meas tran plates_before find plates at=1.95n
meas tran plates_peak max plates from=2n to=4n
meas tran split_before find split at=1.95n
meas tran split_after find split at=5.95n
let kick_cm_low_mv = 1000 * (plates_peak - plates_before)
let kick_left_low_mv = 1000 * (split_after - split_before)
set kick_cm_low = $&kick_cm_low_mv
set kick_left_low = $&kick_left_low_mv

* time a decision with half an LSB of overdrive at the sampled common mode
alterparam low = 0
let drive = vos / 1000 + $&half_lsb
alterparam vd = $&drive
reset
tran 10p 6n
meas tran tdec trig v(clk) val=$&half fall=1 targ v(outp) val=$&half rise=1
let decision_ps = 1e12 * tdec
let plates = (v(inp) + v(inn)) / 2
let split = v(inp) - v(inn)
meas tran plates_before find plates at=1.95n
meas tran plates_peak max plates from=2n to=4n
meas tran split_before find split at=1.95n
meas tran split_after find split at=5.95n
let kick_cm_mv = 1000 * (plates_peak - plates_before)
let kick_left_mv = 1000 * (split_after - split_before)

* measure clock delays and supply current over one decision cycle
meas tran tcmp trig v(clk) val=$&half fall=1 targ v(clk_cmp) val=$&half rise=1
meas tran tlogic trig v(clk) val=$&half rise=1 targ v(clk_logic) val=$&half rise=1
meas tran qcmp integ i(vddcmp) from=2n to=6n
meas tran qclk integ i(vddclk) from=2n to=6n
let clk_cmp_ps = 1e12 * tcmp
let clk_logic_ps = 1e12 * tlogic
let cmp_ua = -1e6 * qcmp / 4e-9
let clk_ua = -1e6 * qclk / 4e-9

echo "vos_mv = $&const.vos"
echo "vos_low_mv = $&const.vos_low"
let shift = const.vos_low - const.vos
echo "vos_shift_mv = $&shift"
let vos_abs = abs(const.vos)
let vos_low_abs = abs(const.vos_low)
let vos_sys = (vos_abs + vos_low_abs + abs(vos_abs - vos_low_abs)) / 2
echo "vos_sys_mv = $&vos_sys"
echo "tdec_ps = $&decision_ps"
echo "tdec_low_ps = $decision_low"
echo "clk_cmp_ps = $&clk_cmp_ps"
echo "clk_logic_ps = $&clk_logic_ps"
echo "cmp_ua = $&cmp_ua"
echo "cmp_low_ua = $current_low"
echo "clk_ua = $&clk_ua"
echo "kick_cm_mv = $&kick_cm_mv"
echo "kick_cm_low_mv = $kick_cm_low"
echo "kick_left_mv = $&kick_left_mv"
echo "kick_left_low_mv = $kick_left_low"
* read each node's capacitance at 1 GHz in reset, with 1 A of AC current into it
alterparam vd = 0
reset
alter iprobedp acmag=1
ac lin 1 1g 1g
let capacitance = 1e15 * imag(1 / v(xdut.drainp)) / (2 * pi * 1e9)
set c_drainp = $&capacitance
alter iprobedp acmag=0
alter iprobedn acmag=1
ac lin 1 1g 1g
let capacitance = 1e15 * imag(1 / v(xdut.drainn)) / (2 * pi * 1e9)
set c_drainn = $&capacitance
alter iprobedn acmag=0
alter iprobelp acmag=1
ac lin 1 1g 1g
let capacitance = 1e15 * imag(1 / v(xdut.latchp)) / (2 * pi * 1e9)
set c_latchp = $&capacitance
alter iprobelp acmag=0
alter iprobeln acmag=1
ac lin 1 1g 1g
let capacitance = 1e15 * imag(1 / v(xdut.latchn)) / (2 * pi * 1e9)
set c_latchn = $&capacitance
let cdrain_diff_ff = abs($c_drainp - $c_drainn)
let clatch_diff_ff = abs($c_latchp - $c_latchn)
echo "c_drainp_ff = $c_drainp"
echo "c_drainn_ff = $c_drainn"
echo "c_latchp_ff = $c_latchp"
echo "c_latchn_ff = $c_latchn"
echo "cdrain_diff_ff = $&cdrain_diff_ff"
echo "clatch_diff_ff = $&clatch_diff_ff"
.endc
.end
