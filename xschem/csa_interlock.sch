v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=SOFF}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=TIE}
C {opin.sym} -400 -540 0 0 {name=p3 lab=SH_ON}
C {opin.sym} -400 -510 0 0 {name=p4 lab=SH_ONB}
C {opin.sym} -400 -480 0 0 {name=p5 lab=TIE_ON}
C {opin.sym} -400 -450 0 0 {name=p6 lab=TIE_ONB}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -390 0 0 {name=p8 lab=VSS}
T {a gate counts as off only when both of its halves are off} -400 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MPR l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=SOFF}
C {lab_pin.sym} 20 -270 0 1 {name=l3 sig_type=std_logic lab=shunt_request}
C {lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -140 0 0 {name=MNR l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l5 sig_type=std_logic lab=shunt_request}
C {lab_pin.sym} -20 -140 0 0 {name=l6 sig_type=std_logic lab=SOFF}
C {lab_pin.sym} 20 -110 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -140 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 0 0 0 {name=MPSN l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 230 0 0 0 {name=l10 sig_type=std_logic lab=TIE_ON}
C {lab_pin.sym} 270 30 0 1 {name=l11 sig_type=std_logic lab=tie_n_off}
C {lab_pin.sym} 270 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 160 0 0 {name=MNSN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 270 130 0 1 {name=l13 sig_type=std_logic lab=tie_n_off}
C {lab_pin.sym} 230 160 0 0 {name=l14 sig_type=std_logic lab=TIE_ON}
C {lab_pin.sym} 270 190 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 160 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {trips near Vt, strong n} 230 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 0 0 0 {name=MPSP l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 470 -30 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 430 0 0 0 {name=l18 sig_type=std_logic lab=TIE_ONB}
C {lab_pin.sym} 470 30 0 1 {name=l19 sig_type=std_logic lab=tie_p_on}
C {lab_pin.sym} 470 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 160 0 0 {name=MNSP l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 470 130 0 1 {name=l21 sig_type=std_logic lab=tie_p_on}
C {lab_pin.sym} 430 160 0 0 {name=l22 sig_type=std_logic lab=TIE_ONB}
C {lab_pin.sym} 470 190 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 470 160 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {trips near VDD - Vt, strong p} 430 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 650 0 0 0 {name=MPSQ l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 670 -30 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 630 0 0 0 {name=l26 sig_type=std_logic lab=tie_p_on}
C {lab_pin.sym} 670 30 0 1 {name=l27 sig_type=std_logic lab=tie_p_off}
C {lab_pin.sym} 670 0 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 160 0 0 {name=MNSQ l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 670 130 0 1 {name=l29 sig_type=std_logic lab=tie_p_off}
C {lab_pin.sym} 630 160 0 0 {name=l30 sig_type=std_logic lab=tie_p_on}
C {lab_pin.sym} 670 190 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 670 160 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 850 0 0 0 {name=MPSG1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 870 -30 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 830 0 0 0 {name=l34 sig_type=std_logic lab=shunt_request}
C {lab_pin.sym} 870 30 0 1 {name=l35 sig_type=std_logic lab=shunt_enable_n}
C {lab_pin.sym} 870 0 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1050 0 0 0 {name=MPSG2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 -30 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1030 0 0 0 {name=l38 sig_type=std_logic lab=tie_n_off}
C {lab_pin.sym} 1070 30 0 1 {name=l39 sig_type=std_logic lab=shunt_enable_n}
C {lab_pin.sym} 1070 0 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1250 0 0 0 {name=MPSG3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -30 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1230 0 0 0 {name=l42 sig_type=std_logic lab=tie_p_off}
C {lab_pin.sym} 1270 30 0 1 {name=l43 sig_type=std_logic lab=shunt_enable_n}
C {lab_pin.sym} 1270 0 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 850 160 0 0 {name=MNSG1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 870 130 0 1 {name=l45 sig_type=std_logic lab=shunt_enable_n}
C {lab_pin.sym} 830 160 0 0 {name=l46 sig_type=std_logic lab=shunt_request}
C {lab_pin.sym} 870 190 0 1 {name=l47 sig_type=std_logic lab=shunt_enable_n_1}
C {lab_pin.sym} 870 160 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {slow stack delays turn-on, widens the gap} 830 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 260 0 0 {name=MNSG2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 230 0 1 {name=l49 sig_type=std_logic lab=shunt_enable_n_1}
C {lab_pin.sym} 1030 260 0 0 {name=l50 sig_type=std_logic lab=tie_n_off}
C {lab_pin.sym} 1070 290 0 1 {name=l51 sig_type=std_logic lab=shunt_enable_n_2}
C {lab_pin.sym} 1070 260 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 360 0 0 {name=MNSG3 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 330 0 1 {name=l53 sig_type=std_logic lab=shunt_enable_n_2}
C {lab_pin.sym} 1230 360 0 0 {name=l54 sig_type=std_logic lab=tie_p_off}
C {lab_pin.sym} 1270 390 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1270 360 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MPSD1 l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=l58 sig_type=std_logic lab=shunt_enable_n}
C {lab_pin.sym} 1520 30 0 1 {name=l59 sig_type=std_logic lab=SH_ON}
C {lab_pin.sym} 1520 0 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 160 0 0 {name=MNSD1 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 130 0 1 {name=l61 sig_type=std_logic lab=SH_ON}
C {lab_pin.sym} 1480 160 0 0 {name=l62 sig_type=std_logic lab=shunt_enable_n}
C {lab_pin.sym} 1520 190 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 160 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {drives two gate halves} 1480 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1750 0 0 0 {name=MPSD2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 -30 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1730 0 0 0 {name=l66 sig_type=std_logic lab=shunt_enable_n}
C {lab_pin.sym} 1770 30 0 1 {name=l67 sig_type=std_logic lab=shunt_enable}
C {lab_pin.sym} 1770 0 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 160 0 0 {name=MNSD2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 130 0 1 {name=l69 sig_type=std_logic lab=shunt_enable}
C {lab_pin.sym} 1730 160 0 0 {name=l70 sig_type=std_logic lab=shunt_enable_n}
C {lab_pin.sym} 1770 190 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1770 160 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MPSD3 l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=l74 sig_type=std_logic lab=shunt_enable}
C {lab_pin.sym} 2020 30 0 1 {name=l75 sig_type=std_logic lab=SH_ONB}
C {lab_pin.sym} 2020 0 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 160 0 0 {name=MNSD3 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 130 0 1 {name=l77 sig_type=std_logic lab=SH_ONB}
C {lab_pin.sym} 1980 160 0 0 {name=l78 sig_type=std_logic lab=shunt_enable}
C {lab_pin.sym} 2020 190 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 160 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 400 0 0 {name=MPTN l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 270 370 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 230 400 0 0 {name=l82 sig_type=std_logic lab=SH_ON}
C {lab_pin.sym} 270 430 0 1 {name=l83 sig_type=std_logic lab=shunt_n_off}
C {lab_pin.sym} 270 400 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 560 0 0 {name=MNTN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 270 530 0 1 {name=l85 sig_type=std_logic lab=shunt_n_off}
C {lab_pin.sym} 230 560 0 0 {name=l86 sig_type=std_logic lab=SH_ON}
C {lab_pin.sym} 270 590 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 560 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 400 0 0 {name=MPTP l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 470 370 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 430 400 0 0 {name=l90 sig_type=std_logic lab=SH_ONB}
C {lab_pin.sym} 470 430 0 1 {name=l91 sig_type=std_logic lab=shunt_p_on}
C {lab_pin.sym} 470 400 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 560 0 0 {name=MNTP l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 470 530 0 1 {name=l93 sig_type=std_logic lab=shunt_p_on}
C {lab_pin.sym} 430 560 0 0 {name=l94 sig_type=std_logic lab=SH_ONB}
C {lab_pin.sym} 470 590 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 470 560 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 650 400 0 0 {name=MPTQ l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 670 370 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 630 400 0 0 {name=l98 sig_type=std_logic lab=shunt_p_on}
C {lab_pin.sym} 670 430 0 1 {name=l99 sig_type=std_logic lab=shunt_p_off}
C {lab_pin.sym} 670 400 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 560 0 0 {name=MNTQ l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 670 530 0 1 {name=l101 sig_type=std_logic lab=shunt_p_off}
C {lab_pin.sym} 630 560 0 0 {name=l102 sig_type=std_logic lab=shunt_p_on}
C {lab_pin.sym} 670 590 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 670 560 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 850 400 0 0 {name=MPTG1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 870 370 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 830 400 0 0 {name=l106 sig_type=std_logic lab=TIE}
C {lab_pin.sym} 870 430 0 1 {name=l107 sig_type=std_logic lab=tie_enable_n}
C {lab_pin.sym} 870 400 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1050 400 0 0 {name=MPTG2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 370 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1030 400 0 0 {name=l110 sig_type=std_logic lab=shunt_n_off}
C {lab_pin.sym} 1070 430 0 1 {name=l111 sig_type=std_logic lab=tie_enable_n}
C {lab_pin.sym} 1070 400 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1250 400 0 0 {name=MPTG3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 370 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1230 400 0 0 {name=l114 sig_type=std_logic lab=shunt_p_off}
C {lab_pin.sym} 1270 430 0 1 {name=l115 sig_type=std_logic lab=tie_enable_n}
C {lab_pin.sym} 1270 400 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 850 560 0 0 {name=MNTG1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 870 530 0 1 {name=l117 sig_type=std_logic lab=tie_enable_n}
C {lab_pin.sym} 830 560 0 0 {name=l118 sig_type=std_logic lab=TIE}
C {lab_pin.sym} 870 590 0 1 {name=l119 sig_type=std_logic lab=tie_enable_n_1}
C {lab_pin.sym} 870 560 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 660 0 0 {name=MNTG2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 630 0 1 {name=l121 sig_type=std_logic lab=tie_enable_n_1}
C {lab_pin.sym} 1030 660 0 0 {name=l122 sig_type=std_logic lab=shunt_n_off}
C {lab_pin.sym} 1070 690 0 1 {name=l123 sig_type=std_logic lab=tie_enable_n_2}
C {lab_pin.sym} 1070 660 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 760 0 0 {name=MNTG3 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 730 0 1 {name=l125 sig_type=std_logic lab=tie_enable_n_2}
C {lab_pin.sym} 1230 760 0 0 {name=l126 sig_type=std_logic lab=shunt_p_off}
C {lab_pin.sym} 1270 790 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1270 760 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 400 0 0 {name=MPTD1 l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 400 0 0 {name=l130 sig_type=std_logic lab=tie_enable_n}
C {lab_pin.sym} 1520 430 0 1 {name=l131 sig_type=std_logic lab=TIE_ON}
C {lab_pin.sym} 1520 400 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 560 0 0 {name=MNTD1 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 530 0 1 {name=l133 sig_type=std_logic lab=TIE_ON}
C {lab_pin.sym} 1480 560 0 0 {name=l134 sig_type=std_logic lab=tie_enable_n}
C {lab_pin.sym} 1520 590 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 560 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1750 400 0 0 {name=MPTD2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 370 0 1 {name=l137 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1730 400 0 0 {name=l138 sig_type=std_logic lab=tie_enable_n}
C {lab_pin.sym} 1770 430 0 1 {name=l139 sig_type=std_logic lab=tie_enable}
C {lab_pin.sym} 1770 400 0 1 {name=l140 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 560 0 0 {name=MNTD2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 530 0 1 {name=l141 sig_type=std_logic lab=tie_enable}
C {lab_pin.sym} 1730 560 0 0 {name=l142 sig_type=std_logic lab=tie_enable_n}
C {lab_pin.sym} 1770 590 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1770 560 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 400 0 0 {name=MPTD3 l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l145 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 400 0 0 {name=l146 sig_type=std_logic lab=tie_enable}
C {lab_pin.sym} 2020 430 0 1 {name=l147 sig_type=std_logic lab=TIE_ONB}
C {lab_pin.sym} 2020 400 0 1 {name=l148 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 560 0 0 {name=MNTD3 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 530 0 1 {name=l149 sig_type=std_logic lab=TIE_ONB}
C {lab_pin.sym} 1980 560 0 0 {name=l150 sig_type=std_logic lab=tie_enable}
C {lab_pin.sym} 2020 590 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 560 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {capa.sym} 0 1000 0 0 {name=CW1 m=1 value=20f}
C {lab_pin.sym} 0 970 0 1 {name=l153 sig_type=std_logic lab=SOFF}
C {lab_pin.sym} 0 1030 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {capa.sym} 150 1000 0 0 {name=CW2 m=1 value=20f}
C {lab_pin.sym} 150 970 0 1 {name=l155 sig_type=std_logic lab=TIE}
C {lab_pin.sym} 150 1030 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {capa.sym} 300 1000 0 0 {name=CW3 m=1 value=20f}
C {lab_pin.sym} 300 970 0 1 {name=l157 sig_type=std_logic lab=SH_ON}
C {lab_pin.sym} 300 1030 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {capa.sym} 450 1000 0 0 {name=CW4 m=1 value=20f}
C {lab_pin.sym} 450 970 0 1 {name=l159 sig_type=std_logic lab=SH_ONB}
C {lab_pin.sym} 450 1030 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {capa.sym} 600 1000 0 0 {name=CW5 m=1 value=20f}
C {lab_pin.sym} 600 970 0 1 {name=l161 sig_type=std_logic lab=TIE_ON}
C {lab_pin.sym} 600 1030 0 1 {name=l162 sig_type=std_logic lab=VSS}
C {capa.sym} 750 1000 0 0 {name=CW6 m=1 value=20f}
C {lab_pin.sym} 750 970 0 1 {name=l163 sig_type=std_logic lab=TIE_ONB}
C {lab_pin.sym} 750 1030 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {capa.sym} 900 1000 0 0 {name=CW7 m=1 value=5f}
C {lab_pin.sym} 900 970 0 1 {name=l165 sig_type=std_logic lab=shunt_enable_n}
C {lab_pin.sym} 900 1030 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {capa.sym} 1050 1000 0 0 {name=CW8 m=1 value=5f}
C {lab_pin.sym} 1050 970 0 1 {name=l167 sig_type=std_logic lab=tie_enable_n}
C {lab_pin.sym} 1050 1030 0 1 {name=l168 sig_type=std_logic lab=VSS}
