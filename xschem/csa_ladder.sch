v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -400 -600 0 0 {name=p1 lab=T1}
C {opin.sym} -400 -570 0 0 {name=p2 lab=T2}
C {opin.sym} -400 -540 0 0 {name=p3 lab=T3}
C {opin.sym} -400 -510 0 0 {name=p4 lab=T4}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=EN}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=ENB}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -390 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MP l=0.4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 -270 0 1 {name=l3 sig_type=std_logic lab=top}
C {lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {top switch, 0.6 % of a unit} -20 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MN l=0.45u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l5 sig_type=std_logic lab=bottom}
C {lab_pin.sym} -20 300 0 0 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 330 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {bottom switch, sets tap 1 error} -20 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -100 0 0 {name=R1 w=2u l=7.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -130 0 1 {name=l9 sig_type=std_logic lab=T1}
C {lab_pin.sym} 200 -70 0 1 {name=l10 sig_type=std_logic lab=bottom}
T {unit 994 ohm} 180 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 -100 0 0 {name=R2 w=2u l=7.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -130 0 1 {name=l11 sig_type=std_logic lab=unit_2}
C {lab_pin.sym} 320 -70 0 1 {name=l12 sig_type=std_logic lab=T1}
C {sg13g2_pr/rppd.sym} 440 -100 0 0 {name=R3 w=2u l=7.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 -130 0 1 {name=l13 sig_type=std_logic lab=unit_3}
C {lab_pin.sym} 440 -70 0 1 {name=l14 sig_type=std_logic lab=unit_2}
C {sg13g2_pr/rppd.sym} 560 -100 0 0 {name=R4 w=2u l=7.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -130 0 1 {name=l15 sig_type=std_logic lab=unit_4}
C {lab_pin.sym} 560 -70 0 1 {name=l16 sig_type=std_logic lab=unit_3}
C {sg13g2_pr/rppd.sym} 680 -100 0 0 {name=R5 w=2u l=7.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 -130 0 1 {name=l17 sig_type=std_logic lab=unit_5}
C {lab_pin.sym} 680 -70 0 1 {name=l18 sig_type=std_logic lab=unit_4}
C {sg13g2_pr/rppd.sym} 800 -100 0 0 {name=R6 w=2u l=7.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -130 0 1 {name=l19 sig_type=std_logic lab=unit_6}
C {lab_pin.sym} 800 -70 0 1 {name=l20 sig_type=std_logic lab=unit_5}
C {sg13g2_pr/rppd.sym} 920 -100 0 0 {name=R7 w=2u l=7.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 -130 0 1 {name=l21 sig_type=std_logic lab=unit_7}
C {lab_pin.sym} 920 -70 0 1 {name=l22 sig_type=std_logic lab=unit_6}
C {sg13g2_pr/rppd.sym} 1040 -100 0 0 {name=R8 w=2u l=7.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -130 0 1 {name=l23 sig_type=std_logic lab=unit_8}
C {lab_pin.sym} 1040 -70 0 1 {name=l24 sig_type=std_logic lab=unit_7}
C {sg13g2_pr/rppd.sym} 1160 -100 0 0 {name=R9 w=2u l=7.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 -130 0 1 {name=l25 sig_type=std_logic lab=unit_9}
C {lab_pin.sym} 1160 -70 0 1 {name=l26 sig_type=std_logic lab=unit_8}
C {sg13g2_pr/rppd.sym} 1280 -100 0 0 {name=R10 w=2u l=7.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -130 0 1 {name=l27 sig_type=std_logic lab=unit_10}
C {lab_pin.sym} 1280 -70 0 1 {name=l28 sig_type=std_logic lab=unit_9}
C {sg13g2_pr/rppd.sym} 1400 -100 0 0 {name=R11 w=2u l=7.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -130 0 1 {name=l29 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1400 -70 0 1 {name=l30 sig_type=std_logic lab=unit_10}
C {sg13g2_pr/rppd.sym} 1520 -100 0 0 {name=R12 w=2u l=7.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 -130 0 1 {name=l31 sig_type=std_logic lab=unit_12}
C {lab_pin.sym} 1520 -70 0 1 {name=l32 sig_type=std_logic lab=T2}
C {sg13g2_pr/rppd.sym} 1640 -100 0 0 {name=R13 w=2u l=7.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 -130 0 1 {name=l33 sig_type=std_logic lab=unit_13}
C {lab_pin.sym} 1640 -70 0 1 {name=l34 sig_type=std_logic lab=unit_12}
C {sg13g2_pr/rppd.sym} 1760 -100 0 0 {name=R14 w=2u l=7.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 -130 0 1 {name=l35 sig_type=std_logic lab=unit_14}
C {lab_pin.sym} 1760 -70 0 1 {name=l36 sig_type=std_logic lab=unit_13}
C {sg13g2_pr/rppd.sym} 1880 -100 0 0 {name=R15 w=2u l=7.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1880 -130 0 1 {name=l37 sig_type=std_logic lab=unit_15}
C {lab_pin.sym} 1880 -70 0 1 {name=l38 sig_type=std_logic lab=unit_14}
C {sg13g2_pr/rppd.sym} 2000 -100 0 0 {name=R16 w=2u l=7.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -130 0 1 {name=l39 sig_type=std_logic lab=unit_16}
C {lab_pin.sym} 2000 -70 0 1 {name=l40 sig_type=std_logic lab=unit_15}
C {sg13g2_pr/rppd.sym} 200 100 0 0 {name=R17 w=2u l=7.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 70 0 1 {name=l41 sig_type=std_logic lab=unit_17}
C {lab_pin.sym} 200 130 0 1 {name=l42 sig_type=std_logic lab=unit_16}
C {sg13g2_pr/rppd.sym} 320 100 0 0 {name=R18 w=2u l=7.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 70 0 1 {name=l43 sig_type=std_logic lab=unit_18}
C {lab_pin.sym} 320 130 0 1 {name=l44 sig_type=std_logic lab=unit_17}
C {sg13g2_pr/rppd.sym} 440 100 0 0 {name=R19 w=2u l=7.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 70 0 1 {name=l45 sig_type=std_logic lab=unit_19}
C {lab_pin.sym} 440 130 0 1 {name=l46 sig_type=std_logic lab=unit_18}
C {sg13g2_pr/rppd.sym} 560 100 0 0 {name=R20 w=2u l=7.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 70 0 1 {name=l47 sig_type=std_logic lab=unit_20}
C {lab_pin.sym} 560 130 0 1 {name=l48 sig_type=std_logic lab=unit_19}
C {sg13g2_pr/rppd.sym} 680 100 0 0 {name=R21 w=2u l=7.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 70 0 1 {name=l49 sig_type=std_logic lab=T3}
C {lab_pin.sym} 680 130 0 1 {name=l50 sig_type=std_logic lab=unit_20}
C {sg13g2_pr/rppd.sym} 800 100 0 0 {name=R22 w=2u l=7.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 70 0 1 {name=l51 sig_type=std_logic lab=unit_22}
C {lab_pin.sym} 800 130 0 1 {name=l52 sig_type=std_logic lab=T3}
C {sg13g2_pr/rppd.sym} 920 100 0 0 {name=R23 w=2u l=7.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 70 0 1 {name=l53 sig_type=std_logic lab=unit_23}
C {lab_pin.sym} 920 130 0 1 {name=l54 sig_type=std_logic lab=unit_22}
C {sg13g2_pr/rppd.sym} 1040 100 0 0 {name=R24 w=2u l=7.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 70 0 1 {name=l55 sig_type=std_logic lab=unit_24}
C {lab_pin.sym} 1040 130 0 1 {name=l56 sig_type=std_logic lab=unit_23}
C {sg13g2_pr/rppd.sym} 1160 100 0 0 {name=R25 w=2u l=7.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 70 0 1 {name=l57 sig_type=std_logic lab=unit_25}
C {lab_pin.sym} 1160 130 0 1 {name=l58 sig_type=std_logic lab=unit_24}
C {sg13g2_pr/rppd.sym} 1280 100 0 0 {name=R26 w=2u l=7.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 70 0 1 {name=l59 sig_type=std_logic lab=unit_26}
C {lab_pin.sym} 1280 130 0 1 {name=l60 sig_type=std_logic lab=unit_25}
C {sg13g2_pr/rppd.sym} 1400 100 0 0 {name=R27 w=2u l=7.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 70 0 1 {name=l61 sig_type=std_logic lab=unit_27}
C {lab_pin.sym} 1400 130 0 1 {name=l62 sig_type=std_logic lab=unit_26}
C {sg13g2_pr/rppd.sym} 1520 100 0 0 {name=R28 w=2u l=7.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 70 0 1 {name=l63 sig_type=std_logic lab=unit_28}
C {lab_pin.sym} 1520 130 0 1 {name=l64 sig_type=std_logic lab=unit_27}
C {sg13g2_pr/rppd.sym} 1640 100 0 0 {name=R29 w=2u l=7.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 70 0 1 {name=l65 sig_type=std_logic lab=unit_29}
C {lab_pin.sym} 1640 130 0 1 {name=l66 sig_type=std_logic lab=unit_28}
C {sg13g2_pr/rppd.sym} 1760 100 0 0 {name=R30 w=2u l=7.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 70 0 1 {name=l67 sig_type=std_logic lab=unit_30}
C {lab_pin.sym} 1760 130 0 1 {name=l68 sig_type=std_logic lab=unit_29}
C {sg13g2_pr/rppd.sym} 1880 100 0 0 {name=R31 w=2u l=7.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1880 70 0 1 {name=l69 sig_type=std_logic lab=T4}
C {lab_pin.sym} 1880 130 0 1 {name=l70 sig_type=std_logic lab=unit_30}
C {sg13g2_pr/rppd.sym} 2000 100 0 0 {name=R32 w=2u l=7.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 70 0 1 {name=l71 sig_type=std_logic lab=top}
C {lab_pin.sym} 2000 130 0 1 {name=l72 sig_type=std_logic lab=T4}
C {capa.sym} 200 500 0 0 {name=CW1 m=1 value=20f}
C {lab_pin.sym} 200 470 0 1 {name=l73 sig_type=std_logic lab=T1}
C {lab_pin.sym} 200 530 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {capa.sym} 320 500 0 0 {name=CW2 m=1 value=20f}
C {lab_pin.sym} 320 470 0 1 {name=l75 sig_type=std_logic lab=T2}
C {lab_pin.sym} 320 530 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {capa.sym} 440 500 0 0 {name=CW3 m=1 value=20f}
C {lab_pin.sym} 440 470 0 1 {name=l77 sig_type=std_logic lab=T3}
C {lab_pin.sym} 440 530 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {capa.sym} 560 500 0 0 {name=CW4 m=1 value=20f}
C {lab_pin.sym} 560 470 0 1 {name=l79 sig_type=std_logic lab=T4}
C {lab_pin.sym} 560 530 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {capa.sym} 680 500 0 0 {name=CW5 m=1 value=20f}
C {lab_pin.sym} 680 470 0 1 {name=l81 sig_type=std_logic lab=EN}
C {lab_pin.sym} 680 530 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {capa.sym} 800 500 0 0 {name=CW6 m=1 value=20f}
C {lab_pin.sym} 800 470 0 1 {name=l83 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 800 530 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {capa.sym} 920 500 0 0 {name=CW7 m=1 value=5f}
C {lab_pin.sym} 920 470 0 1 {name=l85 sig_type=std_logic lab=top}
C {lab_pin.sym} 920 530 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {capa.sym} 1040 500 0 0 {name=CW8 m=1 value=5f}
C {lab_pin.sym} 1040 470 0 1 {name=l87 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 1040 530 0 1 {name=l88 sig_type=std_logic lab=VSS}
