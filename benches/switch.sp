dishal switch on-resistance over the node common-mode range
* no tuning search: the switch sees no tuning pin, and the sweep covers every
* common mode that the tuned nodes take (0.6 to 1.0 V)
vvdd vdd 0 {vdd}
ven en 0 {vdd}
vcm cm 0 0.8
vd xp cm 5m
xsw xp cm en vdd 0 dishal_switch
.control
save vd#branch
dc vcm 0.6 1.0 0.02
let ron = 5m / -i(vd)
let ron_max = maximum(ron)
echo "ron_ohm = $&ron_max"
.endc
.end
