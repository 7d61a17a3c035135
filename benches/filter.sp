* diosar filter bench

.option method=gear

.param lownoise=0

* supplies and logic levels
vvdd vdd 0 {vdd}
vmode mode 0 {lownoise*vdd}
vhold hold 0 0

* PTAT reference into the ibias pin
bref 0 ibias i=10u*(temper+273.15)/300.15
rref ibias 0 1meg
cref ibias 0 1p

* mixer, differential, its 100k returned through a large capacitor to carry no DC
iinp 0 inp dc 0 ac 0.5
rmixp inp mixp 100k
cmixp mixp 0 1u
cinp inp 0 0.2p
iinn 0 inn dc 0 ac -0.5
rmixn inn mixn 100k
cmixn mixn 0 1u
cinn inn 0 0.2p

* filter
xbias vdd 0 ibias sink_core sink_out gate_m1 bias
xbqp vdd 0 inp outp mode sink_core sink_out gate_m1 biquad
xbqn vdd 0 inn outn mode sink_core sink_out gate_m1 biquad

* next stage, tracking
xs vdd 0 outp outn topp topn hold sampler
xd vdd 0 topp topn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cdac

* current injection for the loop probe at Y of the P side
iloop 0 xbqp.yd dc 0 ac 0

.control

* operating point
op
let out_cm_mv = 1000*(v(outp)+v(outn))/2
let sat_m1_mv = 1000*min(@n.xbqp.xm1.nsg13_lv_pmos[vds]-@n.xbqp.xm1.nsg13_lv_pmos[vdss], @n.xbqn.xm1.nsg13_lv_pmos[vds]-@n.xbqn.xm1.nsg13_lv_pmos[vdss])
let sat_m2_mv = 1000*min(@n.xbqp.xm2.nsg13_lv_pmos[vds]-@n.xbqp.xm2.nsg13_lv_pmos[vdss], @n.xbqn.xm2.nsg13_lv_pmos[vds]-@n.xbqn.xm2.nsg13_lv_pmos[vdss])
let sat_m3_mv = 1000*min(@n.xbqp.xm3.nsg13_lv_pmos[vds]-@n.xbqp.xm3.nsg13_lv_pmos[vdss], @n.xbqn.xm3.nsg13_lv_pmos[vds]-@n.xbqn.xm3.nsg13_lv_pmos[vdss])
let sat_sink_core_mv = 1000*min(@n.xbqp.xmb.nsg13_lv_nmos[vds]-@n.xbqp.xmb.nsg13_lv_nmos[vdss], @n.xbqn.xmb.nsg13_lv_nmos[vds]-@n.xbqn.xmb.nsg13_lv_nmos[vdss])
let sat_sink_out_mv = 1000*min(@n.xbqp.xms.nsg13_lv_nmos[vds]-@n.xbqp.xms.nsg13_lv_nmos[vdss], @n.xbqn.xms.nsg13_lv_nmos[vds]-@n.xbqn.xms.nsg13_lv_nmos[vdss])
let sat_replica_mv = 1000*(@n.xbias.xmng.nsg13_lv_nmos[vds]-@n.xbias.xmng.nsg13_lv_nmos[vdss])
let supply_ua = -1e6*i(vvdd)
print out_cm_mv sat_m1_mv sat_m2_mv sat_m3_mv sat_sink_core_mv sat_sink_out_mv sat_replica_mv supply_ua

* response and loop gain in each mode
foreach mode 0 1
  if $mode = 1
    alterparam lownoise=1
    reset
  end

  * differential transimpedance against its low-frequency value
  alter @iinp[acmag] = 0.5
  alter @iinn[acmag] = -0.5
  alter @v.xbqp.vloop[acmag] = 0
  alter @iloop[acmag] = 0
  ac dec 50 1k 1g
  let gain = abs(v(outp)-v(outn))
  let relative = gain/gain[0]
  meas ac f3db when relative=0.70710678 fall=1
  set f3db_hz = "$&f3db"
  let gain_low = gain[0]
  set transimpedance_ohm = "$&gain_low"

  * keep the response for the datasheet
  if $mode = 0
    wrdata response_wide.txt gain
  else
    wrdata response_lownoise.txt gain
  end

  * voltage injection at Y
  alter @iinp[acmag] = 0
  alter @iinn[acmag] = 0
  alter @v.xbqp.vloop[acmag] = 1
  ac dec 50 1k 1g
  let vinput = v(xbqp.y)
  let vreturn = v(xbqp.yd)
  set voltage_plot = "$curplot"

  * current injection at Y
  alter @v.xbqp.vloop[acmag] = 0
  alter @iloop[acmag] = 1
  ac dec 50 1k 1g
  let iinput = i(v.xbqp.vloop)

  * combine both injections into the loop gain
  let tv = -{$voltage_plot}.vreturn/{$voltage_plot}.vinput
  let ti = (1-iinput)/iinput
  let loop = (tv*ti-1)/(tv+ti+2)
  let loop_mag = abs(loop)
  let loop_phase = 180*cph(loop)/pi
  meas ac crossover when loop_mag=1 fall=1
  meas ac phase_at_crossover find loop_phase at=crossover
  let loop_dc_db = 20*log10(loop_mag[0])

  if $mode = 0
    let f3db_wide_mhz = $f3db_hz/1e6
    let pm_wide_deg = 180+phase_at_crossover
    let crossover_wide_mhz = crossover/1e6
    let transimpedance_kohm = $transimpedance_ohm/1000
    print f3db_wide_mhz pm_wide_deg crossover_wide_mhz transimpedance_kohm loop_dc_db
  else
    let f3db_lownoise_mhz = $f3db_hz/1e6
    let pm_lownoise_deg = 180+phase_at_crossover
    let crossover_lownoise_mhz = crossover/1e6
    print f3db_lownoise_mhz pm_lownoise_deg crossover_lownoise_mhz
  end
end

.endc

.end
