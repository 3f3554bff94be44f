model parameters of the blocks at the pins that the filter search found
vvdd vdd 0 {vdd}
vtf vtf 0 {vtune_f}
vtq vtq 0 {vtune_q}
* trim code pins at 0 or VDD
vct2 ct2 0 {vdd * floor(ct_code / 4)}
vct1 ct1 0 {vdd * (floor(ct_code / 2) - 2 * floor(ct_code / 4))}
vct0 ct0 0 {vdd * (ct_code - 2 * floor(ct_code / 2))}
xbias nbias vcmx vdd vtf 0 bias

* every port pair sits on the common mode that its nodes have in the tuned filter, plus a
* differential dc step (vd1 on port 1, vd2 on port 2) and an ac drive
* vcm itself is too far off, because the inverters' transconductance moves by about 0.2% per mV at ff_cold
vcm1 cm1 0 {x1_cm_v}
vcm2 cm2 0 {x2_cm_v}
vd1 d1 0 0
vd2 d2 0 0

* drawn resonator: port 1 is X1, port 2 is X2
er1p e1p cm1 d1 0 0.5
er1n e1n cm1 d1 0 -0.5
er2p e2p cm2 d2 0 0.5
er2n e2n cm2 d2 0 -0.5
vr1p r1p e1p dc 0 ac 0
vr1n r1n e1n dc 0 ac 0
vr2p r2p e2p dc 0 ac 0
vr2n r2n e2n dc 0 ac 0
xres r1p r1n r2p r2n vtf vtq vdd nbias 0 ct2 ct1 ct0 resonator

* unit: port 1 is its input, port 2 its output, both on X1 nodes
eu1p f1p cm1 d1 0 0.5
eu1n f1n cm1 d1 0 -0.5
eu2p f2p cm1 d2 0 0.5
eu2n f2n cm1 d2 0 -0.5
vu1p u1p f1p dc 0 ac 0
vu1n u1n f1n dc 0 ac 0
vu2p u2p f2p dc 0 ac 0
vu2n u2n f2n dc 0 ac 0
xunit u1p u1n u2p u2n vtf 0 gm_unit

* what every X1 carries besides units: the test switch, off, and a detector
vxp xp cm1 dc 0 ac 0
vxn xn cm1 dc 0 ac 0
xsw xp xn 0 vdd 0 dishal_switch
xdet xp xn detp detn vdd nbias 0 rectifier

* differential port currents into the blocks, for the noise runs
* the noise analysis needs an input source with an ac value, so vnref stands apart
vnref nref 0 dc 0 ac 1
rnref nref 0 1k
bres1 nres1 0 v = i(vr1n) - i(vr1p)
bres2 nres2 0 v = i(vr2n) - i(vr2p)
bunit2 nunit2 0 v = i(vu2n) - i(vu2p)

.control
op
let vcmv = v(vcmx)
echo "vcm_v = $&vcmv"
destroy all

* admittances at 50 MHz, port 1 driven
alter vr1p acmag = 0.5
alter vr1n acmag = -0.5
alter vu1p acmag = 0.5
alter vu1n acmag = -0.5
alter vxp acmag = 0.5
alter vxn acmag = -0.5
ac lin 1 50e6 50e6
let w = 2 * pi * 50e6
let y11 = i(vr1n) - i(vr1p)
let y21 = i(vr2n) - i(vr2p)
let yu11 = i(vu1n) - i(vu1p)
let yu21 = i(vu2n) - i(vu2p)
let yx = i(vxn) - i(vxp)
let res_g11_us = real(y11) * 1e6
let res_c11_ff = imag(y11) / w * 1e15
let res_g21_us = real(y21) * 1e6
let res_c21_ff = imag(y21) / w * 1e15
let unit_g11_us = real(yu11) * 1e6
let unit_c11_ff = imag(yu11) / w * 1e15
let unit_g21_us = real(yu21) * 1e6
let unit_c21_ff = imag(yu21) / w * 1e15
let x1_g_us = real(yx) * 1e6
let x1_c_ff = imag(yx) / w * 1e15
echo "res_g11_us = $&res_g11_us"
echo "res_c11_ff = $&res_c11_ff"
echo "res_g21_us = $&res_g21_us"
echo "res_c21_ff = $&res_c21_ff"
echo "unit_g11_us = $&unit_g11_us"
echo "unit_c11_ff = $&unit_c11_ff"
echo "unit_g21_us = $&unit_g21_us"
echo "unit_c21_ff = $&unit_c21_ff"
echo "x1_g_us = $&x1_g_us"
echo "x1_c_ff = $&x1_c_ff"
destroy all

* admittances at 50 MHz, port 2 driven
alter vr1p acmag = 0
alter vr1n acmag = 0
alter vu1p acmag = 0
alter vu1n acmag = 0
alter vxp acmag = 0
alter vxn acmag = 0
alter vr2p acmag = 0.5
alter vr2n acmag = -0.5
alter vu2p acmag = 0.5
alter vu2n acmag = -0.5
ac lin 1 50e6 50e6
let w = 2 * pi * 50e6
let y12 = i(vr1n) - i(vr1p)
let y22 = i(vr2n) - i(vr2p)
let yu12 = i(vu1n) - i(vu1p)
let yu22 = i(vu2n) - i(vu2p)
let res_g12_us = real(y12) * 1e6
let res_c12_ff = imag(y12) / w * 1e15
let res_g22_us = real(y22) * 1e6
let res_c22_ff = imag(y22) / w * 1e15
let unit_g12_us = real(yu12) * 1e6
let unit_c12_ff = imag(yu12) / w * 1e15
let unit_g22_us = real(yu22) * 1e6
let unit_c22_ff = imag(yu22) / w * 1e15
echo "res_g12_us = $&res_g12_us"
echo "res_c12_ff = $&res_c12_ff"
echo "res_g22_us = $&res_g22_us"
echo "res_c22_ff = $&res_c22_ff"
echo "unit_g12_us = $&unit_g12_us"
echo "unit_c12_ff = $&unit_c12_ff"
echo "unit_g22_us = $&unit_g22_us"
echo "unit_c22_ff = $&unit_c22_ff"
destroy all

* KLU has no noise analysis in this ngspice: Sparse 1.3 from here on
option sparse
* output current noise at 50 MHz, every port held
noise v(nres1) vnref lin 1 50e6 50e6
setplot noise1
let res_noise1_pa = onoise_spectrum * 1e12
echo "res_noise1_pa = $&res_noise1_pa"
destroy all
noise v(nres2) vnref lin 1 50e6 50e6
setplot noise1
let res_noise2_pa = onoise_spectrum * 1e12
echo "res_noise2_pa = $&res_noise2_pa"
destroy all
noise v(nunit2) vnref lin 1 50e6 50e6
setplot noise1
let unit_noise_pa = onoise_spectrum * 1e12
echo "unit_noise_pa = $&unit_noise_pa"
destroy all

* cubic terms from five-point stencils of 50 mV, port 1 then port 2 stepped
dc vd1 -0.1 0.1 0.05
let h = 0.05
let ir1 = i(vr1n) - i(vr1p)
let ir2 = i(vr2n) - i(vr2p)
let iu2 = i(vu2n) - i(vu2p)
let res_k3_11_ua = (ir1[4] - 2 * ir1[3] + 2 * ir1[1] - ir1[0]) / (12 * h * h * h) * 1e6
let res_k3_21_ua = (ir2[4] - 2 * ir2[3] + 2 * ir2[1] - ir2[0]) / (12 * h * h * h) * 1e6
let unit_k3_21_ua = (iu2[4] - 2 * iu2[3] + 2 * iu2[1] - iu2[0]) / (12 * h * h * h) * 1e6
echo "res_k3_11_ua = $&res_k3_11_ua"
echo "res_k3_21_ua = $&res_k3_21_ua"
echo "unit_k3_21_ua = $&unit_k3_21_ua"
destroy all
dc vd2 -0.1 0.1 0.05
let h = 0.05
let ir1 = i(vr1n) - i(vr1p)
let ir2 = i(vr2n) - i(vr2p)
let iu2 = i(vu2n) - i(vu2p)
let res_k3_12_ua = (ir1[4] - 2 * ir1[3] + 2 * ir1[1] - ir1[0]) / (12 * h * h * h) * 1e6
let res_k3_22_ua = (ir2[4] - 2 * ir2[3] + 2 * ir2[1] - ir2[0]) / (12 * h * h * h) * 1e6
let unit_k3_22_ua = (iu2[4] - 2 * iu2[3] + 2 * iu2[1] - iu2[0]) / (12 * h * h * h) * 1e6
echo "res_k3_12_ua = $&res_k3_12_ua"
echo "res_k3_22_ua = $&res_k3_22_ua"
echo "unit_k3_22_ua = $&unit_k3_22_ua"
.endc
.end
