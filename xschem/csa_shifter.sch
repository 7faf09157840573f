v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=IN}
C {opin.sym} -400 -570 0 0 {name=p2 lab=OUT}
C {opin.sym} -400 -540 0 0 {name=p3 lab=OUTB}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=VDDD}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPI l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=inb}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=MNI l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l5 sig_type=std_logic lab=inb}
C {lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 190 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 160 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {input inverter on VDDD, hv like the rest of the IP} -20 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=MN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l9 sig_type=std_logic lab=a}
C {lab_pin.sym} 280 200 0 0 {name=l10 sig_type=std_logic lab=IN}
C {lab_pin.sym} 320 230 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 200 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {pull-down beats latch 4x at 1.08 V} 280 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l13 sig_type=std_logic lab=b}
C {lab_pin.sym} 580 200 0 0 {name=l14 sig_type=std_logic lab=inb}
C {lab_pin.sym} 620 230 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -100 0 0 {name=MPA l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -70 0 1 {name=l17 sig_type=std_logic lab=a}
C {lab_pin.sym} 280 -100 0 0 {name=l18 sig_type=std_logic lab=b}
C {lab_pin.sym} 320 -130 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -100 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {weak latch pull-ups} 280 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -100 0 0 {name=MPB l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -70 0 1 {name=l21 sig_type=std_logic lab=b}
C {lab_pin.sym} 580 -100 0 0 {name=l22 sig_type=std_logic lab=a}
C {lab_pin.sym} 620 -130 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -100 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -250 0 0 {name=MPD l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -220 0 1 {name=l25 sig_type=std_logic lab=clear}
C {lab_pin.sym} 880 -250 0 0 {name=l26 sig_type=std_logic lab=clear}
C {lab_pin.sym} 920 -280 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -250 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {diode, current limit} 880 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -50 0 0 {name=MPC l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -20 0 1 {name=l29 sig_type=std_logic lab=a}
C {lab_pin.sym} 880 -50 0 0 {name=l30 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 920 -80 0 1 {name=l31 sig_type=std_logic lab=clear}
C {lab_pin.sym} 920 -50 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {raises a when VDDD absent, 30 nA while IN = 1} 880 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=MNC l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l33 sig_type=std_logic lab=b}
C {lab_pin.sym} 880 200 0 0 {name=l34 sig_type=std_logic lab=a}
C {lab_pin.sym} 920 230 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 200 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {pulls b down once a is high} 880 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1250 -100 0 0 {name=MPB1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -130 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1230 -100 0 0 {name=l38 sig_type=std_logic lab=b}
C {lab_pin.sym} 1270 -70 0 1 {name=l39 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1270 -100 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 60 0 0 {name=MNB1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 30 0 1 {name=l41 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1230 60 0 0 {name=l42 sig_type=std_logic lab=b}
C {lab_pin.sym} 1270 90 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1270 60 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -100 0 0 {name=MPB2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 -100 0 0 {name=l46 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1520 -70 0 1 {name=l47 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1520 -100 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 60 0 0 {name=MNB2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l49 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1480 60 0 0 {name=l50 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1520 90 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 60 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {drives a gate half, 200 fF} 1480 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1750 -100 0 0 {name=MPA1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 -130 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1730 -100 0 0 {name=l54 sig_type=std_logic lab=a}
C {lab_pin.sym} 1770 -70 0 1 {name=l55 sig_type=std_logic lab=outbn}
C {lab_pin.sym} 1770 -100 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 60 0 0 {name=MNA1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 30 0 1 {name=l57 sig_type=std_logic lab=outbn}
C {lab_pin.sym} 1730 60 0 0 {name=l58 sig_type=std_logic lab=a}
C {lab_pin.sym} 1770 90 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1770 60 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -100 0 0 {name=MPA2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 -100 0 0 {name=l62 sig_type=std_logic lab=outbn}
C {lab_pin.sym} 2020 -70 0 1 {name=l63 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 2020 -100 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 60 0 0 {name=MNA2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l65 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 1980 60 0 0 {name=l66 sig_type=std_logic lab=outbn}
C {lab_pin.sym} 2020 90 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 60 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {capa.sym} 300 500 0 0 {name=CW1 m=1 value=20f}
C {lab_pin.sym} 300 470 0 1 {name=l69 sig_type=std_logic lab=IN}
C {lab_pin.sym} 300 530 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {capa.sym} 450 500 0 0 {name=CW2 m=1 value=20f}
C {lab_pin.sym} 450 470 0 1 {name=l71 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 450 530 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {capa.sym} 600 500 0 0 {name=CW3 m=1 value=20f}
C {lab_pin.sym} 600 470 0 1 {name=l73 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 600 530 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {capa.sym} 750 500 0 0 {name=CW4 m=1 value=5f}
C {lab_pin.sym} 750 470 0 1 {name=l75 sig_type=std_logic lab=a}
C {lab_pin.sym} 750 530 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {capa.sym} 900 500 0 0 {name=CW5 m=1 value=5f}
C {lab_pin.sym} 900 470 0 1 {name=l77 sig_type=std_logic lab=b}
C {lab_pin.sym} 900 530 0 1 {name=l78 sig_type=std_logic lab=VSS}
