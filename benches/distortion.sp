* diosar filter distortion, both modes

.include ../spice/filter.spice

.option method=gear

.param lownoise=0 amplitude=1u tone=3e6
.csparam full_scale={vdd/1.2}

* supply, reference, mixer model and clock
.include sources.inc

* logic levels
vmode mode 0 {lownoise*vdd}

* One hold phase charges the bootstrap capacitors, then the sampler tracks from 35 ns on
vhold hold_src 0 pwl(0 0 5n 0 5.05n {vdd} 35n {vdd} 35.05n 0)
rhold hold_src hold 1k

* mixer current, differential
iinp 0 iinp dc 0 ac 0.5 sin(0 {amplitude} {tone})
iinn 0 iinn dc 0 ac -0.5 sin(0 {-amplitude} {tone})

* filter
xf vdd 0 iinp iinn ibias mode outp outn filter

* next stage, tracking after the first hold
xs vdd 0 outp outn topp topn hold sampler
xd vdd 0 topp topn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cdac
* wire from each DAC spine to the sampler and the comparator, and from the filter, as in the assembly
cwp topp 0 10f
cwn topn 0 10f
cwoutp outp 0 15f
cwoutn outn 0 15f

.control
set wr_singlescale
set wr_vecnames
echo mode tone_hz start_s periods > distortion.txt

foreach mode 0 1
  if $mode = 0
    set name = wide
    set record = distortion_wide.txt
    let tone = 3e6
    let step = 0.5n
  else
    set name = lownoise
    set record = distortion_lownoise.txt
    let tone = 0.8e6
    let step = 2n
  end
  set tone = $&tone
  set step = $&step
  let periods = 2
  let start = 1/tone
  let stop = start + periods/tone
  set start = $&start
  set stop = $&stop
  set periods = $&periods

  * gain from the input to the filter outputs at DC and at the tone
  alterparam lownoise = $mode
  reset
  op
  ac lin 1 $tone $tone
  let gain_tone = mean(abs(v(outp)-v(outn)))
  set gain_tone = $&gain_tone
  ac lin 1 1k 1k
  let gain_dc = mean(abs(v(outp)-v(outn)))
  set gain_dc = $&gain_dc

  * -1 dBFS at the sampler, half of the differential current on each side
  let amplitude = 0.891251*full_scale/2/(2*$gain_tone)
  set amplitude = $&amplitude
  echo "$name: transresistance $gain_dc ohm, $gain_tone ohm at the tone, $amplitude A peak a side"
  alterparam amplitude = $amplitude
  alterparam tone = $tone
  reset

  * transient, settle for one period and record two
  save outp outn topp topn xf.vgp xf.vgn
  save xf.xbqp.bank1 xf.xbqp.bank2 xf.xtia.bankp xf.xbqn.bank1 xf.xbqn.bank2 xf.xtia.bankn
  save @n.xf.xbqp.xm1.nsg13_lv_pmos[vds] @n.xf.xbqp.xm1.nsg13_lv_pmos[vdss]
  save @n.xf.xbqn.xm1.nsg13_lv_pmos[vds] @n.xf.xbqn.xm1.nsg13_lv_pmos[vdss]
  save @n.xf.xbqp.xm2.nsg13_lv_pmos[vds] @n.xf.xbqp.xm2.nsg13_lv_pmos[vdss]
  save @n.xf.xbqn.xm2.nsg13_lv_pmos[vds] @n.xf.xbqn.xm2.nsg13_lv_pmos[vdss]
  save @n.xf.xbqp.xm3.nsg13_lv_pmos[vds] @n.xf.xbqp.xm3.nsg13_lv_pmos[vdss]
  save @n.xf.xbqn.xm3.nsg13_lv_pmos[vds] @n.xf.xbqn.xm3.nsg13_lv_pmos[vdss]
  save @n.xf.xbqp.xmb.nsg13_lv_nmos[vds] @n.xf.xbqp.xmb.nsg13_lv_nmos[vdss]
  save @n.xf.xbqn.xmb.nsg13_lv_nmos[vds] @n.xf.xbqn.xmb.nsg13_lv_nmos[vdss]
  save @n.xf.xbqp.xms.nsg13_lv_nmos[vds] @n.xf.xbqp.xms.nsg13_lv_nmos[vdss]
  save @n.xf.xbqn.xms.nsg13_lv_nmos[vds] @n.xf.xbqn.xms.nsg13_lv_nmos[vdss]
  save @n.xf.xtia.xm5p.nsg13_lv_nmos[vds] @n.xf.xtia.xm5p.nsg13_lv_nmos[vdss]
  save @n.xf.xtia.xm5n.nsg13_lv_nmos[vds] @n.xf.xtia.xm5n.nsg13_lv_nmos[vdss]
  save @n.xf.xtia.xm6p.nsg13_lv_pmos[vds] @n.xf.xtia.xm6p.nsg13_lv_pmos[vdss]
  save @n.xf.xtia.xm6n.nsg13_lv_pmos[vds] @n.xf.xtia.xm6n.nsg13_lv_pmos[vdss]
  save @n.xf.xtia.xmt.nsg13_lv_pmos[vds] @n.xf.xtia.xmt.nsg13_lv_pmos[vdss]
  tran $step $stop 0 $step

  * saturation margins, bank nodes and virtual grounds
  let sat_m1p = @n.xf.xbqp.xm1.nsg13_lv_pmos[vds] - @n.xf.xbqp.xm1.nsg13_lv_pmos[vdss]
  let sat_m1n = @n.xf.xbqn.xm1.nsg13_lv_pmos[vds] - @n.xf.xbqn.xm1.nsg13_lv_pmos[vdss]
  let sat_m2p = @n.xf.xbqp.xm2.nsg13_lv_pmos[vds] - @n.xf.xbqp.xm2.nsg13_lv_pmos[vdss]
  let sat_m2n = @n.xf.xbqn.xm2.nsg13_lv_pmos[vds] - @n.xf.xbqn.xm2.nsg13_lv_pmos[vdss]
  let sat_m3p = @n.xf.xbqp.xm3.nsg13_lv_pmos[vds] - @n.xf.xbqp.xm3.nsg13_lv_pmos[vdss]
  let sat_m3n = @n.xf.xbqn.xm3.nsg13_lv_pmos[vds] - @n.xf.xbqn.xm3.nsg13_lv_pmos[vdss]
  let sat_mbp = @n.xf.xbqp.xmb.nsg13_lv_nmos[vds] - @n.xf.xbqp.xmb.nsg13_lv_nmos[vdss]
  let sat_mbn = @n.xf.xbqn.xmb.nsg13_lv_nmos[vds] - @n.xf.xbqn.xmb.nsg13_lv_nmos[vdss]
  let sat_msp = @n.xf.xbqp.xms.nsg13_lv_nmos[vds] - @n.xf.xbqp.xms.nsg13_lv_nmos[vdss]
  let sat_msn = @n.xf.xbqn.xms.nsg13_lv_nmos[vds] - @n.xf.xbqn.xms.nsg13_lv_nmos[vdss]
  let sat_m5p = @n.xf.xtia.xm5p.nsg13_lv_nmos[vds] - @n.xf.xtia.xm5p.nsg13_lv_nmos[vdss]
  let sat_m5n = @n.xf.xtia.xm5n.nsg13_lv_nmos[vds] - @n.xf.xtia.xm5n.nsg13_lv_nmos[vdss]
  let sat_m6p = @n.xf.xtia.xm6p.nsg13_lv_pmos[vds] - @n.xf.xtia.xm6p.nsg13_lv_pmos[vdss]
  let sat_m6n = @n.xf.xtia.xm6n.nsg13_lv_pmos[vds] - @n.xf.xtia.xm6n.nsg13_lv_pmos[vdss]
  let sat_mtp = @n.xf.xtia.xmt.nsg13_lv_pmos[vds] - @n.xf.xtia.xmt.nsg13_lv_pmos[vdss]
  let sat_mtn = sat_mtp
  let bank1p = v(xf.xbqp.bank1)
  let bank2p = v(xf.xbqp.bank2)
  let bank3p = v(xf.xtia.bankp)
  let bank1n = v(xf.xbqn.bank1)
  let bank2n = v(xf.xbqn.bank2)
  let bank3n = v(xf.xtia.bankn)
  let vgp = v(xf.vgp)
  let vgn = v(xf.vgn)
  wrdata $record outp outn topp topn vgp vgn bank1p bank2p bank3p bank1n bank2n bank3n sat_m1p sat_m1n sat_m2p sat_m2n sat_m3p sat_m3n sat_mbp sat_mbn sat_msp sat_msn sat_m5p sat_m5n sat_m6p sat_m6n sat_mtp sat_mtn
  echo $name $tone $start $periods >> distortion.txt
  destroy all
end
.endc

.end
