v {xschem version=3.4.7 file_version=1.2
* Test case of domgm.netlist: the symbol of M2 is misnamed.
}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=0.5u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmoz.sym} 200 0 0 0 {name=M2
l=0.5u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=IN}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=OUT}
C {iopin.sym} -200 -20 0 0 {name=p3 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l5 sig_type=std_logic lab=IN}
C {lab_pin.sym} 220 -30 0 1 {name=l6 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 220 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
