v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -300 -600 0 0 {name=p1 lab=VBP}
C {opin.sym} -300 -570 0 0 {name=p2 lab=VBN}
C {opin.sym} -300 -540 0 0 {name=p3 lab=VCP}
C {opin.sym} -300 -510 0 0 {name=p4 lab=VCN}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=VSS}
T {core mirror, one load unit each, so VBP serves 16u/4u units directly} -40 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MP1 l=4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 -270 0 1 {name=l3 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 0 {name=MP2 l=4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -300 0 0 {name=l6 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 320 -270 0 1 {name=l7 sig_type=std_logic lab=NA}
C {lab_pin.sym} 320 -300 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {core pair, K = 4, W/L = 100 for weak inversion at 3 uA, L = 2 um against DIBL} -40 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN2 l=2u w=800u ng=80 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=NA}
C {lab_pin.sym} 20 30 0 1 {name=l11 sig_type=std_logic lab=RS}
C {lab_pin.sym} 20 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MN1 l=2u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l13 sig_type=std_logic lab=NA}
C {lab_pin.sym} 280 0 0 0 {name=l14 sig_type=std_logic lab=NA}
C {lab_pin.sym} 320 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {14 kohm for 3 uA: with the bulk on VSS the pair drops UT ln K, plus a moderate-inversion excess} -40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 200 0 0 {name=R1 w=1u l=53.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 170 0 1 {name=l17 sig_type=std_logic lab=RS}
C {lab_pin.sym} 20 230 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {VBN, one n load unit drawn four and nine times over at the same W/L, since it sets the n tail against the p tail} 860 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -300 0 0 {name=MP3 l=8u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -300 0 0 {name=l20 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 920 -270 0 1 {name=l21 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 920 -300 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MN3 l=12u w=24u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l23 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 880 0 0 0 {name=l24 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 920 30 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {VCN, a replica of MN10 on half the p-pair replica plus a PTAT step} 1160 -380 0 0 0.2 0.2 {}
T {fold nodes 0.29 V at ff_hot to 0.36 V at ss_cold, midway between the mirror and the p pair} 1160 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -300 0 0 {name=MP4 l=4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -300 0 0 {name=l28 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1220 -270 0 1 {name=l29 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1220 -300 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -100 0 0 {name=MNC l=1u w=12u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l31 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1180 -100 0 0 {name=l32 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1220 -70 0 1 {name=l33 sig_type=std_logic lab=S}
C {lab_pin.sym} 1220 -100 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {divider halves Q, MNC's current adds the step} 1240 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1220 100 0 0 {name=RA w=1u l=158u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 70 0 1 {name=l35 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1220 130 0 1 {name=l36 sig_type=std_logic lab=S}
C {sg13g2_pr/rppd.sym} 1220 300 0 0 {name=RB w=1u l=158u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 270 0 1 {name=l37 sig_type=std_logic lab=S}
C {lab_pin.sym} 1220 330 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {p-pair replica, the p pair's density and length, well on its source} 1500 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -300 0 0 {name=MP4B l=4u w=48u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 -300 0 0 {name=l40 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1520 -270 0 1 {name=l41 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1520 -300 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 100 0 0 {name=MP5 l=1u w=300u ng=15 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=l43 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1480 100 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 130 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 100 0 1 {name=l46 sig_type=std_logic lab=Q}
T {VCP, one n unit through 88 kohm, a PTAT drop that follows the top sources' saturation voltage} 1760 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1820 -300 0 0 {name=R3 w=1u l=340u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 -330 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -270 0 1 {name=l48 sig_type=std_logic lab=SP}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -100 0 0 {name=MP6 l=1u w=24u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 1 {name=l49 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1780 -100 0 0 {name=l50 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1820 -70 0 1 {name=l51 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1820 -100 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {quarter of a p cascode} 1760 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 100 0 0 {name=MN4 l=4u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 1 {name=l53 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1780 100 0 0 {name=l54 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1820 130 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 100 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {start-up, released by a copy of the core current} 2060 -380 0 0 0.2 0.2 {}
T {pull-up at a third of the smallest unit current, 60 um long} 2060 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -300 0 0 {name=MPS l=60u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -330 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 -300 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 -270 0 1 {name=l59 sig_type=std_logic lab=SU}
C {lab_pin.sym} 2120 -300 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {one n unit, pulls SU to a few mV once the core runs} 2060 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=MNS l=4u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l61 sig_type=std_logic lab=SU}
C {lab_pin.sym} 2080 0 0 0 {name=l62 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2120 30 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {injector, pulls VBP down while SU is high} 2360 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=MNI l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l65 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2380 0 0 0 {name=l66 sig_type=std_logic lab=SU}
C {lab_pin.sym} 2420 30 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 0 0 1 {name=l68 sig_type=std_logic lab=VSS}
