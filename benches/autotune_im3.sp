two-tone intermodulation with the tuning supplies from the DACs, reference and regulators
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}

* pins from the bench during the search, then released to the regulators
vtf vtfs 0 1.6
rtf vtfs vtf 1m
vtq vtqs 0 1.6
rtq vtqs vtq 1m

* sequencer side, held by the bench; the code and shorts reach the core through the pin select
vauto auto 0 {vdd}
vclock ref 0 0
vcts2 cts2 0 0
vcts1 cts1 0 0
vcts0 cts0 0 0
vshb shb 0 0
vshc shc 0 0
vtone tone_en 0 0
vregen reg_en 0 0
vsel1 sel1 0 0
vsel0 sel0 0 0
vintrst int_rst 0 0
vintswap int_swap 0 0
vinten int_en 0 0
vcmpclk cmp_clk 0 0
ccmp cmp 0 5f
vf8 f8 0 0
vf7 f7 0 0
vf6 f6 0 0
vf5 f5 0 0
vf4 f4 0 0
vf3 f3 0 0
vf2 f2 0 0
vf1 f1 0 0
vf0 f0 0 0
vq8 q8 0 0
vq7 q7 0 0
vq6 q6 0 0
vq5 q5 0 0
vq4 q4 0 0
vq3 q3 0 0
vq2 q2 0 0
vq1 q1 0 0
vq0 q0 0 0

* the filter's own code and short pins, unused with AUTO high
vsb sb 0 0
vsc sc 0 0
vct2 ct2 0 0
vct1 ct1 0 0
vct0 ct0 0 0

* tones of 100 mV peak differential each at 49.5 and 50.5 MHz
vinp inp inp2 dc 0 ac 0.5 sin(0 0.05 49.5e6)
vinp2 inp2 0 sin(0 0.05 50.5e6)
vinn inn inn2 dc 0 ac -0.5 sin(0 -0.05 49.5e6)
vinn2 inn2 0 sin(0 -0.05 50.5e6)
rsp inp inpd 50
rsn inn innd 50
xdut inpd innd outp outn vdd vtf vtq 0 sb sc detp detn ct2 ct1 ct0 vddh auto ref
+ f8 f7 f6 f5 f4 f3 f2 f1 f0 q8 q7 q6 q5 q4 q3 q2 q1 q0 cts2 cts1 cts0 shb shc
+ tone_en reg_en sel1 sel0 int_rst int_swap int_en cmp_clk cmp ladder_bpf_auto
cldp outp 0 100f
cldn outn 0 100f
.include cells/ladder_bpf_auto.spice
.include cells/tune_afe.spice
.include benches/auto_tune.inc

.control
* 1 us to settle, then a coherent 2 us window, first with the pins from the bench
save outp outn
tran 0.4n 3u 0 0.4n
linearize outp outn
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata im3_pins.dat vout
destroy all

* DAC codes for the searched pins, on the reference's own ends
save xdut.vbot xdut.vtop
op
let vbot = v(xdut.vbot)
let vtop = v(xdut.vtop)
let fcode = floor(($vf - vbot) / (vtop - vbot) * 512 + 0.5)
let qcode = floor(($vq - vbot) / (vtop - vbot) * 512 + 0.5)
if fcode < 0 or fcode > 511 or qcode < 0 or qcode > 511
  echo "autotune_im3: searched pins $vf, $vq V outside the DAC range"
  quit 1
end
echo "vbot_v = $&vbot"
echo "vtop_v = $&vtop"
echo "f_code = $&fcode"
echo "q_code = $&qcode"
set fcode = "$&fcode"
set qcode = "$&qcode"
destroy all
let frest = $fcode
let qrest = $qcode
foreach bit 8 7 6 5 4 3 2 1 0
  let weight = 2 ^ $bit
  let flevel = floor(frest / weight)
  let qlevel = floor(qrest / weight)
  let frest = frest - flevel * weight
  let qrest = qrest - qlevel * weight
  let fpin = flevel * $vdd_on
  let qpin = qlevel * $vdd_on
  alter vf$bit dc = $&fpin
  alter vq$bit dc = $&qpin
end

* regulators on, bench sources off
alter vregen dc = $vdd_on
alter rtf = 1e12
alter rtq = 1e12
save vtf vtq
op
let vf_reg = v(vtf)
let vq_reg = v(vtq)
let ferr = (vf_reg - $vf) * 1e3
let qerr = (vq_reg - $vq) * 1e3
echo "vtune_f_reg = $&vf_reg"
echo "vtune_q_reg = $&vq_reg"
echo "vtune_f_err_mv = $&ferr"
echo "vtune_q_err_mv = $&qerr"
destroy all

save outp outn vdd vddh vvdd#branch vvddh#branch
tran 0.4n 3u 0 0.4n
linearize outp outn vdd vddh vvdd#branch vvddh#branch
let vout = v(outp) - v(outn)
wrdata im3.dat vout

* supplies over the same window, for the power with AUTO high
let supply_vdd = v(vdd)
let supply_vddh = v(vddh)
let current_vdd = vvdd#branch
let current_vddh = vvddh#branch
wrdata supply.dat supply_vdd current_vdd supply_vddh current_vddh
.endc
.end
