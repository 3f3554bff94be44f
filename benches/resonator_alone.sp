resonator alone between its input and termination units, tuned
vvdd vdd 0 {vdd}
vtf vtf 0 1.6
vtq vtq 0 1.6
vct2 ct2 0 0
vct1 ct1 0 0
vct0 ct0 0 0
xbias nbias vcm vdd vtf 0 bias

* input drive on the units' gates, around VCM
vgp gp vcm dc 0 ac 0.5
vgn gn vcm dc 0 ac -0.5

xdut x1p x1n x2p x2n vtf vtq vdd nbias 0 ct2 ct1 ct0 resonator

* the loads of resonator A's outer node in the filter
xplace x1p x1n gp gn vcm vtf vdd nbias 0 place_a
.include benches/place_a.inc

.include cells/gm_unit.spice
.include cells/finger.spice
.include cells/bias.spice
.include cells/dishal_switch.spice
.include cells/rectifier.spice

* start from a latched common mode, so a latch is found rather than the balanced point
.nodeset v(x1p)=1.2 v(x1n)=1.2 v(x2p)=0.3 v(x2n)=0.3

.control
set tune_vdd = vdd
set tune_vcm = vcm
set tune_f_source = vtf
set tune_q_source = vtq
set tune_current_source = vtf
set tune_code_sources = ( vct2 vct1 vct0 )
* b is shorted throughout
set tune_short_sources = ( )
set tune_x1_pos = ( x1p )
set tune_x1_neg = ( x1n )
set tune_x2_pos = ( x2p )
set tune_x2_neg = ( x2n )
set tune_a_pos = x1p
set tune_a_neg = x1n

* step 2: unity gain at 50 MHz, input units into the termination
set tune_out_pos = x1p
set tune_out_neg = x1n
set tune_in_pos = gp
set tune_in_neg = gn
set tune_gain = 1
set tune_alone = 1
.endc
.include benches/tune.inc

.control
* tuned response
op
let cm = vector(2)
let cm[0] = abs((v(x1p) + v(x1n)) / 2 - v(vcm))
let cm[1] = abs((v(x2p) + v(x2n)) / 2 - v(vcm))
let cmmax = maximum(cm)
set cmfinal = "$&cmmax"
destroy all
ac lin 401 40e6 60e6
let h = (v(x1p) - v(x1n)) / (v(gp) - v(gn))
let hdb = db(h)
meas ac peak max hdb
let edge = peak - 3
meas ac flo when hdb=edge rise=1
meas ac fhi when hdb=edge fall=last
meas ac g50 find hdb at=50e6
let f0 = sqrt(flo * fhi) / 1e6
let q = sqrt(flo * fhi) / (fhi - flo)
let gd = -ph(h[201] / h[199]) / (2 * pi * 0.1e6) * 1e9
echo "f0_mhz = $&f0"
echo "q = $&q"
echo "gain_db = $&g50"
echo "gd_ns = $&gd"
echo "cm_worst_v = $cmfinal"
if $cmfinal > 0.1 or gd <= 0
  echo "tune: tuned resonator latched or has negative loss"
  quit 1
end
.endc
.end
