* csa_opamp: constant-gm input stage, folded-cascode summing stage, class-ab output
.subckt csa_opamp INP INM OUT VBP VBN VCP VCN VDD VSS
xgm INP INM NP NM PP PM VBP VBN VDD VSS csa_gm
xsumming NP NM PP PM VBP VBN VCP VCN GP GN VDD VSS csa_summing
xoutput GP GN OUT VDD VSS csa_output

* estimated wire loads between the drawn cells, until the macro is assembled
cwinp INP VSS 20f
cwinm INM VSS 20f
cwout OUT VSS 50f
cwvbp VBP VSS 20f
cwvbn VBN VSS 20f
cwvcp VCP VSS 20f
cwvcn VCN VSS 20f
cwnp NP VSS 10f
cwnm NM VSS 10f
cwpp PP VSS 10f
cwpm PM VSS 10f
cwgp GP VSS 10f
cwgn GN VSS 10f
.ends csa_opamp
