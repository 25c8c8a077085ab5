v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -700 0 0 {name=M1
l="tcleval([brosize bootstrap_switch M1 l])"
w="tcleval([brosize bootstrap_switch M1 w])"
ng="tcleval([brosize bootstrap_switch M1 ng])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -730 0 1 {name=l1 sig_type=std_logic lab=vout}
C {lab_pin.sym} 180 -700 0 0 {name=l2 sig_type=std_logic lab=gate}
C {lab_pin.sym} 220 -670 0 1 {name=l3 sig_type=std_logic lab=vin}
C {lab_pin.sym} 220 -700 0 1 {name=l4 sig_type=std_logic lab=pwsw}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -700 0 0 {name=Mwp
l="tcleval([brosize bootstrap_switch Mwp l])"
w="tcleval([brosize bootstrap_switch Mwp w])"
ng="tcleval([brosize bootstrap_switch Mwp ng])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -730 0 1 {name=l5 sig_type=std_logic lab=pwsw}
C {lab_pin.sym} 380 -700 0 0 {name=l6 sig_type=std_logic lab=hldd}
C {lab_pin.sym} 420 -670 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -700 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -700 0 0 {name=Mwk
l="tcleval([brosize bootstrap_switch Mwk l])"
w="tcleval([brosize bootstrap_switch Mwk w])"
ng="tcleval([brosize bootstrap_switch Mwk ng])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -730 0 1 {name=l13 sig_type=std_logic lab=pwsw}
C {lab_pin.sym} 780 -700 0 0 {name=l14 sig_type=std_logic lab=gate}
C {lab_pin.sym} 820 -670 0 1 {name=l15 sig_type=std_logic lab=vin}
C {lab_pin.sym} 820 -700 0 1 {name=l16 sig_type=std_logic lab=pwsw}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -450 0 0 {name=Mbin
l="tcleval([brosize bootstrap_switch Mbin l])"
w="tcleval([brosize bootstrap_switch Mbin w])"
ng="tcleval([brosize bootstrap_switch Mbin ng])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -480 0 1 {name=l17 sig_type=std_logic lab=vin}
C {lab_pin.sym} 180 -450 0 0 {name=l18 sig_type=std_logic lab=gate}
C {lab_pin.sym} 220 -420 0 1 {name=l19 sig_type=std_logic lab=bot}
C {lab_pin.sym} 220 -450 0 1 {name=l20 sig_type=std_logic lab=bot}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -450 0 0 {name=Mpb
l="tcleval([brosize bootstrap_switch Mpb l])"
w="tcleval([brosize bootstrap_switch Mpb w])"
ng="tcleval([brosize bootstrap_switch Mpb ng])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -480 0 1 {name=l21 sig_type=std_logic lab=pg}
C {lab_pin.sym} 380 -450 0 0 {name=l22 sig_type=std_logic lab=gate}
C {lab_pin.sym} 420 -420 0 1 {name=l23 sig_type=std_logic lab=bot}
C {lab_pin.sym} 420 -450 0 1 {name=l24 sig_type=std_logic lab=bot}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -450 0 0 {name=Mpt
l="tcleval([brosize bootstrap_switch Mpt l])"
w="tcleval([brosize bootstrap_switch Mpt w])"
ng="tcleval([brosize bootstrap_switch Mpt ng])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -480 0 1 {name=l25 sig_type=std_logic lab=pg}
C {lab_pin.sym} 580 -450 0 0 {name=l26 sig_type=std_logic lab=trk}
C {lab_pin.sym} 620 -420 0 1 {name=l27 sig_type=std_logic lab=bot}
C {lab_pin.sym} 620 -450 0 1 {name=l28 sig_type=std_logic lab=bot}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -450 0 0 {name=Mqn
l="tcleval([brosize bootstrap_switch Mqn l])"
w="tcleval([brosize bootstrap_switch Mqn w])"
ng="tcleval([brosize bootstrap_switch Mqn ng])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -480 0 1 {name=l29 sig_type=std_logic lab=qg}
C {lab_pin.sym} 780 -450 0 0 {name=l30 sig_type=std_logic lab=pg}
C {lab_pin.sym} 820 -420 0 1 {name=l31 sig_type=std_logic lab=bot}
C {lab_pin.sym} 820 -450 0 1 {name=l32 sig_type=std_logic lab=bot}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -200 0 0 {name=Mc
l="tcleval([brosize bootstrap_switch Mc l])"
w="tcleval([brosize bootstrap_switch Mc w])"
ng="tcleval([brosize bootstrap_switch Mc ng])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -230 0 1 {name=l33 sig_type=std_logic lab=gate}
C {lab_pin.sym} 180 -200 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -170 0 1 {name=l35 sig_type=std_logic lab=casc}
C {lab_pin.sym} 220 -200 0 1 {name=l36 sig_type=std_logic lab=casc}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -200 0 0 {name=Md
l="tcleval([brosize bootstrap_switch Md l])"
w="tcleval([brosize bootstrap_switch Md w])"
ng="tcleval([brosize bootstrap_switch Md ng])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -230 0 1 {name=l37 sig_type=std_logic lab=casc}
C {lab_pin.sym} 380 -200 0 0 {name=l38 sig_type=std_logic lab=hld}
C {lab_pin.sym} 420 -170 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -200 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -200 0 0 {name=Mb
l="tcleval([brosize bootstrap_switch Mb l])"
w="tcleval([brosize bootstrap_switch Mb w])"
ng="tcleval([brosize bootstrap_switch Mb ng])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -230 0 1 {name=l41 sig_type=std_logic lab=bot}
C {lab_pin.sym} 580 -200 0 0 {name=l42 sig_type=std_logic lab=hldd}
C {lab_pin.sym} 620 -170 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -200 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -700 0 0 {name=Mp
l="tcleval([brosize bootstrap_switch Mp l])"
w="tcleval([brosize bootstrap_switch Mp w])"
ng="tcleval([brosize bootstrap_switch Mp ng])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -670 0 1 {name=l45 sig_type=std_logic lab=top}
C {lab_pin.sym} 1180 -700 0 0 {name=l46 sig_type=std_logic lab=qg}
C {lab_pin.sym} 1220 -730 0 1 {name=l47 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1220 -700 0 1 {name=l48 sig_type=std_logic lab=nwp}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -700 0 0 {name=Mw3
l="tcleval([brosize bootstrap_switch Mw3 l])"
w="tcleval([brosize bootstrap_switch Mw3 w])"
ng="tcleval([brosize bootstrap_switch Mw3 ng])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -670 0 1 {name=l49 sig_type=std_logic lab=nwp}
C {lab_pin.sym} 1380 -700 0 0 {name=l50 sig_type=std_logic lab=qg}
C {lab_pin.sym} 1420 -730 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -700 0 1 {name=l52 sig_type=std_logic lab=nwp}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -700 0 0 {name=Mw4
l="tcleval([brosize bootstrap_switch Mw4 l])"
w="tcleval([brosize bootstrap_switch Mw4 w])"
ng="tcleval([brosize bootstrap_switch Mw4 ng])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -670 0 1 {name=l53 sig_type=std_logic lab=nwp}
C {lab_pin.sym} 1580 -700 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -730 0 1 {name=l55 sig_type=std_logic lab=top}
C {lab_pin.sym} 1620 -700 0 1 {name=l56 sig_type=std_logic lab=nwp}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -450 0 0 {name=Ms
l="tcleval([brosize bootstrap_switch Ms l])"
w="tcleval([brosize bootstrap_switch Ms w])"
ng="tcleval([brosize bootstrap_switch Ms ng])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -420 0 1 {name=l57 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1180 -450 0 0 {name=l58 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1220 -480 0 1 {name=l59 sig_type=std_logic lab=top}
C {lab_pin.sym} 1220 -450 0 1 {name=l60 sig_type=std_logic lab=top}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -450 0 0 {name=Mqp
l="tcleval([brosize bootstrap_switch Mqp l])"
w="tcleval([brosize bootstrap_switch Mqp w])"
ng="tcleval([brosize bootstrap_switch Mqp ng])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -420 0 1 {name=l61 sig_type=std_logic lab=qg}
C {lab_pin.sym} 1380 -450 0 0 {name=l62 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1420 -480 0 1 {name=l63 sig_type=std_logic lab=top}
C {lab_pin.sym} 1420 -450 0 1 {name=l64 sig_type=std_logic lab=top}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -200 0 0 {name=Mpu
l="tcleval([brosize bootstrap_switch Mpu l])"
w="tcleval([brosize bootstrap_switch Mpu w])"
ng="tcleval([brosize bootstrap_switch Mpu ng])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -170 0 1 {name=l65 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1180 -200 0 0 {name=l66 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1220 -230 0 1 {name=l67 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1220 -200 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -200 0 0 {name=Mk
l="tcleval([brosize bootstrap_switch Mk l])"
w="tcleval([brosize bootstrap_switch Mk w])"
ng="tcleval([brosize bootstrap_switch Mk ng])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -170 0 1 {name=l69 sig_type=std_logic lab=casc}
C {lab_pin.sym} 1380 -200 0 0 {name=l70 sig_type=std_logic lab=hld}
C {lab_pin.sym} 1420 -230 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -200 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1700 -450 0 0 {name=Cb
model=cap_cmim
w="tcleval([brosize bootstrap_switch Cb w])"
l="tcleval([brosize bootstrap_switch Cb l])"
m=1
spiceprefix=X
}
C {lab_pin.sym} 1700 -480 0 1 {name=l73 sig_type=std_logic lab=top}
C {lab_pin.sym} 1700 -420 0 1 {name=l74 sig_type=std_logic lab=bot}
C {sg13g2_pr/isolbox.sym} 1000 -700 0 0 {name=D1
model=isolbox
l="tcleval([brosize bootstrap_switch D1 l])"
w="tcleval([brosize bootstrap_switch D1 w])"
spiceprefix=X
}
C {lab_pin.sym} 1000 -760 0 1 {name=l75 sig_type=std_logic lab=pwsw}
C {lab_pin.sym} 1000 -700 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 -640 0 1 {name=l77 sig_type=std_logic lab=vss}
C {sg13g2_pr/isolbox.sym} 1000 -450 0 0 {name=D2
model=isolbox
l="tcleval([brosize bootstrap_switch D2 l])"
w="tcleval([brosize bootstrap_switch D2 w])"
spiceprefix=X
}
C {lab_pin.sym} 1000 -510 0 1 {name=l78 sig_type=std_logic lab=bot}
C {lab_pin.sym} 1000 -450 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 -390 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/isolbox.sym} 1000 -200 0 0 {name=D3
model=isolbox
l="tcleval([brosize bootstrap_switch D3 l])"
w="tcleval([brosize bootstrap_switch D3 w])"
spiceprefix=X
}
C {lab_pin.sym} 1000 -260 0 1 {name=l81 sig_type=std_logic lab=casc}
C {lab_pin.sym} 1000 -200 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 -140 0 1 {name=l83 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=Mtn
l="tcleval([brosize bootstrap_switch Mtn l])"
w="tcleval([brosize bootstrap_switch Mtn w])"
ng="tcleval([brosize bootstrap_switch Mtn ng])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 70 0 1 {name=l84 sig_type=std_logic lab=vout}
C {lab_pin.sym} 180 100 0 0 {name=l85 sig_type=std_logic lab=pre}
C {lab_pin.sym} 220 130 0 1 {name=l86 sig_type=std_logic lab=vin}
C {lab_pin.sym} 220 100 0 1 {name=l87 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 100 0 0 {name=Mtp
l="tcleval([brosize bootstrap_switch Mtp l])"
w="tcleval([brosize bootstrap_switch Mtp w])"
ng="tcleval([brosize bootstrap_switch Mtp ng])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 130 0 1 {name=l88 sig_type=std_logic lab=vin}
C {lab_pin.sym} 380 100 0 0 {name=l89 sig_type=std_logic lab=preb}
C {lab_pin.sym} 420 70 0 1 {name=l90 sig_type=std_logic lab=vout}
C {lab_pin.sym} 420 100 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=Min
l="tcleval([brosize bootstrap_switch Min l])"
w="tcleval([brosize bootstrap_switch Min w])"
ng="tcleval([brosize bootstrap_switch Min ng])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 70 0 1 {name=l92 sig_type=std_logic lab=preb}
C {lab_pin.sym} 580 100 0 0 {name=l93 sig_type=std_logic lab=pre}
C {lab_pin.sym} 620 130 0 1 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=l95 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 100 0 0 {name=Mip
l="tcleval([brosize bootstrap_switch Mip l])"
w="tcleval([brosize bootstrap_switch Mip w])"
ng="tcleval([brosize bootstrap_switch Mip ng])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 130 0 1 {name=l96 sig_type=std_logic lab=preb}
C {lab_pin.sym} 780 100 0 0 {name=l97 sig_type=std_logic lab=pre}
C {lab_pin.sym} 820 70 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 100 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {ipin.sym} 60 -1000 0 0 {name=p1 lab=vin}
C {opin.sym} 60 -970 0 0 {name=p2 lab=vout}
C {ipin.sym} 60 -940 0 0 {name=p3 lab=trk}
C {ipin.sym} 60 -790 0 0 {name=p8 lab=pre}
C {ipin.sym} 60 -910 0 0 {name=p4 lab=hld}
C {ipin.sym} 60 -880 0 0 {name=p5 lab=hldd}
C {ipin.sym} 60 -760 0 0 {name=p9 lab=pd}
C {iopin.sym} 60 -850 0 0 {name=p6 lab=vdd}
C {iopin.sym} 60 -820 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -950 0 0 {name=Mpd
l="tcleval([brosize bootstrap_switch Mpd l])"
w="tcleval([brosize bootstrap_switch Mpd w])"
ng="tcleval([brosize bootstrap_switch Mpd ng])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -920 0 1 {name=l100 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1180 -950 0 0 {name=l101 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1220 -980 0 1 {name=l102 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1220 -950 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 100 0 0 {name=Mvb
l="tcleval([brosize bootstrap_switch Mvb l])"
w="tcleval([brosize bootstrap_switch Mvb w])"
ng="tcleval([brosize bootstrap_switch Mvb ng])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 70 0 1 {name=l104 sig_type=std_logic lab=vp}
C {lab_pin.sym} 980 100 0 0 {name=l105 sig_type=std_logic lab=trk}
C {lab_pin.sym} 1020 130 0 1 {name=l106 sig_type=std_logic lab=preb}
C {lab_pin.sym} 1020 100 0 1 {name=l107 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 100 0 0 {name=Mcb
l="tcleval([brosize bootstrap_switch Mcb l])"
w="tcleval([brosize bootstrap_switch Mcb w])"
ng="tcleval([brosize bootstrap_switch Mcb ng])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 70 0 1 {name=l108 sig_type=std_logic lab=casc}
C {lab_pin.sym} 1180 100 0 0 {name=l109 sig_type=std_logic lab=trk}
C {lab_pin.sym} 1220 130 0 1 {name=l110 sig_type=std_logic lab=preb}
C {lab_pin.sym} 1220 100 0 1 {name=l111 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -950 0 0 {name=Mr
l="tcleval([brosize bootstrap_switch Mr l])"
w="tcleval([brosize bootstrap_switch Mr w])"
ng="tcleval([brosize bootstrap_switch Mr ng])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -920 0 1 {name=l112 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1380 -950 0 0 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 -980 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -950 0 1 {name=l115 sig_type=std_logic lab=vdd}
