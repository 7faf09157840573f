v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=SP}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=SN}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=REF}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=OUT}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=AP}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=AM}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -390 0 0 {name=p8 lab=VSS}
T {one 5 kohm rppd unit everywhere, P and M halves alike} -400 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=R1P1 w=2u l=38.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 1 {name=l1 sig_type=std_logic lab=SP}
C {lab_pin.sym} 0 -270 0 1 {name=l2 sig_type=std_logic lab=sp_mid}
T {R1 unit} -20 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 160 -300 0 0 {name=R1N1 w=2u l=38.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 -330 0 1 {name=l3 sig_type=std_logic lab=SN}
C {lab_pin.sym} 160 -270 0 1 {name=l4 sig_type=std_logic lab=sn_mid}
C {sg13g2_pr/rppd.sym} 320 -300 0 0 {name=R1P2 w=2u l=38.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -330 0 1 {name=l5 sig_type=std_logic lab=sp_mid}
C {lab_pin.sym} 320 -270 0 1 {name=l6 sig_type=std_logic lab=AP}
C {sg13g2_pr/rppd.sym} 480 -300 0 0 {name=R1N2 w=2u l=38.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -330 0 1 {name=l7 sig_type=std_logic lab=sn_mid}
C {lab_pin.sym} 480 -270 0 1 {name=l8 sig_type=std_logic lab=AM}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -300 0 0 {name=MNP l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l9 sig_type=std_logic lab=AP}
C {lab_pin.sym} 780 -300 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -270 0 1 {name=l11 sig_type=std_logic lab=ap_gate}
C {lab_pin.sym} 820 -300 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {always on, one unit finger} 780 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 -300 0 0 {name=MPP l=0.4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -330 0 1 {name=l13 sig_type=std_logic lab=AP}
C {lab_pin.sym} 900 -300 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 -270 0 1 {name=l15 sig_type=std_logic lab=ap_gate}
C {lab_pin.sym} 940 -300 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -300 0 0 {name=MNN l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 1 {name=l17 sig_type=std_logic lab=AM}
C {lab_pin.sym} 1080 -300 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 -270 0 1 {name=l19 sig_type=std_logic lab=am_gate}
C {lab_pin.sym} 1120 -300 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 -300 0 0 {name=MPN l=0.4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 -330 0 1 {name=l21 sig_type=std_logic lab=AM}
C {lab_pin.sym} 1200 -300 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 -270 0 1 {name=l23 sig_type=std_logic lab=am_gate}
C {lab_pin.sym} 1240 -300 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R2P1 w=2u l=38.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l25 sig_type=std_logic lab=ap_gate}
C {lab_pin.sym} 0 30 0 1 {name=l26 sig_type=std_logic lab=ap_1}
T {R2 unit} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 160 0 0 0 {name=R2N1 w=2u l=38.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 -30 0 1 {name=l27 sig_type=std_logic lab=am_gate}
C {lab_pin.sym} 160 30 0 1 {name=l28 sig_type=std_logic lab=am_1}
C {sg13g2_pr/rppd.sym} 320 0 0 0 {name=R2P2 w=2u l=38.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -30 0 1 {name=l29 sig_type=std_logic lab=ap_1}
C {lab_pin.sym} 320 30 0 1 {name=l30 sig_type=std_logic lab=ap_2}
C {sg13g2_pr/rppd.sym} 480 0 0 0 {name=R2N2 w=2u l=38.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -30 0 1 {name=l31 sig_type=std_logic lab=am_1}
C {lab_pin.sym} 480 30 0 1 {name=l32 sig_type=std_logic lab=am_2}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=R2P3 w=2u l=38.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -30 0 1 {name=l33 sig_type=std_logic lab=ap_2}
C {lab_pin.sym} 640 30 0 1 {name=l34 sig_type=std_logic lab=ap_3}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R2N3 w=2u l=38.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 1 {name=l35 sig_type=std_logic lab=am_2}
C {lab_pin.sym} 800 30 0 1 {name=l36 sig_type=std_logic lab=am_3}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=R2P4 w=2u l=38.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -30 0 1 {name=l37 sig_type=std_logic lab=ap_3}
C {lab_pin.sym} 960 30 0 1 {name=l38 sig_type=std_logic lab=ap_4}
C {sg13g2_pr/rppd.sym} 1120 0 0 0 {name=R2N4 w=2u l=38.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 -30 0 1 {name=l39 sig_type=std_logic lab=am_3}
C {lab_pin.sym} 1120 30 0 1 {name=l40 sig_type=std_logic lab=am_4}
C {sg13g2_pr/rppd.sym} 1280 0 0 0 {name=R2P5 w=2u l=38.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -30 0 1 {name=l41 sig_type=std_logic lab=ap_4}
C {lab_pin.sym} 1280 30 0 1 {name=l42 sig_type=std_logic lab=ap_5}
C {sg13g2_pr/rppd.sym} 1440 0 0 0 {name=R2N5 w=2u l=38.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 -30 0 1 {name=l43 sig_type=std_logic lab=am_4}
C {lab_pin.sym} 1440 30 0 1 {name=l44 sig_type=std_logic lab=am_5}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R2P6 w=2u l=38.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 1 {name=l45 sig_type=std_logic lab=ap_5}
C {lab_pin.sym} 1600 30 0 1 {name=l46 sig_type=std_logic lab=ap_6}
C {sg13g2_pr/rppd.sym} 1760 0 0 0 {name=R2N6 w=2u l=38.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 -30 0 1 {name=l47 sig_type=std_logic lab=am_5}
C {lab_pin.sym} 1760 30 0 1 {name=l48 sig_type=std_logic lab=am_6}
C {sg13g2_pr/rppd.sym} 1920 0 0 0 {name=R2P7 w=2u l=38.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 -30 0 1 {name=l49 sig_type=std_logic lab=ap_6}
C {lab_pin.sym} 1920 30 0 1 {name=l50 sig_type=std_logic lab=ap_7}
C {sg13g2_pr/rppd.sym} 2080 0 0 0 {name=R2N7 w=2u l=38.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 -30 0 1 {name=l51 sig_type=std_logic lab=am_6}
C {lab_pin.sym} 2080 30 0 1 {name=l52 sig_type=std_logic lab=am_7}
C {sg13g2_pr/rppd.sym} 2240 0 0 0 {name=R2P8 w=2u l=38.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 -30 0 1 {name=l53 sig_type=std_logic lab=ap_7}
C {lab_pin.sym} 2240 30 0 1 {name=l54 sig_type=std_logic lab=ap_8}
C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=R2N8 w=2u l=38.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -30 0 1 {name=l55 sig_type=std_logic lab=am_7}
C {lab_pin.sym} 2400 30 0 1 {name=l56 sig_type=std_logic lab=am_8}
C {sg13g2_pr/rppd.sym} 2560 0 0 0 {name=R2P9 w=2u l=38.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2560 -30 0 1 {name=l57 sig_type=std_logic lab=ap_8}
C {lab_pin.sym} 2560 30 0 1 {name=l58 sig_type=std_logic lab=ap_9}
C {sg13g2_pr/rppd.sym} 2720 0 0 0 {name=R2N9 w=2u l=38.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2720 -30 0 1 {name=l59 sig_type=std_logic lab=am_8}
C {lab_pin.sym} 2720 30 0 1 {name=l60 sig_type=std_logic lab=am_9}
C {sg13g2_pr/rppd.sym} 2880 0 0 0 {name=R2P10 w=2u l=38.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2880 -30 0 1 {name=l61 sig_type=std_logic lab=ap_9}
C {lab_pin.sym} 2880 30 0 1 {name=l62 sig_type=std_logic lab=ap_10}
C {sg13g2_pr/rppd.sym} 3040 0 0 0 {name=R2N10 w=2u l=38.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3040 -30 0 1 {name=l63 sig_type=std_logic lab=am_9}
C {lab_pin.sym} 3040 30 0 1 {name=l64 sig_type=std_logic lab=am_10}
C {sg13g2_pr/rppd.sym} 3200 0 0 0 {name=R2P11 w=2u l=38.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 -30 0 1 {name=l65 sig_type=std_logic lab=ap_10}
C {lab_pin.sym} 3200 30 0 1 {name=l66 sig_type=std_logic lab=ap_11}
C {sg13g2_pr/rppd.sym} 3360 0 0 0 {name=R2N11 w=2u l=38.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3360 -30 0 1 {name=l67 sig_type=std_logic lab=am_10}
C {lab_pin.sym} 3360 30 0 1 {name=l68 sig_type=std_logic lab=am_11}
C {sg13g2_pr/rppd.sym} 3520 0 0 0 {name=R2P12 w=2u l=38.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3520 -30 0 1 {name=l69 sig_type=std_logic lab=ap_11}
C {lab_pin.sym} 3520 30 0 1 {name=l70 sig_type=std_logic lab=ap_12}
C {sg13g2_pr/rppd.sym} 3680 0 0 0 {name=R2N12 w=2u l=38.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3680 -30 0 1 {name=l71 sig_type=std_logic lab=am_11}
C {lab_pin.sym} 3680 30 0 1 {name=l72 sig_type=std_logic lab=am_12}
C {sg13g2_pr/rppd.sym} 3840 0 0 0 {name=R2P13 w=2u l=38.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3840 -30 0 1 {name=l73 sig_type=std_logic lab=ap_12}
C {lab_pin.sym} 3840 30 0 1 {name=l74 sig_type=std_logic lab=ap_13}
C {sg13g2_pr/rppd.sym} 4000 0 0 0 {name=R2N13 w=2u l=38.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4000 -30 0 1 {name=l75 sig_type=std_logic lab=am_12}
C {lab_pin.sym} 4000 30 0 1 {name=l76 sig_type=std_logic lab=am_13}
C {sg13g2_pr/rppd.sym} 4160 0 0 0 {name=R2P14 w=2u l=38.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4160 -30 0 1 {name=l77 sig_type=std_logic lab=ap_13}
C {lab_pin.sym} 4160 30 0 1 {name=l78 sig_type=std_logic lab=ap_14}
C {sg13g2_pr/rppd.sym} 4320 0 0 0 {name=R2N14 w=2u l=38.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4320 -30 0 1 {name=l79 sig_type=std_logic lab=am_13}
C {lab_pin.sym} 4320 30 0 1 {name=l80 sig_type=std_logic lab=am_14}
C {sg13g2_pr/rppd.sym} 4480 0 0 0 {name=R2P15 w=2u l=38.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4480 -30 0 1 {name=l81 sig_type=std_logic lab=ap_14}
C {lab_pin.sym} 4480 30 0 1 {name=l82 sig_type=std_logic lab=ap_15}
C {sg13g2_pr/rppd.sym} 4640 0 0 0 {name=R2N15 w=2u l=38.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4640 -30 0 1 {name=l83 sig_type=std_logic lab=am_14}
C {lab_pin.sym} 4640 30 0 1 {name=l84 sig_type=std_logic lab=am_15}
C {sg13g2_pr/rppd.sym} 4800 0 0 0 {name=R2P16 w=2u l=38.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4800 -30 0 1 {name=l85 sig_type=std_logic lab=ap_15}
C {lab_pin.sym} 4800 30 0 1 {name=l86 sig_type=std_logic lab=ap_16}
C {sg13g2_pr/rppd.sym} 4960 0 0 0 {name=R2N16 w=2u l=38.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4960 -30 0 1 {name=l87 sig_type=std_logic lab=am_15}
C {lab_pin.sym} 4960 30 0 1 {name=l88 sig_type=std_logic lab=am_16}
C {sg13g2_pr/rppd.sym} 5120 0 0 0 {name=R2P17 w=2u l=38.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5120 -30 0 1 {name=l89 sig_type=std_logic lab=ap_16}
C {lab_pin.sym} 5120 30 0 1 {name=l90 sig_type=std_logic lab=ap_17}
C {sg13g2_pr/rppd.sym} 5280 0 0 0 {name=R2N17 w=2u l=38.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5280 -30 0 1 {name=l91 sig_type=std_logic lab=am_16}
C {lab_pin.sym} 5280 30 0 1 {name=l92 sig_type=std_logic lab=am_17}
C {sg13g2_pr/rppd.sym} 5440 0 0 0 {name=R2P18 w=2u l=38.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5440 -30 0 1 {name=l93 sig_type=std_logic lab=ap_17}
C {lab_pin.sym} 5440 30 0 1 {name=l94 sig_type=std_logic lab=ap_18}
C {sg13g2_pr/rppd.sym} 5600 0 0 0 {name=R2N18 w=2u l=38.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5600 -30 0 1 {name=l95 sig_type=std_logic lab=am_17}
C {lab_pin.sym} 5600 30 0 1 {name=l96 sig_type=std_logic lab=am_18}
C {sg13g2_pr/rppd.sym} 5760 0 0 0 {name=R2P19 w=2u l=38.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5760 -30 0 1 {name=l97 sig_type=std_logic lab=ap_18}
C {lab_pin.sym} 5760 30 0 1 {name=l98 sig_type=std_logic lab=ap_19}
C {sg13g2_pr/rppd.sym} 5920 0 0 0 {name=R2N19 w=2u l=38.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5920 -30 0 1 {name=l99 sig_type=std_logic lab=am_18}
C {lab_pin.sym} 5920 30 0 1 {name=l100 sig_type=std_logic lab=am_19}
C {sg13g2_pr/rppd.sym} 6080 0 0 0 {name=R2P20 w=2u l=38.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6080 -30 0 1 {name=l101 sig_type=std_logic lab=ap_19}
C {lab_pin.sym} 6080 30 0 1 {name=l102 sig_type=std_logic lab=REF}
C {sg13g2_pr/rppd.sym} 6240 0 0 0 {name=R2N20 w=2u l=38.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6240 -30 0 1 {name=l103 sig_type=std_logic lab=am_19}
C {lab_pin.sym} 6240 30 0 1 {name=l104 sig_type=std_logic lab=OUT}
