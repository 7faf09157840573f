v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=NP}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=NM}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=PP}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=PM}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=VBP}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=VBN}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=VCP}
C {ipin.sym} -400 -390 0 0 {name=p8 lab=VCN}
C {opin.sym} -300 -600 0 0 {name=p9 lab=GP}
C {opin.sym} -300 -570 0 0 {name=p10 lab=GN}
C {iopin.sym} -400 -360 0 0 {name=p11 lab=VDD}
C {iopin.sym} -400 -330 0 0 {name=p12 lab=VSS}
T {top-source bias, one n unit into a diode at a third of the unit density} -40 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=MNB l=4u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 sig_type=std_logic lab=VBS}
C {lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 -170 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -200 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 0 {name=MPB l=4u w=48u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -200 0 0 {name=l6 sig_type=std_logic lab=VBS}
C {lab_pin.sym} 320 -170 0 1 {name=l7 sig_type=std_logic lab=VBS}
C {lab_pin.sym} 320 -200 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {top sources, 12 uA each at a third of the unit density, for headroom at ff_hot} -40 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP7 l=4u w=192u ng=48 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=VBS}
C {lab_pin.sym} 20 30 0 1 {name=l11 sig_type=std_logic lab=FM}
C {lab_pin.sym} 20 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MP8 l=4u w=192u ng=48 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l14 sig_type=std_logic lab=VBS}
C {lab_pin.sym} 320 30 0 1 {name=l15 sig_type=std_logic lab=FP}
C {lab_pin.sym} 320 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {n pair loads, mirrored crosswise into the bottom fold so the branches keep 12 uA, at 1.4 um for a mirror pole twice as far out as at 2 um} 560 -280 0 0 0.2 0.2 {}
T {outputs 1.5 % wide, centring the gbw ratio over the corners} 560 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=MD1 l=1.4u w=28u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -200 0 0 {name=l18 sig_type=std_logic lab=NP}
C {lab_pin.sym} 620 -170 0 1 {name=l19 sig_type=std_logic lab=NP}
C {lab_pin.sym} 620 -200 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -200 0 0 {name=MD2 l=1.4u w=28.42u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -200 0 0 {name=l22 sig_type=std_logic lab=NP}
C {lab_pin.sym} 920 -170 0 1 {name=l23 sig_type=std_logic lab=PM}
C {lab_pin.sym} 920 -200 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -200 0 0 {name=MD3 l=1.4u w=28u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -200 0 0 {name=l26 sig_type=std_logic lab=NM}
C {lab_pin.sym} 1220 -170 0 1 {name=l27 sig_type=std_logic lab=NM}
C {lab_pin.sym} 1220 -200 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -200 0 0 {name=MD4 l=1.4u w=28.42u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 -200 0 0 {name=l30 sig_type=std_logic lab=NM}
C {lab_pin.sym} 1520 -170 0 1 {name=l31 sig_type=std_logic lab=PP}
C {lab_pin.sym} 1520 -200 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {p cascodes, four times the VCP replica} -40 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MP9 l=1u w=96u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l33 sig_type=std_logic lab=FM}
C {lab_pin.sym} -20 200 0 0 {name=l34 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 20 230 0 1 {name=l35 sig_type=std_logic lab=X1}
C {lab_pin.sym} 20 200 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 200 0 0 {name=MP10 l=1u w=96u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l37 sig_type=std_logic lab=FP}
C {lab_pin.sym} 280 200 0 0 {name=l38 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 320 230 0 1 {name=l39 sig_type=std_logic lab=GP}
C {lab_pin.sym} 320 200 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {floating source, a replica of the class-ab pair} -40 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MPF l=1u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l41 sig_type=std_logic lab=X1}
C {lab_pin.sym} -20 400 0 0 {name=l42 sig_type=std_logic lab=VABP}
C {lab_pin.sym} 20 430 0 1 {name=l43 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 20 400 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MNF l=1u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l45 sig_type=std_logic lab=XF}
C {lab_pin.sym} -20 600 0 0 {name=l46 sig_type=std_logic lab=VAFN}
C {lab_pin.sym} 20 630 0 1 {name=l47 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 20 600 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {class-ab control, weak inversion} 260 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 400 0 0 {name=MPA l=1u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l49 sig_type=std_logic lab=GP}
C {lab_pin.sym} 280 400 0 0 {name=l50 sig_type=std_logic lab=VABP}
C {lab_pin.sym} 320 430 0 1 {name=l51 sig_type=std_logic lab=GN}
C {lab_pin.sym} 320 400 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 600 0 0 {name=MNA l=1u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l53 sig_type=std_logic lab=XA}
C {lab_pin.sym} 280 600 0 0 {name=l54 sig_type=std_logic lab=VABN}
C {lab_pin.sym} 320 630 0 1 {name=l55 sig_type=std_logic lab=GN}
C {lab_pin.sym} 320 600 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {n cascodes, four times the VCN replica} -40 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MN9 l=1u w=48u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l57 sig_type=std_logic lab=Y1}
C {lab_pin.sym} -20 800 0 0 {name=l58 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 20 830 0 1 {name=l59 sig_type=std_logic lab=PM}
C {lab_pin.sym} 20 800 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 800 0 0 {name=MN10 l=1u w=48u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l61 sig_type=std_logic lab=GN}
C {lab_pin.sym} 280 800 0 0 {name=l62 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 320 830 0 1 {name=l63 sig_type=std_logic lab=PP}
C {lab_pin.sym} 320 800 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {mirror, W/L 48 for headroom, degenerated by 2 kohm against its noise, 4 um long so the fold nodes keep a positive conductance} -40 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MN11 l=4u w=192u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l65 sig_type=std_logic lab=PM}
C {lab_pin.sym} -20 1000 0 0 {name=l66 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 20 1030 0 1 {name=l67 sig_type=std_logic lab=SM1}
C {lab_pin.sym} 20 1000 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1000 0 0 {name=MN12 l=4u w=192u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l69 sig_type=std_logic lab=PP}
C {lab_pin.sym} 280 1000 0 0 {name=l70 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 320 1030 0 1 {name=l71 sig_type=std_logic lab=SM2}
C {lab_pin.sym} 320 1000 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 20 1200 0 0 {name=RS1 w=2u l=15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 1170 0 1 {name=l73 sig_type=std_logic lab=SM1}
C {lab_pin.sym} 20 1230 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 320 1200 0 0 {name=RS2 w=2u l=15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 1170 0 1 {name=l75 sig_type=std_logic lab=SM2}
C {lab_pin.sym} 320 1230 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {vabp stack: output replica 1/33, control replica at half density} 560 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MBP2 l=0.5u w=3.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l78 sig_type=std_logic lab=AP2}
C {lab_pin.sym} 620 30 0 1 {name=l79 sig_type=std_logic lab=AP2}
C {lab_pin.sym} 620 0 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=MBP3 l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l81 sig_type=std_logic lab=AP2}
C {lab_pin.sym} 580 200 0 0 {name=l82 sig_type=std_logic lab=VABP}
C {lab_pin.sym} 620 230 0 1 {name=l83 sig_type=std_logic lab=VABP}
C {lab_pin.sym} 620 200 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=MBP1 l=4u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l85 sig_type=std_logic lab=VABP}
C {lab_pin.sym} 580 400 0 0 {name=l86 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 620 430 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 400 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {vabn stack, one unit from the top} 860 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MBN1 l=4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l90 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 920 30 0 1 {name=l91 sig_type=std_logic lab=VABN}
C {lab_pin.sym} 920 0 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=MBN3 l=1u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l93 sig_type=std_logic lab=VABN}
C {lab_pin.sym} 880 200 0 0 {name=l94 sig_type=std_logic lab=VABN}
C {lab_pin.sym} 920 230 0 1 {name=l95 sig_type=std_logic lab=AN2}
C {lab_pin.sym} 920 200 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 400 0 0 {name=MBN2 l=0.5u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l97 sig_type=std_logic lab=AN2}
C {lab_pin.sym} 880 400 0 0 {name=l98 sig_type=std_logic lab=AN2}
C {lab_pin.sym} 920 430 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 400 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {floating-source gate: mirror replica at its density, so the replica splits as the control} 1160 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MBF1 l=4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l102 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1220 30 0 1 {name=l103 sig_type=std_logic lab=VAFN}
C {lab_pin.sym} 1220 0 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MBF3 l=1u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l105 sig_type=std_logic lab=VAFN}
C {lab_pin.sym} 1180 200 0 0 {name=l106 sig_type=std_logic lab=VAFN}
C {lab_pin.sym} 1220 230 0 1 {name=l107 sig_type=std_logic lab=AF2}
C {lab_pin.sym} 1220 200 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=MBF2 l=4u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l109 sig_type=std_logic lab=AF2}
C {lab_pin.sym} 1180 400 0 0 {name=l110 sig_type=std_logic lab=AF2}
C {lab_pin.sym} 1220 430 0 1 {name=l111 sig_type=std_logic lab=AF3}
C {lab_pin.sym} 1220 400 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {six RS units at a sixth of the current, so the replica's gate sits where the degenerated mirror's does} 1260 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1220 600 0 0 {name=RBF1 w=2u l=15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 570 0 1 {name=l200 sig_type=std_logic lab=AF3}
C {lab_pin.sym} 1220 630 0 1 {name=l201 sig_type=std_logic lab=BF1}
C {sg13g2_pr/rppd.sym} 1320 600 0 0 {name=RBF2 w=2u l=15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 570 0 1 {name=l202 sig_type=std_logic lab=BF1}
C {lab_pin.sym} 1320 630 0 1 {name=l203 sig_type=std_logic lab=BF2}
C {sg13g2_pr/rppd.sym} 1420 600 0 0 {name=RBF3 w=2u l=15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 570 0 1 {name=l204 sig_type=std_logic lab=BF2}
C {lab_pin.sym} 1420 630 0 1 {name=l205 sig_type=std_logic lab=BF3}
C {sg13g2_pr/rppd.sym} 1520 600 0 0 {name=RBF4 w=2u l=15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 570 0 1 {name=l206 sig_type=std_logic lab=BF3}
C {lab_pin.sym} 1520 630 0 1 {name=l207 sig_type=std_logic lab=BF4}
C {sg13g2_pr/rppd.sym} 1620 600 0 0 {name=RBF5 w=2u l=15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1620 570 0 1 {name=l208 sig_type=std_logic lab=BF4}
C {lab_pin.sym} 1620 630 0 1 {name=l209 sig_type=std_logic lab=BF5}
C {sg13g2_pr/rppd.sym} 1720 600 0 0 {name=RBF6 w=2u l=15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1720 570 0 1 {name=l210 sig_type=std_logic lab=BF5}
C {lab_pin.sym} 1720 630 0 1 {name=l211 sig_type=std_logic lab=VSS}
T {cascodes hold the n control and its replica near one vgs of vds: at 3.6 V the bare device's impact ionisation gave the miller nodes a negative conductance} 40 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=MNFC l=1u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l300 sig_type=std_logic lab=X1}
C {lab_pin.sym} -20 500 0 0 {name=l301 sig_type=std_logic lab=VABNC}
C {lab_pin.sym} 20 530 0 1 {name=l302 sig_type=std_logic lab=XF}
C {lab_pin.sym} 20 500 0 1 {name=l303 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 500 0 0 {name=MNAC l=1u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l304 sig_type=std_logic lab=GP}
C {lab_pin.sym} 280 500 0 0 {name=l305 sig_type=std_logic lab=VABNC}
C {lab_pin.sym} 320 530 0 1 {name=l306 sig_type=std_logic lab=XA}
C {lab_pin.sym} 320 500 0 1 {name=l307 sig_type=std_logic lab=VSS}
T {vabnc stack: vabn's copy plus one unit; its source may leave saturation at 2.7 V while vabn stays put} 1860 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 0 0 0 {name=MBN5 l=4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l308 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1880 0 0 0 {name=l309 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1920 30 0 1 {name=l310 sig_type=std_logic lab=VABNC}
C {lab_pin.sym} 1920 0 0 1 {name=l311 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 200 0 0 {name=MBN4 l=1u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 170 0 1 {name=l312 sig_type=std_logic lab=VABNC}
C {lab_pin.sym} 1880 200 0 0 {name=l313 sig_type=std_logic lab=VABNC}
C {lab_pin.sym} 1920 230 0 1 {name=l314 sig_type=std_logic lab=AC2}
C {lab_pin.sym} 1920 200 0 1 {name=l315 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 400 0 0 {name=MBN6 l=1u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 370 0 1 {name=l316 sig_type=std_logic lab=AC2}
C {lab_pin.sym} 1880 400 0 0 {name=l317 sig_type=std_logic lab=AC2}
C {lab_pin.sym} 1920 430 0 1 {name=l318 sig_type=std_logic lab=AC3}
C {lab_pin.sym} 1920 400 0 1 {name=l319 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 600 0 0 {name=MBN7 l=0.5u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 570 0 1 {name=l320 sig_type=std_logic lab=AC3}
C {lab_pin.sym} 1880 600 0 0 {name=l321 sig_type=std_logic lab=AC3}
C {lab_pin.sym} 1920 630 0 1 {name=l322 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 600 0 1 {name=l323 sig_type=std_logic lab=VSS}
