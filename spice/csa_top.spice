* csa_top: current-sense amplifier with its test-mode ladder, gates and shifters
.subckt csa_top VDD VSS VDDD INP INN REF OUT LADDER_EN SHUNT_OFF TIE_EN TAP0 TAP1 TAP2 TAP3
xbias VBP VBN VCP VCN VDD VSS csa_bias
xopamp AP AM OUT VBP VBN VCP VCN VDD VSS csa_opamp
xnetwork SP SN REF OUT AP AM VDD VSS csa_network

* estimated wire loads of the network's outer nets, until the macro is assembled
cwsp SP VSS 20f
cwsn SN VSS 20f
cwref REF VSS 20f

* shunt gates, ten unit gates each
xshuntp INP SP SH_ON SH_ONB VDD VSS csa_tgate
xshuntn INN SN SH_ON SH_ONB VDD VSS csa_tgate

* tie gates to the test node
xtiep SP TEST TIE_ON TIE_ONB VDD VSS csa_tgate
xtien SN TEST TIE_ON TIE_ONB VDD VSS csa_tgate

* ladder and tap gates
xladder T1 T2 T3 T4 LADDER LADDERB VDD VSS csa_ladder
xtap1 T1 TEST SEL0 SELB0 VDD VSS csa_tgate
xtap2 T2 TEST SEL1 SELB1 VDD VSS csa_tgate
xtap3 T3 TEST SEL2 SELB2 VDD VSS csa_tgate
xtap4 T4 TEST SEL3 SELB3 VDD VSS csa_tgate

* level shifters from VDDD
xshladder LADDER_EN LADDER LADDERB VDDD VDD VSS csa_shifter
xshshunt SHUNT_OFF SOFF SOFFB VDDD VDD VSS csa_shifter
xshtie TIE_EN TIE TIEB VDDD VDD VSS csa_shifter
xshtap0 TAP0 SEL0 SELB0 VDDD VDD VSS csa_shifter
xshtap1 TAP1 SEL1 SELB1 VDDD VDD VSS csa_shifter
xshtap2 TAP2 SEL2 SELB2 VDDD VDD VSS csa_shifter
xshtap3 TAP3 SEL3 SELB3 VDDD VDD VSS csa_shifter

* break-before-make between shunt and tie gates
xinterlock SOFF TIE SH_ON SH_ONB TIE_ON TIE_ONB VDD VSS csa_interlock
.ends csa_top
