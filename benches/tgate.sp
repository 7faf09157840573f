Shunt gate: on-resistance of one csa_tgate across the common-mode range
vdd vdd 0 {vdd}
* common mode as a share of VDD
vshare share 0 0
ecm a 0 share 0 {vdd}
xgate a b vdd 0 vdd 0 csa_tgate
isense b 0 dc 10u

.control
dc vshare 0 1 0.0025
let ron = (v(a) - v(b))/10u
let ron_ohm = vecmax(ron)
print ron_ohm
let vcm_worst = vecmax(v(a)*(ron ge ron_ohm))
print vcm_worst
.endc
.end
