diosar noise, wide mode, a .noise estimate

.include ../spice/diosar.spice

.param boost_p=0 boost_n=0 force=1e15
.param low=0 start=1 rhold=1e12
.param cm={0.42*vdd - low*vdd/4.8}
.csparam third={vdd/3}
.csparam half={vdd/2}

* supply, reference, mixer model and clock
.include sources.inc
bkelvin kelvin 0 v=temper+273.15

* mixer current, the input of the channel's .noise
iinp 0 iinp dc 0 ac 1
iinn iinn 0 dc 0

* reset and mode
vrst rst_src 0 pwl(0 0 9n 0 9.05n {vdd})
rrst rst_src rst_n 1k
vmode mode 0 0

* channel in track
xdut vdd 0 iinp iinn ibias clk rst_n mode d7 d6 d5 d4 d3 d2 d1 d0 valid diosar
cvalid valid 0 10f

* Hold each boosted gate at its tracking voltage for the .noise run, because at a DC operating point the
* bootstrap capacitor holds no charge and the switch is weaker than while tracking. The sources stay open
* (1e15 ohm) during the transient that measures that voltage.
vboostp forcep xdut.xanalog.outp {boost_p}
rboostp forcep xdut.xanalog.xs.gp {force}
vboostn forcen xdut.xanalog.outn {boost_n}
rboostn forcen xdut.xanalog.xs.gn {force}

* comparator on held top plates, its own clock and enable
vcmpclk cmpclk_src 0 pulse({vdd*start} 0 1n 50p 50p 10n 20n)
rcmpclk cmpclk_src cmpclk 50
ven en_src 0 {vdd}
ren en_src cmp_en 1k
vcm sourcecm 0 {cm}
vdiff sourcep sourcecm dc 0 ac 1
rinp sourcep inp 50
rinn sourcecm inn 50
xctp inp 0 cap_cmim w=20.8u l=20.8u m=1
xctn inn 0 cap_cmim w=20.8u l=20.8u m=1
xclk vdd 0 cmpclk cmp_en clk_logic clk_cmp clkgen
xcmp vdd 0 inp inn clk_cmp outp outn comparator
cwire clk_cmp 0 6f
cbridgep outp 0 4f
cbridgen outn 0 4f
cbridgeclk clk_logic 0 4f

* rppd alone on a capacitor, whose noise must come to kT/C
vrppd rppd_src 0 dc 0 ac 1
xrppd rppd_src rppd_out 0 rppd w=1u l=23u m=1 b=0
crppd rppd_out 0 1p

* Hold the pair drains at their mid-integration level through 1 H chokes for the .noise operating point.
* The chokes are open above a few kHz, so the drains integrate as they do at the start of evaluation.
rholdp xcmp.drainp chokep {rhold}
rholdn xcmp.drainn choken {rhold}
lholdp chokep holdp 1
lholdn choken holdn 1
vholdp holdp 0 {vdd/6}
vholdn holdn 0 {vdd/6}

.control
* measure the boost in the track phase after the priming frame, first because the logic's clock starts here
tran 20p 54n
let gate_p = v(xdut.xanalog.xs.gp) - v(xdut.xanalog.outp)
let gate_n = v(xdut.xanalog.xs.gn) - v(xdut.xanalog.outn)
meas tran boost_p avg gate_p from=52n to=54n
meas tran boost_n avg gate_n from=52n to=54n
set boost_p = $&boost_p
set boost_n = $&boost_n
meas tran kelvin avg v(kelvin) from=52n to=54n
set kelvin = $&kelvin
destroy all

* comparator noise at the sampled and at the lowest common mode
foreach level 0 1
  alterparam low = $level
  alterparam force = 1e15
  alterparam rhold = 1e12
  alterparam start = 1
  reset

  * time the integration phase
  tran 2p 3n
  meas tran tint trig v(clk_cmp) val=$&half rise=1 targ v(xcmp.drainp) val=$&third rise=1
  set integration = $&tint
  echo "integration phase at level $level: $&tint s from clk_cmp to the pair drains at vdd/3"
  destroy all

  * bias the .noise operating point
  alterparam boost_p = $boost_p
  alterparam boost_n = $boost_n
  alterparam force = 1k
  alterparam rhold = 1m
  alterparam start = 0
  reset

  * input-referred noise, weighted by the integration window
  noise v(xcmp.drainp, xcmp.drainn) vdiff dec 20 1e6 1e11
  setplot previous
  let f = frequency
  let n = length(f)
  let window = inoise_spectrum^2 * (sin(pi*f*$integration)/(pi*f*$integration))^2
  let strips = (window[1,n-1] + window[0,n-2]) / 2 * (f[1,n-1] - f[0,n-2])
  let cmp_level_mv = 1000 * sqrt(mean(strips) * (n - 1))
  if $level = 0
    set cmp_high_mv = $&cmp_level_mv
  else
    set cmp_low_mv = $&cmp_level_mv
  end
end

* thermal noise of rppd against kT/C
noise v(rppd_out) vrppd dec 20 1e3 1e12
let boltzmann = 1.380649e-23
let rppd_ktc_ratio = onoise_total / sqrt(boltzmann * $kelvin / 1e-12)
set rppd_ktc_ratio = $&rppd_ktc_ratio

* noise of the channel in track, at the filter outputs and at the top plates
noise v(xdut.xanalog.outp, xdut.xanalog.outn) iinp dec 20 1k 10g
let filter_mv = 1000 * onoise_total
set filter_mv = $&filter_mv
noise v(xdut.xanalog.topp, xdut.xanalog.topn) iinp dec 20 1k 10g
let channel_mv = 1000 * onoise_total
let cmp_mv = ($cmp_high_mv + $cmp_low_mv + abs($cmp_high_mv - $cmp_low_mv)) / 2
let vn_mv = sqrt(channel_mv^2 + cmp_mv^2)

echo "the noise is a .noise estimate: ngspice has no periodic noise analysis, and the comparator's regeneration is left out"
echo "filter_mv = $filter_mv"
echo "channel_mv = $&channel_mv"
echo "cmp_high_mv = $cmp_high_mv"
echo "cmp_low_mv = $cmp_low_mv"
echo "cmp_mv = $&cmp_mv"
echo "rppd_ktc_ratio = $rppd_ktc_ratio"
echo "vn_mv = $&vn_mv"
.endc
.end
