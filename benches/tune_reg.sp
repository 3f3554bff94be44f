tuning regulator: loop gain, output impedance, settling and full-load error on the VTUNE_F pin
.param vin = 1.93
.param rload = 77.2
.param code_step = 6.08m
.param rhold = 1e12
vvddh vddh 0 {vddh}
vvdd vdd 0 {vdd}
ven ensrc 0 {vdd}
ren ensrc en 1k

* sink reference from the core's own bias block
vtfbias tfbias 0 1.55
xbias nbias vcm vdd tfbias 0 bias

* DAC output behind the ladder's output resistance (about 8 kohm) and its wire; the step of four
* codes has a 1 ns edge
vdac dac 0 dc {vin} pulse({vin} {vin + code_step} 50n 1n 1n 399n 1)
xrdac dac in 0 sky130_fd_pr__res_high_po w=1 l=24
cwin in 0 0.2p

* ammeter on the regulator's own VDD pin
vdut_vdd vdd vdd_dut 0
xdut in out en vddh vdd_dut 0 nbias tune_reg

* VTUNE_F pin of the core: measured on the extracted ladder_bpf at its filter_ac tuning (tt,
* 1.559 V, 10.1 mA: 31 ohm and 9.0 pF; fs_hot, 1.846 V, 22.6 mA: 24 ohm and 16.6 pF). Modelled as
* the resistor that draws the pin's current at this bench's voltage and 17 pF, with 1 pF of wire.
* The resistor is above the pin's small-signal 24 to 31 ohm, which leaves the follower less help.
rload out 0 {rload}
cload out 0 18p
iprobe 0 out dc 0 ac 0
* holds the pin from outside while the regulator is disabled
vhold hold 0 1.3
rhold hold out {rhold}

* the same blocks wired as inside tune_reg, with the loop opened at the feedback gate:
* Middlebrook's voltage and current injection (vinj, iinj), both zero at DC
xlen en nbias lng len_h lenb_h vddh vdd 0 tune_reg_enable
xlsupply in lng len_h lenb_h ldrain vddh vdd 0 tune_reg_supply
xlloop in lout lfb_y lng len_h lenb_h ldrain vddh vdd 0 tune_reg_loop
vinj lfb_y lout dc 0 ac 0
iinj 0 lfb_y dc 0 ac 0
rlload lout 0 {rload}
clload lout 0 18p

.include cells/bias.spice
.include cells/tune_reg.spice
.control
* cases: pin voltage and load resistance (25 mA, 5 mA, idle)
* 1.93 V runs the follower from VDDH at every corner, 1.35 V from VDD, and 0.88 VDD from VDD with
* the least headroom that the supply threshold leaves
let vedge = 0.88 * @vvdd[dc]
let redge_full = vedge / 25e-3
let redge_part = vedge / 5e-3
compose vcases values 1.93 1.35 $&vedge 1.93 1.35 $&vedge 1.93 1.35
compose rcases values 77.2 54 $&redge_full 386 270 $&redge_part 1e9 1e9

set margins = ( )
set z1m = ( )
set z100m = ( )
set errors = ( )
let k = 0
while k < 8
  let vnow = vcases[k]
  let rnow = rcases[k]
  alterparam vin = $&vnow
  alterparam rload = $&rnow
  reset
  op
  let out_error = (v(out) - v(in)) * 1e3
  let pin_ma = v(out) / $&rnow * 1e3
  let gate_source = v(xdut.xloop.gate) - v(out)
  echo "case $&vnow V, $&rnow ohm: OUT $&v(out) V, $&pin_ma mA, OUT - IN $&out_error mV, follower gate $&gate_source V above OUT, drain $&v(xdut.drain) V"
  let from_vddh = v(xdut.drain) gt v(vdd)
  let want_vddh = vnow gt 0.9 * v(vdd)
  if from_vddh ne want_vddh
    echo "tune_reg: case $&vnow V runs the follower from the wrong supply"
    quit 1
  end
  if k < 3
    set errors = ( $errors $&out_error )
  end
  destroy all

  * loop gain
  alter @vinj[acmag] = 1
  ac dec 20 1e3 1e10
  set vplot = $curplot
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 20 1e3 1e10
  set iplot = $curplot
  alter @iinj[acmag] = 0
  setplot $vplot
  let tv = -{$vplot}.v(lout) / {$vplot}.v(lfb_y)
  let ti = {$iplot}.i(vinj) / (1 - {$iplot}.i(vinj))
  let loop_gain = (tv * ti - 1) / (2 + tv + ti)
  let gain_db = db(loop_gain)
  let phase_deg = 180 / pi * cph(loop_gain)
  * negative feedback at low frequency, or the margin means nothing
  if real(loop_gain[0]) < 1
    echo "tune_reg: no loop gain at low frequency"
    quit 1
  end
  let crossover = -1
  meas ac crossover when gain_db = 0 fall = 1
  if crossover < 0
    echo "tune_reg: no crossover"
    quit 1
  end
  meas ac crossover_phase find phase_deg at = crossover
  let margin = 180 + crossover_phase
  echo "case $&vnow V, $&rnow ohm: crossover $&crossover Hz, margin $&margin deg"
  set margins = ( $margins $&margin )
  destroy $vplot $iplot

  * output impedance of the closed loop
  alter @iprobe[acmag] = 1
  ac dec 10 1e5 1e9
  let z = mag(v(out))
  meas ac z_low find z at = 1e6
  meas ac z_high find z at = 1e8
  echo "case $&vnow V, $&rnow ohm: output impedance $&z_low ohm at 1 MHz, $&z_high ohm at 100 MHz"
  if k < 6
    set z1m = ( $z1m $&z_low )
    set z100m = ( $z100m $&z_high )
  end
  alter @iprobe[acmag] = 0
  destroy all
  let k = k + 1
end

* settling after four codes up and four down, to 0.1 mV, at full load and at 5 mA
set settles = ( )
let tstep = 0.1e-9
let tstop = 8500 * tstep
let k = 0
while k < 6
  let vnow = vcases[k]
  let rnow = rcases[k]
  alterparam vin = $&vnow
  alterparam rload = $&rnow
  reset
  save out
  tran $&tstep $&tstop 0 $&tstep
  meas tran level_up find v(out) at = 445n
  meas tran level_down find v(out) at = 845n
  let error_up = abs(v(out) - level_up)
  let error_down = abs(v(out) - level_down)
  let settle_up = -1
  let settle_down = -1
  meas tran settle_up when error_up = 1e-4 cross = last from = 50n to = 445n
  meas tran settle_down when error_down = 1e-4 cross = last from = 450n to = 845n
  if settle_up < 0 or settle_down < 0
    echo "tune_reg: a step never left or never reached 0.1 mV of its level"
    quit 1
  end
  let up_ns = (settle_up - 50e-9) * 1e9
  let down_ns = (settle_down - 450e-9) * 1e9
  echo "case $&vnow V, $&rnow ohm: settles in $&up_ns ns up, $&down_ns ns down"
  set settles = ( $settles $&up_ns $&down_ns )
  destroy all
  let k = k + 1
end

* change of supply at 20 mA: IN steps from 30 mV below the threshold to 30 mV above it and back
let vswitch_low = 0.9 * @vvdd[dc] - 0.03
let vswitch_high = 0.9 * @vvdd[dc] + 0.03
let rswitch = 0.9 * @vvdd[dc] / 20e-3
alterparam vin = $&vswitch_low
alterparam rload = $&rswitch
reset
alter @vdac[pulse] = [ $&vswitch_low $&vswitch_high 1u 1n 1n 7u 20u ]
save out in xdut.drain vdut_vdd#branch
tran 0.2n 15u 0 0.2n
let error_abs = abs(v(out) - v(in))
meas tran error_up max error_abs from = 1.2u to = 8u
meas tran error_down max error_abs from = 8.2u to = 15u
meas tran drain_high avg v(xdut.drain) from = 7.5u to = 8u
meas tran drain_low avg v(xdut.drain) from = 14.5u to = 15u
meas tran back_into_vdd min vdut_vdd#branch from = 1u to = 15u
if drain_high < @vvdd[dc] + 0.5 or drain_low > @vvdd[dc]
  echo "tune_reg: the follower's drain did not move to VDDH and back"
  quit 1
end
let switch_error = error_up * 1e3
if error_down > error_up
  let switch_error = error_down * 1e3
end
let switch_back = -back_into_vdd * 1e3
set switch_error_mv = "$&switch_error"
set switch_back_ma = "$&switch_back"
echo "change of supply: DRAIN $&drain_high V and $&drain_low V, OUT within $&switch_error mV of IN, at most $&switch_back mA back into VDD"
destroy all

* full load at 1.93 V over VDDH, and the disabled state
alterparam vin = 1.93
alterparam rload = 77.2
reset
op
set vddh_nominal = "$&v(vddh)"
destroy all
alter vvddh dc = 3.0
op
set out_low = "$&v(out)"
destroy all
alter vvddh dc = 3.6
op
set out_high = "$&v(out)"
destroy all
alter vvddh dc = $vddh_nominal
alterparam rload = 1e9
alterparam rhold = 1
reset
alter ven dc = 0
op
set gate_off = "$&v(xdut.xloop.gate)"
let leak = -i(vhold) * 1e6
set leak_off = "$&leak"
destroy all
echo "disabled: follower gate $gate_off V, $leak_off uA into OUT held at 1.3 V"

setplot new
let margin_list = vector(8) * 0
let z1m_list = vector(6) * 0
let z100m_list = vector(6) * 0
let settle_list = vector(12) * 0 + 1e6
let error_list = vector(3) * 0 + 1e3
let k = 0
foreach value $margins
  let margin_list[k] = $value
  let k = k + 1
end
let k = 0
foreach value $z1m
  let z1m_list[k] = $value
  let k = k + 1
end
let k = 0
foreach value $z100m
  let z100m_list[k] = $value
  let k = k + 1
end
let k = 0
foreach value $settles
  let settle_list[k] = $value
  let k = k + 1
end
let k = 0
foreach value $errors
  let error_list[k] = $value
  let k = k + 1
end
let pm_worst = minimum(margin_list)
let zout_1m = maximum(z1m_list)
let zout_100m = maximum(z100m_list)
let settle_worst = maximum(settle_list)
let full_load_error = maximum(abs(error_list))
echo "pm_deg = $&pm_worst"
echo "zout_1mhz_ohm = $&zout_1m"
echo "zout_100mhz_ohm = $&zout_100m"
echo "settle_ns = $&settle_worst"
echo "full_load_err_mv = $&full_load_error"
let line_error = abs($out_high - $out_low) * 1e3
let gate_off_mv = $gate_off * 1e3
echo "vddh_line_mv = $&line_error"
echo "off_gate_mv = $&gate_off_mv"
echo "off_leak_ua = $leak_off"
echo "switch_error_mv = $switch_error_mv"
echo "switch_back_ma = $switch_back_ma"
.endc
.end
