model block run: filter response and third harmonic, both modes

.param lownoise=0 amplitude=1u tone=3e6 held=0
.csparam full_scale={vdd/1.2}

* supplies and logic levels
vvdd vdd 0 {vdd}
vmode mode 0 {lownoise*vdd}

* One hold phase charges the bootstrap capacitors, then the sampler tracks from 35 ns on. The AC run
* holds throughout, because the filter drives the DAC only during the short track.
vhold hold_src 0 pwl(0 {held*vdd} 5n {held*vdd} 5.05n {vdd} 35n {vdd} 35.05n 0)
rhold hold_src hold 1k

* PTAT reference into the ibias pin
bref 0 ibias i=10u*(temper+273.15)/300.15
rref ibias 0 1meg
cref ibias 0 1p

* mixer, differential, its 100k returned through a large capacitor to carry no DC
iinp 0 inp dc 0 ac 0.5 sin(0 {amplitude} {tone})
rmixp inp mixp 100k
cmixp mixp 0 1u
cinp inp 0 0.2p
iinn 0 inn dc 0 ac -0.5 sin(0 {-amplitude} {tone})
rmixn inn mixn 100k
cmixn mixn 0 1u
cinn inn 0 0.2p

* filter
xbias vdd 0 ibias sink_core sink_out gate_m1 bias
xbqp vdd 0 inp outp mode sink_core sink_out gate_m1 biquad
xbqn vdd 0 inn outn mode sink_core sink_out gate_m1 biquad

* next stage, tracking after the first hold, with the wires of the assembly
xs vdd 0 outp outn topp topn hold sampler
xd vdd 0 topp topn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cdac
cwp topp 0 10f
cwn topn 0 10f
cwoutp outp 0 15f
cwoutn outn 0 15f

* Give the top plates a DC path while the sampler holds, or the operating point of the AC run has floating
* nodes and fails at some corners. 1 Gohm against C_T puts the leak below 1 kHz.
rleakp topp cm_leak 1g
rleakn topn cm_leak 1g
vleak cm_leak 0 {0.42*vdd}

.control
set wr_singlescale
set wr_vecnames
echo mode tone_hz start_s periods > filter_records.txt

foreach mode 0 1
  if $mode = 0
    set name = wide
    set response_file = filter_ac_wide.txt
    set tone_file = filter_tone_wide.txt
    let tone = 3e6
    let step = 0.5n
  else
    set name = lownoise
    set response_file = filter_ac_lownoise.txt
    set tone_file = filter_tone_lownoise.txt
    let tone = 0.8e6
    let step = 2n
  end
  set tone = $&tone
  set step = $&step
  alterparam lownoise = $mode
  reset

  * differential response for the pole fit, with the sampler holding
  alterparam held = 1
  reset
  op
  ac dec 20 100k 300meg
  let response = v(outp) - v(outn)
  let response_real = real(response)
  let response_imag = imag(response)
  wrdata $response_file response_real response_imag
  destroy all

  * gain at the tone with the sampler tracking
  alterparam held = 0
  reset
  op
  ac lin 1 $tone $tone
  let gain_tone = mean(abs(v(outp)-v(outn)))
  set gain_tone = $&gain_tone
  destroy all

  * -1 dBFS at the sampler, half of the differential current on each side
  let amplitude = 0.891251*full_scale/2/(2*$gain_tone)
  set amplitude = $&amplitude
  echo "$name: $amplitude A peak a side at $tone Hz"
  alterparam amplitude = $amplitude
  alterparam tone = $tone
  reset

  * settle for one period and record one
  let start = 1/$tone
  let stop = 2/$tone
  set start = $&start
  set stop = $&stop
  save outp outn
  tran $step $stop 0 $step
  let output = v(outp) - v(outn)
  wrdata $tone_file output
  echo $name $tone $start 1 >> filter_records.txt
  destroy all
end
.endc

.end
