detector level on a 50 MHz tone at VCM, and its fall after a step down
vvdd vdd 0 {vdd}
vtf vtf 0 1.35
xbias nbias vcm vdd vtf 0 bias

* tone on each side of VCM, its amplitude set in the control block
vtone tone 0 sin(0 1 50e6)
venv envelope 0 pulse(0.05 0.032 400n 0.1n 0.1n 1 2)
binp inp vcm v = v(envelope) * v(tone)
binn inn vcm v = -v(envelope) * v(tone)
xdet inp inn detp detn vdd nbias 0 rectifier

.include cells/bias.spice
.include cells/rectifier.spice
.control
* timing in periods of the tone
let freq = 50e6
let period = 1 / freq
let tstep = period / 40
let tdown = 20 * period
let tstop = 40 * period
let large_from = tdown - 10 * period
let small_from = tstop - 10 * period
alter @vtone[sin] = [ 0 1 $&freq ]

* 100 mV, then 64 mV peak differential, stepped at a zero crossing
alter @venv[pulse] = [ 0.05 0.032 $&tdown 0.1n 0.1n 1 2 ]

* both ends of the tuned VTUNE_F window
set large = ( )
set small = ( )
set sink = ( )
foreach vtune 1.35 1.93
  alter vtf dc = $vtune
  op
  let offset = v(detp) - v(detn)
  let sink_now = @m.xdet.xsink_p.msky130_fd_pr__nfet_01v8[id] * 1e6
  set offset = "$&offset"
  set sink = ( $sink $&sink_now )
  destroy all

  save detp detn
  tran $&tstep $&tstop 0 $&tstep
  let det = v(detp) - v(detn)
  meas tran large_mean avg det from=$&large_from to=$&tdown
  meas tran small_mean avg det from=$&small_from to=$&tstop
  let large_now = (large_mean - $offset) * 1e3
  let small_now = (small_mean - $offset) * 1e3
  set large = ( $large $&large_now )
  set small = ( $small $&small_now )
  destroy all
end

* the smaller of the two ends
setplot new
let level_large_mv = vector(2) * 0
let level_small_mv = vector(2) * 0
let sink_ua = vector(2) * 0
let k = 0
foreach value $large
  let level_large_mv[k] = $value
  let k = k + 1
end
let k = 0
foreach value $small
  let level_small_mv[k] = $value
  let k = k + 1
end
let k = 0
foreach value $sink
  let sink_ua[k] = $value
  let k = k + 1
end
let worst_large = minimum(level_large_mv)
let worst_small = minimum(level_small_mv)
let worst_sink = minimum(sink_ua)
echo "level_large_mv = $&worst_large"
echo "level_small_mv = $&worst_small"
echo "sink_ua = $&worst_sink"
.endc
.end
