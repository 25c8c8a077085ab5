v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {isolated_nmos    one hv NMOS in an isolated p-well} 0 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -300 0 0 {name=M1
l="tcleval([brosize isolated_nmos M1 l])"
w="tcleval([brosize isolated_nmos M1 w])"
ng="tcleval([brosize isolated_nmos M1 ng])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/isolbox.sym} 500 -300 0 0 {name=D1
model=isolbox
l="tcleval([brosize isolated_nmos D1 l])"
w="tcleval([brosize isolated_nmos D1 w])"
spiceprefix=X
}
C {iopin.sym} 60 -440 0 1 {name=p1 lab=d}
C {iopin.sym} 60 -400 0 1 {name=p2 lab=g}
C {iopin.sym} 60 -360 0 1 {name=p3 lab=s}
C {iopin.sym} 60 -320 0 1 {name=p4 lab=pw}
C {iopin.sym} 60 -280 0 1 {name=p5 lab=iso}
C {iopin.sym} 60 -240 0 1 {name=p6 lab=vss}
C {lab_pin.sym} 320 -330 0 1 {name=l1 sig_type=std_logic lab=d}
C {lab_pin.sym} 280 -300 0 0 {name=l2 sig_type=std_logic lab=g}
C {lab_pin.sym} 320 -270 0 1 {name=l3 sig_type=std_logic lab=s}
C {lab_pin.sym} 320 -300 0 1 {name=l4 sig_type=std_logic lab=pw}
C {lab_pin.sym} 500 -360 0 1 {name=l5 sig_type=std_logic lab=pw}
C {lab_pin.sym} 500 -300 0 1 {name=l6 sig_type=std_logic lab=iso}
C {lab_pin.sym} 500 -240 0 1 {name=l7 sig_type=std_logic lab=vss}
