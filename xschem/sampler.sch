v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {clock_generator.sym} 300 -400 0 0 {name=x0}
C {lab_pin.sym} 180 -460 0 0 {name=l1 sig_type=std_logic lab=clk}
C {lab_pin.sym} 180 -400 0 0 {name=l2 sig_type=std_logic lab=pd}
C {lab_pin.sym} 420 -480 0 1 {name=l3 sig_type=std_logic lab=pre}
C {lab_pin.sym} 420 -440 0 1 {name=l4 sig_type=std_logic lab=trk}
C {lab_pin.sym} 420 -400 0 1 {name=l5 sig_type=std_logic lab=hld}
C {lab_pin.sym} 420 -360 0 1 {name=l6 sig_type=std_logic lab=hldd}
C {lab_pin.sym} 420 -320 0 1 {name=l7 sig_type=std_logic lab=pdl}
C {lab_pin.sym} 300 -540 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 -260 0 0 {name=l9 sig_type=std_logic lab=vss}
C {bootstrap_switch.sym} 800 -400 0 0 {name=x1}
C {lab_pin.sym} 680 -480 0 0 {name=l10 sig_type=std_logic lab=vin}
C {lab_pin.sym} 920 -480 0 1 {name=l11 sig_type=std_logic lab=vout}
C {lab_pin.sym} 680 -450 0 0 {name=l12 sig_type=std_logic lab=pre}
C {lab_pin.sym} 680 -420 0 0 {name=l13 sig_type=std_logic lab=trk}
C {lab_pin.sym} 680 -380 0 0 {name=l14 sig_type=std_logic lab=hld}
C {lab_pin.sym} 680 -340 0 0 {name=l15 sig_type=std_logic lab=hldd}
C {lab_pin.sym} 680 -310 0 0 {name=l16 sig_type=std_logic lab=pdl}
C {lab_pin.sym} 800 -540 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 -260 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1100 -400 0 0 {name=Cs
model=cap_cmim
w="tcleval([brosize sampler Cs w])"
l="tcleval([brosize sampler Cs l])"
m=1
spiceprefix=X
}
C {lab_pin.sym} 1100 -430 0 1 {name=l19 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1100 -370 0 1 {name=l20 sig_type=std_logic lab=vss}
C {ipin.sym} 60 -700 0 0 {name=p1 lab=vin}
C {opin.sym} 60 -670 0 0 {name=p2 lab=vout}
C {ipin.sym} 60 -640 0 0 {name=p3 lab=clk}
C {ipin.sym} 60 -610 0 0 {name=p4 lab=pd}
C {iopin.sym} 60 -580 0 0 {name=p5 lab=vdd}
C {iopin.sym} 60 -550 0 0 {name=p6 lab=vss}
