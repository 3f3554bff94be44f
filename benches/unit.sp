gm_unit characterisation at the tuning the filter search found
vvdd vdd 0 {vdd}
vtf vtf 0 1.6
vtq vtq 0 1.6
vsb sb 0 0
vsc sc 0 0
vinp inp 0 dc 0 ac 0.5
vinn inn 0 dc 0 ac -0.5
rsp inp inpd 50
rsn inn innd 50
xdut inpd innd outp outn vdd vtf vtq 0 sb sc detp detn ladder_bpf
cldp outp 0 100f
cldn outn 0 100f

* a unit and an integrator side by side, inputs and outputs held at VCM
vcm cm 0 0.8
vip ip cm dc 0 ac 0
vin in cm dc 0 ac 0 180
vop op cm dc 0 ac 0
von on cm dc 0 ac 0
xunit ip in op on vtf 0 gm_unit
vjp jp cm dc 0 ac 0
vjn jn cm dc 0 ac 0 180
vkp kp cm dc 0 ac 0
vkn kn cm dc 0 ac 0
xota jp jn kp kn vtf vtq vdd nbias 0 nauta_ota
xbias nbias vcmx vdd vtf 0 bias
.include cells/ladder_bpf.spice
.include benches/tune.inc
.control
op
let vcmv = v(xdut.vcm)
set vcmv = "$&vcmv"
destroy all
alter vcm = $vcmv

alter vip acmag = 0.5
alter vin acmag = 0.5
alter vjp acmag = 0.5
alter vjn acmag = 0.5
ac lin 1 1e6 1e6
let gmu = real(i(vop) - i(von))
let gmr = real(i(vkp) - i(vkn))
let gm_us = gmu * 1e6
let ratio = gmr / gmu
echo "gm_us = $&gm_us"
echo "gm_ratio = $&ratio"
destroy all

* output conductance of one unit side
alter vip acmag = 0
alter vin acmag = 0
alter vjp acmag = 0
alter vjn acmag = 0
alter vop acmag = 1
ac lin 1 1e6 1e6
let go_us = -real(i(vop)) * 1e6
echo "go_us = $&go_us"
.endc
.end
