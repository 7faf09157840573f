v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=GP}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=GN}
C {opin.sym} -300 -600 0 0 {name=p3 lab=OUT}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -510 0 0 {name=p5 lab=VSS}
T {output pair, about 85 uA quiescent, gm near 2 mS for a 15 MHz pole} -40 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPO l=0.5u w=120u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=GP}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MNO l=0.5u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=GN}
C {lab_pin.sym} 20 230 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {miller halves, 2.5 pF each, 5 pF sets GBW with gm_tot} 260 -80 0 0 0.2 0.2 {}
T {bottom plates on OUT, whose 10 pF hides their substrate capacitance} 260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CCP model=cap_cmim w=41.0e-6 l=41.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l9 sig_type=std_logic lab=CP}
C {lab_pin.sym} 300 30 0 0 {name=l10 sig_type=std_logic lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=CCN model=cap_cmim w=41.0e-6 l=41.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l11 sig_type=std_logic lab=CN}
C {lab_pin.sym} 500 30 0 0 {name=l12 sig_type=std_logic lab=OUT}
T {zero nulling, 5.8 kohm, a left-half-plane zero for the phase of the n-pair loads} 260 120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 200 0 0 {name=RZP w=1e-6 l=22e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 170 0 0 {name=l13 sig_type=std_logic lab=CP}
C {lab_pin.sym} 300 230 0 0 {name=l14 sig_type=std_logic lab=GP}
C {sg13g2_pr/rppd.sym} 500 200 0 0 {name=RZN w=1e-6 l=22e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 170 0 0 {name=l15 sig_type=std_logic lab=CN}
C {lab_pin.sym} 500 230 0 0 {name=l16 sig_type=std_logic lab=GN}
