* amplifier, bias and load
.include $ROOT/spice/csa_opamp.spice

vdd vdd 0 {vdd}
xbias vbp vbn vcp vcn vdd 0 csa_bias
xamp ap am out vbp vbn vcp vcn vdd 0 csa_opamp
cload out 0 10p

* the network closes the dc loop and loads the output
vinj feedback out dc 0 ac 1
xnetwork sp sn ref feedback ap am vdd 0 csa_network
xgatep inp sp vdd 0 vdd 0 csa_tgate
xgaten inn sn vdd 0 vdd 0 csa_tgate

* a 1 Tohm shunt on every node lets the operating point converge on the extracted input stage at ss_cold
.options rshunt=1e12

* direct Newton never converges here, so each operating point starts with gmin stepping. Source stepping
* alone was quicker until csa_bias was drawn, but with the extracted bias it fails at ss_cold at every point.
.options noopiter
