v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=A}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=B}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=ENB}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN l=0.45u w=50u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=A}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=B}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {ten unit fingers, Ron 122 ohm max at ss -40 C} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MP l=0.4u w=120u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=A}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=B}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {ten unit fingers} 280 50 0 0 0.2 0.2 {}
