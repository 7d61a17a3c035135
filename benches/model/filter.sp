model block run: filter response and third harmonic, both modes

.include $ROOT/spice/filter.spice

.param lownoise=0 amplitude=1u tone=3e6 held=0 hold_high=32n frame=40n
.csparam full_scale={vdd/1.2}

* supply, reference, mixer model and clock
.include $ROOT/benches/sources.inc
vmode mode 0 {lownoise*vdd}

* The AC runs hold the sampler or let it track. The tone run switches it as the channel does, a hold of
* 32 ns in every frame, so that the output's load and its curvature are those of a conversion.
vhold hold_src 0 pulse({held*vdd} {vdd} 5n 50p 50p {hold_high} {frame})
rhold hold_src hold 1k

* mixer current
iinp 0 iinp dc 0 ac 0.5 sin(0 {amplitude} {tone})
iinn 0 iinn dc 0 ac -0.5 sin(0 {-amplitude} {tone})

* filter
xfilter vdd 0 iinp iinn ibias mode outp outn filter

* next stage with the wires of the assembly, bottom plates at vdd as in a track
xs vdd 0 outp outn topp topn hold sampler
xd vdd 0 topp topn vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd cdac
cwp topp 0 10f
cwn topn 0 10f

* Give the top plates a DC path while the sampler holds, or the operating point of the AC run has floating
* nodes and fails at some corners. 1 Gohm against C_T puts the leak below 1 kHz.
rleakp topp cm_leak 1g
rleakn topn cm_leak 1g
vleak cm_leak 0 {0.42*vdd}

.control
set wr_singlescale
set wr_vecnames
echo mode tone_hz start_s periods > filter_records.txt

* Each tone is an eighth of its mode's sample rate, so that one period of the record holds eight frames.
foreach mode 0 1
  if $mode = 0
    set name = wide
    set response_file = filter_ac_wide.txt
    set tone_file = filter_tone_wide.txt
    let tone = 3.125e6
    let periods = 1
    let step = 0.5n
    let hold_high = 32n
    let frame = 40n
  else
    set name = lownoise
    set response_file = filter_ac_lownoise.txt
    set tone_file = filter_tone_lownoise.txt
    let tone = 0.78125e6
    let periods = 1
    let step = 4n
    let hold_high = 32n
    let frame = 160n
  end
  set tone = $&tone
  set step = $&step
  set periods = $&periods
  alterparam lownoise = $mode
  alterparam hold_high = $&hold_high
  alterparam frame = $&frame

  * differential response for the pole fit, with the sampler holding
  alterparam held = 1
  reset
  op
  print v(outp) v(outn)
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

  * settle for half a period, then record whole periods with the sampler switching
  let start = 0.5/$tone
  let stop = (0.5 + $periods)/$tone + 2*$step
  set start = $&start
  set stop = $&stop
  save outp outn
  tran $step $stop 0 $step
  let output = v(outp) - v(outn)
  wrdata $tone_file output
  echo $name $tone $start $periods >> filter_records.txt
  destroy all
end
.endc

.end
