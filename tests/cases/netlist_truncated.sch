v {xschem version=3.4.7 file_version=1.2
* Test case of domgm.netlist: the file ends inside an instance record.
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
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2
l=0.5u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=IN}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=