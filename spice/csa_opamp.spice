* csa_opamp: constant-gm input stage, folded-cascode summing stage, class-ab output
.subckt csa_opamp INP INM OUT VBP VBN VCP VCN VDD VSS
xgm INP INM NP NM PP PM VBP VBN VDD VSS csa_gm
xsumming NP NM PP PM VBP VBN VCP VCN GP GN VDD VSS csa_summing
xoutput GP GN OUT VDD VSS csa_output
.ends csa_opamp
