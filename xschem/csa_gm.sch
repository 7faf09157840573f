v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=INM}
C {opin.sym} -300 -600 0 0 {name=p3 lab=NP}
C {opin.sym} -300 -570 0 0 {name=p4 lab=NM}
C {opin.sym} -300 -540 0 0 {name=p5 lab=PP}
C {opin.sym} -300 -510 0 0 {name=p6 lab=PM}
C {ipin.sym} -400 -540 0 0 {name=p7 lab=VBP}
C {ipin.sym} -400 -510 0 0 {name=p8 lab=VBN}
C {iopin.sym} -400 -480 0 0 {name=p9 lab=VDD}
C {iopin.sym} -400 -450 0 0 {name=p10 lab=VSS}
T {p tail, four bias units, 12 uA} -20 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPT l=4u w=64u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=TP}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {p pair, IC below 0.05 at 6 uA, wells on TP} 260 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 300 0 0 {name=MP1 l=1u w=400u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l5 sig_type=std_logic lab=TP}
C {lab_pin.sym} 280 300 0 0 {name=l6 sig_type=std_logic lab=INP}
C {lab_pin.sym} 320 330 0 1 {name=l7 sig_type=std_logic lab=PP}
C {lab_pin.sym} 320 300 0 1 {name=l8 sig_type=std_logic lab=TP}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 300 0 0 {name=MP2 l=1u w=400u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l9 sig_type=std_logic lab=TP}
C {lab_pin.sym} 580 300 0 0 {name=l10 sig_type=std_logic lab=INM}
C {lab_pin.sym} 620 330 0 1 {name=l11 sig_type=std_logic lab=PM}
C {lab_pin.sym} 620 300 0 1 {name=l12 sig_type=std_logic lab=TP}
T {zener p half, 2.2 pair widths from the pair's 20 um fingers} 860 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 300 0 0 {name=MZP l=1u w=880u ng=44 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l13 sig_type=std_logic lab=TP}
C {lab_pin.sym} 880 300 0 0 {name=l14 sig_type=std_logic lab=Z}
C {lab_pin.sym} 920 330 0 1 {name=l15 sig_type=std_logic lab=Z}
C {lab_pin.sym} 920 300 0 1 {name=l16 sig_type=std_logic lab=TP}
T {zener n half, L = 2 um as the n pair against DIBL} 860 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 600 0 0 {name=MZN l=2u w=880u ng=44 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l17 sig_type=std_logic lab=Z}
C {lab_pin.sym} 880 600 0 0 {name=l18 sig_type=std_logic lab=Z}
C {lab_pin.sym} 920 630 0 1 {name=l19 sig_type=std_logic lab=TN}
C {lab_pin.sym} 920 600 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {n pair, WL 800 um2 for flicker, L = 2 um} 260 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 600 0 0 {name=MN1 l=2u w=400u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l21 sig_type=std_logic lab=NP}
C {lab_pin.sym} 280 600 0 0 {name=l22 sig_type=std_logic lab=INP}
C {lab_pin.sym} 320 630 0 1 {name=l23 sig_type=std_logic lab=TN}
C {lab_pin.sym} 320 600 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=MN2 l=2u w=400u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l25 sig_type=std_logic lab=NM}
C {lab_pin.sym} 580 600 0 0 {name=l26 sig_type=std_logic lab=INM}
C {lab_pin.sym} 620 630 0 1 {name=l27 sig_type=std_logic lab=TN}
C {lab_pin.sym} 620 600 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {n tail, 3.24 units at twice their length for matching, 9.7 uA, centred on the open-loop gbw ratio over the corners} -20 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MNT l=8u w=51.9u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l29 sig_type=std_logic lab=TN}
C {lab_pin.sym} -20 900 0 0 {name=l30 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 930 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 900 0 1 {name=l32 sig_type=std_logic lab=VSS}
