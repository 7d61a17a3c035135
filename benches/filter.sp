* diosar filter bench

.include ../spice/filter.spice

.option method=gear

.param lownoise=0 hold=0

* supply, reference, mixer model and clock
.include sources.inc

* logic levels
vmode mode 0 {lownoise*vdd}
vhold hold 0 {hold*vdd}

* mixer current, differential
iinp 0 iinp dc 0 ac 0.5
iinn 0 iinn dc 0 ac -0.5

* filter
xf vdd 0 iinp iinn ibias mode outp outn filter

* next stage, tracking or holding
xs vdd 0 outp outn topp topn hold sampler
xd vdd 0 topp topn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cdac
cwp topp 0 10f
cwn topn 0 10f
cwoutp outp 0 15f
cwoutn outn 0 15f

* Give the top plates a DC path while the sampler holds, or the held operating point has floating nodes
* and fails. 1 Gohm against the DAC puts the leak below 1 kHz.
rleakp topp cm_leak 1g
rleakn topn cm_leak 1g
vleak cm_leak 0 {0.42*vdd}

* current injections for the loop probes: Y of the P side, both virtual grounds, the CMFB output
iloop 0 xf.xbqp.yd dc 0 ac 0
iloopp 0 xf.vgp dc 0 ac 0
iloopn 0 xf.vgn dc 0 ac 0
iloopc 0 xf.xtia.cmfb dc 0 ac 0

.control

* operating point
op
let out_cm_mv = 1000*(v(outp)+v(outn))/2
let vg_mv = 1000*(v(xf.vgp)+v(xf.vgn))/2
let vg_diff_mv = 1000*(v(xf.vgp)-v(xf.vgn))
let sat_m1_mv = 1000*min(@n.xf.xbqp.xm1.nsg13_lv_pmos[vds]-@n.xf.xbqp.xm1.nsg13_lv_pmos[vdss], @n.xf.xbqn.xm1.nsg13_lv_pmos[vds]-@n.xf.xbqn.xm1.nsg13_lv_pmos[vdss])
let sat_m2_mv = 1000*min(@n.xf.xbqp.xm2.nsg13_lv_pmos[vds]-@n.xf.xbqp.xm2.nsg13_lv_pmos[vdss], @n.xf.xbqn.xm2.nsg13_lv_pmos[vds]-@n.xf.xbqn.xm2.nsg13_lv_pmos[vdss])
let sat_m3_mv = 1000*min(@n.xf.xbqp.xm3.nsg13_lv_pmos[vds]-@n.xf.xbqp.xm3.nsg13_lv_pmos[vdss], @n.xf.xbqn.xm3.nsg13_lv_pmos[vds]-@n.xf.xbqn.xm3.nsg13_lv_pmos[vdss])
let sat_sink_core_mv = 1000*min(@n.xf.xbqp.xmb.nsg13_lv_nmos[vds]-@n.xf.xbqp.xmb.nsg13_lv_nmos[vdss], @n.xf.xbqn.xmb.nsg13_lv_nmos[vds]-@n.xf.xbqn.xmb.nsg13_lv_nmos[vdss])
let sat_sink_out_mv = 1000*min(@n.xf.xbqp.xms.nsg13_lv_nmos[vds]-@n.xf.xbqp.xms.nsg13_lv_nmos[vdss], @n.xf.xbqn.xms.nsg13_lv_nmos[vds]-@n.xf.xbqn.xms.nsg13_lv_nmos[vdss])
let sat_replica_mv = 1000*(@n.xf.xbias.xmng.nsg13_lv_nmos[vds]-@n.xf.xbias.xmng.nsg13_lv_nmos[vdss])
let sat_tail_mv = 1000*(@n.xf.xtia.xmt.nsg13_lv_pmos[vds]-@n.xf.xtia.xmt.nsg13_lv_pmos[vdss])
let sat_cmfb_tail_mv = 1000*(@n.xf.xtia.xmct.nsg13_lv_pmos[vds]-@n.xf.xtia.xmct.nsg13_lv_pmos[vdss])
let sat_tia_out_mv = 1000*min(@n.xf.xtia.xm5p.nsg13_lv_nmos[vds]-@n.xf.xtia.xm5p.nsg13_lv_nmos[vdss], @n.xf.xtia.xm6p.nsg13_lv_pmos[vds]-@n.xf.xtia.xm6p.nsg13_lv_pmos[vdss])
let detect_mv = 1000*v(xf.xtia.detect)
let supply_ua = -1e6*i(vdd)
print out_cm_mv vg_mv vg_diff_mv sat_m1_mv sat_m2_mv sat_m3_mv sat_sink_core_mv sat_sink_out_mv sat_replica_mv
print sat_tail_mv sat_cmfb_tail_mv sat_tia_out_mv detect_mv supply_ua

* response and loops in each mode, with the sampler tracking and then holding
foreach mode 0 1
  if $mode = 0
    set name = wide
  else
    set name = lownoise
  end
  foreach phase 0 1
    if $phase = 0
      set held = track
    else
      set held = hold
    end
    alterparam lownoise = $mode
    alterparam hold = $phase
    reset
    alter @iinp[acmag] = 0
    alter @iinn[acmag] = 0

    if $phase = 0
      * differential transimpedance against its low-frequency value
      alter @iinp[acmag] = 0.5
      alter @iinn[acmag] = -0.5
      ac dec 50 1k 1g
      alter @iinp[acmag] = 0
      alter @iinn[acmag] = 0
      let gain = abs(v(outp)-v(outn))
      let relative = gain/gain[0]
      meas ac f3db when relative=0.70710678 fall=1
      set f3db_hz = "$&f3db"
      let gain_low = gain[0]
      set transimpedance_ohm = "$&gain_low"
      let sign_low = real(v(outp)[0]-v(outn)[0])
      set sign_low = "$&sign_low"

      * keep the response for the datasheet
      if $mode = 0
        wrdata response_wide.txt gain
      else
        wrdata response_lownoise.txt gain
      end

      * biquad loop, voltage and then current injection at Y
      alter @v.xf.xbqp.vloop[acmag] = 1
      ac dec 50 1k 1g
      let vinput = v(xf.xbqp.y)
      let vreturn = v(xf.xbqp.yd)
      set voltage_plot = "$curplot"
      alter @v.xf.xbqp.vloop[acmag] = 0
      alter @iloop[acmag] = 1
      ac dec 50 1k 1g
      alter @iloop[acmag] = 0
      let iinput = i(v.xf.xbqp.vloop)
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
        let polarity = $sign_low/abs($sign_low)
        print f3db_wide_mhz pm_wide_deg crossover_wide_mhz transimpedance_kohm polarity loop_dc_db
      else
        let f3db_lownoise_mhz = $f3db_hz/1e6
        let pm_lownoise_deg = 180+phase_at_crossover
        let crossover_lownoise_mhz = crossover/1e6
        print f3db_lownoise_mhz pm_lownoise_deg crossover_lownoise_mhz
      end
    end

    * TIA differential loop, opposite injections at both pair gates
    alter @v.xf.xtia.vloopp[acmag] = 1
    alter @v.xf.xtia.vloopn[acmag] = -1
    ac dec 50 1k 1g
    let vinput = v(xf.xtia.gp)-v(xf.xtia.gn)
    let vreturn = v(xf.vgp)-v(xf.vgn)
    set voltage_plot = "$curplot"
    alter @v.xf.xtia.vloopp[acmag] = 0
    alter @v.xf.xtia.vloopn[acmag] = 0
    alter @iloopp[acmag] = 1
    alter @iloopn[acmag] = -1
    ac dec 50 1k 1g
    alter @iloopp[acmag] = 0
    alter @iloopn[acmag] = 0
    let iinput = (i(v.xf.xtia.vloopp)-i(v.xf.xtia.vloopn))/2
    let tv = -{$voltage_plot}.vreturn/{$voltage_plot}.vinput
    let ti = (1-iinput)/iinput
    let loop = (tv*ti-1)/(tv+ti+2)
    let loop_mag = abs(loop)
    let loop_phase = 180*cph(loop)/pi
    meas ac crossover when loop_mag=1 fall=1
    meas ac phase_at_crossover find loop_phase at=crossover
    meas ac loop_at_tone find loop_mag at=3e6
    let pm = 180+phase_at_crossover
    set pm_diff_{$name}_{$held} = "$&pm"
    let crossover_mhz = crossover/1e6
    let loop_tone_db = 20*log10(loop_at_tone)
    echo "tia differential loop, $name, $held: crossover $&crossover_mhz MHz, gain at 3 MHz $&loop_tone_db dB"
    if $mode = 0
      if $phase = 0
        let crossover_tia_diff_wide_mhz = crossover_mhz
        let loop_tia_3mhz_db = loop_tone_db
        print crossover_tia_diff_wide_mhz loop_tia_3mhz_db
      end
    end

    * TIA common-mode loop at the CMFB output
    alter @v.xf.xtia.vloopc[acmag] = 1
    ac dec 50 1k 1g
    let vinput = v(xf.xtia.cmfb_l)
    let vreturn = v(xf.xtia.cmfb)
    set voltage_plot = "$curplot"
    alter @v.xf.xtia.vloopc[acmag] = 0
    alter @iloopc[acmag] = 1
    ac dec 50 1k 1g
    alter @iloopc[acmag] = 0
    let iinput = i(v.xf.xtia.vloopc)
    let tv = -{$voltage_plot}.vreturn/{$voltage_plot}.vinput
    let ti = (1-iinput)/iinput
    let loop = (tv*ti-1)/(tv+ti+2)
    let loop_mag = abs(loop)
    let loop_phase = 180*cph(loop)/pi
    meas ac crossover when loop_mag=1 fall=1
    meas ac phase_at_crossover find loop_phase at=crossover
    let pm = 180+phase_at_crossover
    set pm_cm_{$name}_{$held} = "$&pm"
    let crossover_mhz = crossover/1e6
    echo "tia common-mode loop, $name, $held: crossover $&crossover_mhz MHz"
  end
end

* TIA phase margins, tracking, holding and the worse of both
let pm_tia_diff_wide_track_deg = $pm_diff_wide_track
let pm_tia_diff_wide_hold_deg = $pm_diff_wide_hold
let pm_tia_diff_wide_deg = min(pm_tia_diff_wide_track_deg, pm_tia_diff_wide_hold_deg)
let pm_tia_cm_wide_track_deg = $pm_cm_wide_track
let pm_tia_cm_wide_hold_deg = $pm_cm_wide_hold
let pm_tia_cm_wide_deg = min(pm_tia_cm_wide_track_deg, pm_tia_cm_wide_hold_deg)
let pm_tia_diff_lownoise_track_deg = $pm_diff_lownoise_track
let pm_tia_diff_lownoise_hold_deg = $pm_diff_lownoise_hold
let pm_tia_diff_lownoise_deg = min(pm_tia_diff_lownoise_track_deg, pm_tia_diff_lownoise_hold_deg)
let pm_tia_cm_lownoise_track_deg = $pm_cm_lownoise_track
let pm_tia_cm_lownoise_hold_deg = $pm_cm_lownoise_hold
let pm_tia_cm_lownoise_deg = min(pm_tia_cm_lownoise_track_deg, pm_tia_cm_lownoise_hold_deg)
print pm_tia_diff_wide_track_deg pm_tia_diff_wide_hold_deg pm_tia_diff_wide_deg
print pm_tia_cm_wide_track_deg pm_tia_cm_wide_hold_deg pm_tia_cm_wide_deg
print pm_tia_diff_lownoise_track_deg pm_tia_diff_lownoise_hold_deg pm_tia_diff_lownoise_deg
print pm_tia_cm_lownoise_track_deg pm_tia_cm_lownoise_hold_deg pm_tia_cm_lownoise_deg

.endc

.end
