* copies of a switch's two halves with the whole supply across each, driven from its gate lines through
* unity buffers so that they load nothing; their summed current says whether the switch conducts

* csa_tgate: the shunt, tie and tap gates
.subckt sense_tgate en enb vdd
eon on 0 en 0 1
eoff off 0 enb 0 1
esupply supply 0 vdd 0 1
xn supply on 0 0 sg13_hv_nmos w=50u l=0.45u ng=10
xp 0 off supply supply sg13_hv_pmos w=120u l=0.4u ng=10
.ends

* csa_ladder's enable switches, the top pmos and the bottom nmos
.subckt sense_ladder en enb vdd
eon on 0 en 0 1
eoff off 0 enb 0 1
esupply supply 0 vdd 0 1
xn supply on 0 0 sg13_hv_nmos w=80u l=0.45u ng=8
xp 0 off supply supply sg13_hv_pmos w=40u l=0.4u ng=4
.ends
