v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -1600 0 0 {name=Mck1n
l="tcleval([brosize clock_generator Mck1n l])"
w="tcleval([brosize clock_generator Mck1n w])"
ng="tcleval([brosize clock_generator Mck1n ng])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -1630 0 1 {name=l1 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 180 -1600 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 -1570 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -1600 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -1600 0 0 {name=Mck1p
l="tcleval([brosize clock_generator Mck1p l])"
w="tcleval([brosize clock_generator Mck1p w])"
ng="tcleval([brosize clock_generator Mck1p ng])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -1630 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -1600 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 420 -1570 0 1 {name=l7 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 420 -1600 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -1600 0 0 {name=Mck2n
l="tcleval([brosize clock_generator Mck2n l])"
w="tcleval([brosize clock_generator Mck2n w])"
ng="tcleval([brosize clock_generator Mck2n ng])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -1630 0 1 {name=l9 sig_type=std_logic lab=clki}
C {lab_pin.sym} 580 -1600 0 0 {name=l10 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 620 -1570 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -1600 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -1600 0 0 {name=Mck2p
l="tcleval([brosize clock_generator Mck2p l])"
w="tcleval([brosize clock_generator Mck2p w])"
ng="tcleval([brosize clock_generator Mck2p ng])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -1630 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -1600 0 0 {name=l14 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 820 -1570 0 1 {name=l15 sig_type=std_logic lab=clki}
C {lab_pin.sym} 820 -1600 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -1600 0 0 {name=Mmtn
l="tcleval([brosize clock_generator Mmtn l])"
w="tcleval([brosize clock_generator Mmtn w])"
ng="tcleval([brosize clock_generator Mmtn ng])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -1630 0 1 {name=l17 sig_type=std_logic lab=mst}
C {lab_pin.sym} 980 -1600 0 0 {name=l18 sig_type=std_logic lab=clki}
C {lab_pin.sym} 1020 -1570 0 1 {name=l19 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1020 -1600 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -1600 0 0 {name=Mmtp
l="tcleval([brosize clock_generator Mmtp l])"
w="tcleval([brosize clock_generator Mmtp w])"
ng="tcleval([brosize clock_generator Mmtp ng])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -1630 0 1 {name=l21 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1180 -1600 0 0 {name=l22 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1220 -1570 0 1 {name=l23 sig_type=std_logic lab=mst}
C {lab_pin.sym} 1220 -1600 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -1600 0 0 {name=Mmin
l="tcleval([brosize clock_generator Mmin l])"
w="tcleval([brosize clock_generator Mmin w])"
ng="tcleval([brosize clock_generator Mmin ng])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -1630 0 1 {name=l25 sig_type=std_logic lab=mstb}
C {lab_pin.sym} 1380 -1600 0 0 {name=l26 sig_type=std_logic lab=mst}
C {lab_pin.sym} 1420 -1570 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 -1600 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -1600 0 0 {name=Mmip
l="tcleval([brosize clock_generator Mmip l])"
w="tcleval([brosize clock_generator Mmip w])"
ng="tcleval([brosize clock_generator Mmip ng])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -1630 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -1600 0 0 {name=l30 sig_type=std_logic lab=mst}
C {lab_pin.sym} 1620 -1570 0 1 {name=l31 sig_type=std_logic lab=mstb}
C {lab_pin.sym} 1620 -1600 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -1450 0 0 {name=Mmfn
l="tcleval([brosize clock_generator Mmfn l])"
w="tcleval([brosize clock_generator Mmfn w])"
ng="tcleval([brosize clock_generator Mmfn ng])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -1480 0 1 {name=l33 sig_type=std_logic lab=mstf}
C {lab_pin.sym} 180 -1450 0 0 {name=l34 sig_type=std_logic lab=mstb}
C {lab_pin.sym} 220 -1420 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -1450 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -1450 0 0 {name=Mmfp
l="tcleval([brosize clock_generator Mmfp l])"
w="tcleval([brosize clock_generator Mmfp w])"
ng="tcleval([brosize clock_generator Mmfp ng])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -1480 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -1450 0 0 {name=l38 sig_type=std_logic lab=mstb}
C {lab_pin.sym} 420 -1420 0 1 {name=l39 sig_type=std_logic lab=mstf}
C {lab_pin.sym} 420 -1450 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -1450 0 0 {name=Mmkn
l="tcleval([brosize clock_generator Mmkn l])"
w="tcleval([brosize clock_generator Mmkn w])"
ng="tcleval([brosize clock_generator Mmkn ng])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -1480 0 1 {name=l41 sig_type=std_logic lab=mst}
C {lab_pin.sym} 580 -1450 0 0 {name=l42 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 620 -1420 0 1 {name=l43 sig_type=std_logic lab=mstf}
C {lab_pin.sym} 620 -1450 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -1450 0 0 {name=Mmkp
l="tcleval([brosize clock_generator Mmkp l])"
w="tcleval([brosize clock_generator Mmkp w])"
ng="tcleval([brosize clock_generator Mmkp ng])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -1480 0 1 {name=l45 sig_type=std_logic lab=mstf}
C {lab_pin.sym} 780 -1450 0 0 {name=l46 sig_type=std_logic lab=clki}
C {lab_pin.sym} 820 -1420 0 1 {name=l47 sig_type=std_logic lab=mst}
C {lab_pin.sym} 820 -1450 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -1450 0 0 {name=Mstn
l="tcleval([brosize clock_generator Mstn l])"
w="tcleval([brosize clock_generator Mstn w])"
ng="tcleval([brosize clock_generator Mstn ng])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -1480 0 1 {name=l49 sig_type=std_logic lab=qb}
C {lab_pin.sym} 980 -1450 0 0 {name=l50 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1020 -1420 0 1 {name=l51 sig_type=std_logic lab=mstb}
C {lab_pin.sym} 1020 -1450 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -1450 0 0 {name=Mstp
l="tcleval([brosize clock_generator Mstp l])"
w="tcleval([brosize clock_generator Mstp w])"
ng="tcleval([brosize clock_generator Mstp ng])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -1480 0 1 {name=l53 sig_type=std_logic lab=mstb}
C {lab_pin.sym} 1180 -1450 0 0 {name=l54 sig_type=std_logic lab=clki}
C {lab_pin.sym} 1220 -1420 0 1 {name=l55 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1220 -1450 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -1450 0 0 {name=Msin
l="tcleval([brosize clock_generator Msin l])"
w="tcleval([brosize clock_generator Msin w])"
ng="tcleval([brosize clock_generator Msin ng])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -1480 0 1 {name=l57 sig_type=std_logic lab=q}
C {lab_pin.sym} 1380 -1450 0 0 {name=l58 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1420 -1420 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 -1450 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -1450 0 0 {name=Msip
l="tcleval([brosize clock_generator Msip l])"
w="tcleval([brosize clock_generator Msip w])"
ng="tcleval([brosize clock_generator Msip ng])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -1480 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -1450 0 0 {name=l62 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1620 -1420 0 1 {name=l63 sig_type=std_logic lab=q}
C {lab_pin.sym} 1620 -1450 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -1300 0 0 {name=Msfn
l="tcleval([brosize clock_generator Msfn l])"
w="tcleval([brosize clock_generator Msfn w])"
ng="tcleval([brosize clock_generator Msfn ng])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -1330 0 1 {name=l65 sig_type=std_logic lab=qf}
C {lab_pin.sym} 180 -1300 0 0 {name=l66 sig_type=std_logic lab=q}
C {lab_pin.sym} 220 -1270 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -1300 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -1300 0 0 {name=Msfp
l="tcleval([brosize clock_generator Msfp l])"
w="tcleval([brosize clock_generator Msfp w])"
ng="tcleval([brosize clock_generator Msfp ng])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -1330 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -1300 0 0 {name=l70 sig_type=std_logic lab=q}
C {lab_pin.sym} 420 -1270 0 1 {name=l71 sig_type=std_logic lab=qf}
C {lab_pin.sym} 420 -1300 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -1300 0 0 {name=Mskn
l="tcleval([brosize clock_generator Mskn l])"
w="tcleval([brosize clock_generator Mskn w])"
ng="tcleval([brosize clock_generator Mskn ng])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -1330 0 1 {name=l73 sig_type=std_logic lab=qb}
C {lab_pin.sym} 580 -1300 0 0 {name=l74 sig_type=std_logic lab=clki}
C {lab_pin.sym} 620 -1270 0 1 {name=l75 sig_type=std_logic lab=qf}
C {lab_pin.sym} 620 -1300 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -1300 0 0 {name=Mskp
l="tcleval([brosize clock_generator Mskp l])"
w="tcleval([brosize clock_generator Mskp w])"
ng="tcleval([brosize clock_generator Mskp ng])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -1330 0 1 {name=l77 sig_type=std_logic lab=qf}
C {lab_pin.sym} 780 -1300 0 0 {name=l78 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 820 -1270 0 1 {name=l79 sig_type=std_logic lab=qb}
C {lab_pin.sym} 820 -1300 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -1300 0 0 {name=Mwtn
l="tcleval([brosize clock_generator Mwtn l])"
w="tcleval([brosize clock_generator Mwtn w])"
ng="tcleval([brosize clock_generator Mwtn ng])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -1330 0 1 {name=l81 sig_type=std_logic lab=win}
C {lab_pin.sym} 980 -1300 0 0 {name=l82 sig_type=std_logic lab=qbd}
C {lab_pin.sym} 1020 -1270 0 1 {name=l83 sig_type=std_logic lab=clki}
C {lab_pin.sym} 1020 -1300 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -1300 0 0 {name=Mwtp
l="tcleval([brosize clock_generator Mwtp l])"
w="tcleval([brosize clock_generator Mwtp w])"
ng="tcleval([brosize clock_generator Mwtp ng])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -1330 0 1 {name=l85 sig_type=std_logic lab=clki}
C {lab_pin.sym} 1180 -1300 0 0 {name=l86 sig_type=std_logic lab=q}
C {lab_pin.sym} 1220 -1270 0 1 {name=l87 sig_type=std_logic lab=win}
C {lab_pin.sym} 1220 -1300 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -1300 0 0 {name=Mwnn
l="tcleval([brosize clock_generator Mwnn l])"
w="tcleval([brosize clock_generator Mwnn w])"
ng="tcleval([brosize clock_generator Mwnn ng])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -1330 0 1 {name=l89 sig_type=std_logic lab=win}
C {lab_pin.sym} 1380 -1300 0 0 {name=l90 sig_type=std_logic lab=q}
C {lab_pin.sym} 1420 -1270 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 -1300 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -1300 0 0 {name=Mwin
l="tcleval([brosize clock_generator Mwin l])"
w="tcleval([brosize clock_generator Mwin w])"
ng="tcleval([brosize clock_generator Mwin ng])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -1330 0 1 {name=l93 sig_type=std_logic lab=winb}
C {lab_pin.sym} 1580 -1300 0 0 {name=l94 sig_type=std_logic lab=win}
C {lab_pin.sym} 1620 -1270 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -1300 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -1150 0 0 {name=Mwip
l="tcleval([brosize clock_generator Mwip l])"
w="tcleval([brosize clock_generator Mwip w])"
ng="tcleval([brosize clock_generator Mwip ng])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -1180 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -1150 0 0 {name=l98 sig_type=std_logic lab=win}
C {lab_pin.sym} 220 -1120 0 1 {name=l99 sig_type=std_logic lab=winb}
C {lab_pin.sym} 220 -1150 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -1150 0 0 {name=Msp
l="tcleval([brosize clock_generator Msp l])"
w="tcleval([brosize clock_generator Msp w])"
ng="tcleval([brosize clock_generator Msp ng])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -1180 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -1150 0 0 {name=l102 sig_type=std_logic lab=winb}
C {lab_pin.sym} 420 -1120 0 1 {name=l103 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 420 -1150 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -1150 0 0 {name=Msn
l="tcleval([brosize clock_generator Msn l])"
w="tcleval([brosize clock_generator Msn w])"
ng="tcleval([brosize clock_generator Msn ng])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -1180 0 1 {name=l105 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 580 -1150 0 0 {name=l106 sig_type=std_logic lab=winb}
C {lab_pin.sym} 620 -1120 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -1150 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -1150 0 0 {name=Msbn
l="tcleval([brosize clock_generator Msbn l])"
w="tcleval([brosize clock_generator Msbn w])"
ng="tcleval([brosize clock_generator Msbn ng])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -1180 0 1 {name=l109 sig_type=std_logic lab=rampb}
C {lab_pin.sym} 780 -1150 0 0 {name=l110 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 820 -1120 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -1150 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -1150 0 0 {name=Msbp
l="tcleval([brosize clock_generator Msbp l])"
w="tcleval([brosize clock_generator Msbp w])"
ng="tcleval([brosize clock_generator Msbp ng])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -1180 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -1150 0 0 {name=l114 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1020 -1120 0 1 {name=l115 sig_type=std_logic lab=rampb}
C {lab_pin.sym} 1020 -1150 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -1150 0 0 {name=Mscn
l="tcleval([brosize clock_generator Mscn l])"
w="tcleval([brosize clock_generator Mscn w])"
ng="tcleval([brosize clock_generator Mscn ng])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -1180 0 1 {name=l117 sig_type=std_logic lab=rampc}
C {lab_pin.sym} 1180 -1150 0 0 {name=l118 sig_type=std_logic lab=rampb}
C {lab_pin.sym} 1220 -1120 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -1150 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -1150 0 0 {name=Mscp
l="tcleval([brosize clock_generator Mscp l])"
w="tcleval([brosize clock_generator Mscp w])"
ng="tcleval([brosize clock_generator Mscp ng])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -1180 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 -1150 0 0 {name=l122 sig_type=std_logic lab=rampb}
C {lab_pin.sym} 1420 -1120 0 1 {name=l123 sig_type=std_logic lab=rampc}
C {lab_pin.sym} 1420 -1150 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -1150 0 0 {name=Msdn
l="tcleval([brosize clock_generator Msdn l])"
w="tcleval([brosize clock_generator Msdn w])"
ng="tcleval([brosize clock_generator Msdn ng])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -1180 0 1 {name=l125 sig_type=std_logic lab=rampd}
C {lab_pin.sym} 1580 -1150 0 0 {name=l126 sig_type=std_logic lab=rampc}
C {lab_pin.sym} 1620 -1120 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -1150 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -1000 0 0 {name=Msdp
l="tcleval([brosize clock_generator Msdp l])"
w="tcleval([brosize clock_generator Msdp w])"
ng="tcleval([brosize clock_generator Msdp ng])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -1030 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -1000 0 0 {name=l130 sig_type=std_logic lab=rampc}
C {lab_pin.sym} 220 -970 0 1 {name=l131 sig_type=std_logic lab=rampd}
C {lab_pin.sym} 220 -1000 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -1000 0 0 {name=Manna
l="tcleval([brosize clock_generator Manna l])"
w="tcleval([brosize clock_generator Manna w])"
ng="tcleval([brosize clock_generator Manna ng])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -1030 0 1 {name=l133 sig_type=std_logic lab=late}
C {lab_pin.sym} 380 -1000 0 0 {name=l134 sig_type=std_logic lab=winb}
C {lab_pin.sym} 420 -970 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -1000 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -1000 0 0 {name=Mannb
l="tcleval([brosize clock_generator Mannb l])"
w="tcleval([brosize clock_generator Mannb w])"
ng="tcleval([brosize clock_generator Mannb ng])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -1030 0 1 {name=l137 sig_type=std_logic lab=late}
C {lab_pin.sym} 580 -1000 0 0 {name=l138 sig_type=std_logic lab=rampd}
C {lab_pin.sym} 620 -970 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -1000 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -1000 0 0 {name=Manpa
l="tcleval([brosize clock_generator Manpa l])"
w="tcleval([brosize clock_generator Manpa w])"
ng="tcleval([brosize clock_generator Manpa ng])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -1030 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -1000 0 0 {name=l142 sig_type=std_logic lab=winb}
C {lab_pin.sym} 820 -970 0 1 {name=l143 sig_type=std_logic lab=late_s}
C {lab_pin.sym} 820 -1000 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -1000 0 0 {name=Manpb
l="tcleval([brosize clock_generator Manpb l])"
w="tcleval([brosize clock_generator Manpb w])"
ng="tcleval([brosize clock_generator Manpb ng])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -1030 0 1 {name=l145 sig_type=std_logic lab=late_s}
C {lab_pin.sym} 980 -1000 0 0 {name=l146 sig_type=std_logic lab=rampd}
C {lab_pin.sym} 1020 -970 0 1 {name=l147 sig_type=std_logic lab=late}
C {lab_pin.sym} 1020 -1000 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -1000 0 0 {name=Mtk1n
l="tcleval([brosize clock_generator Mtk1n l])"
w="tcleval([brosize clock_generator Mtk1n w])"
ng="tcleval([brosize clock_generator Mtk1n ng])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -1030 0 1 {name=l149 sig_type=std_logic lab=trkxb}
C {lab_pin.sym} 1180 -1000 0 0 {name=l150 sig_type=std_logic lab=late}
C {lab_pin.sym} 1220 -970 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -1000 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -1000 0 0 {name=Mtk1p
l="tcleval([brosize clock_generator Mtk1p l])"
w="tcleval([brosize clock_generator Mtk1p w])"
ng="tcleval([brosize clock_generator Mtk1p ng])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -1030 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 -1000 0 0 {name=l154 sig_type=std_logic lab=late}
C {lab_pin.sym} 1420 -970 0 1 {name=l155 sig_type=std_logic lab=trkxb}
C {lab_pin.sym} 1420 -1000 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -1000 0 0 {name=Mtk2n
l="tcleval([brosize clock_generator Mtk2n l])"
w="tcleval([brosize clock_generator Mtk2n w])"
ng="tcleval([brosize clock_generator Mtk2n ng])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -1030 0 1 {name=l157 sig_type=std_logic lab=trk}
C {lab_pin.sym} 1580 -1000 0 0 {name=l158 sig_type=std_logic lab=trkxb}
C {lab_pin.sym} 1620 -970 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -1000 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -850 0 0 {name=Mtk2p
l="tcleval([brosize clock_generator Mtk2p l])"
w="tcleval([brosize clock_generator Mtk2p w])"
ng="tcleval([brosize clock_generator Mtk2p ng])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -880 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -850 0 0 {name=l162 sig_type=std_logic lab=trkxb}
C {lab_pin.sym} 220 -820 0 1 {name=l163 sig_type=std_logic lab=trk}
C {lab_pin.sym} 220 -850 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -850 0 0 {name=Mtf1n
l="tcleval([brosize clock_generator Mtf1n l])"
w="tcleval([brosize clock_generator Mtf1n w])"
ng="tcleval([brosize clock_generator Mtf1n ng])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -880 0 1 {name=l165 sig_type=std_logic lab=trkda}
C {lab_pin.sym} 380 -850 0 0 {name=l166 sig_type=std_logic lab=trk}
C {lab_pin.sym} 420 -820 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -850 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -850 0 0 {name=Mtf1p
l="tcleval([brosize clock_generator Mtf1p l])"
w="tcleval([brosize clock_generator Mtf1p w])"
ng="tcleval([brosize clock_generator Mtf1p ng])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -880 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -850 0 0 {name=l170 sig_type=std_logic lab=trk}
C {lab_pin.sym} 620 -820 0 1 {name=l171 sig_type=std_logic lab=trkda}
C {lab_pin.sym} 620 -850 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -850 0 0 {name=Mtf2n
l="tcleval([brosize clock_generator Mtf2n l])"
w="tcleval([brosize clock_generator Mtf2n w])"
ng="tcleval([brosize clock_generator Mtf2n ng])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -880 0 1 {name=l173 sig_type=std_logic lab=trkdb}
C {lab_pin.sym} 780 -850 0 0 {name=l174 sig_type=std_logic lab=trkda}
C {lab_pin.sym} 820 -820 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -850 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -850 0 0 {name=Mtf2p
l="tcleval([brosize clock_generator Mtf2p l])"
w="tcleval([brosize clock_generator Mtf2p w])"
ng="tcleval([brosize clock_generator Mtf2p ng])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -880 0 1 {name=l177 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -850 0 0 {name=l178 sig_type=std_logic lab=trkda}
C {lab_pin.sym} 1020 -820 0 1 {name=l179 sig_type=std_logic lab=trkdb}
C {lab_pin.sym} 1020 -850 0 1 {name=l180 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -850 0 0 {name=Mtf3n
l="tcleval([brosize clock_generator Mtf3n l])"
w="tcleval([brosize clock_generator Mtf3n w])"
ng="tcleval([brosize clock_generator Mtf3n ng])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -880 0 1 {name=l181 sig_type=std_logic lab=trkdc}
C {lab_pin.sym} 1180 -850 0 0 {name=l182 sig_type=std_logic lab=trkdb}
C {lab_pin.sym} 1220 -820 0 1 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -850 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -850 0 0 {name=Mtf3p
l="tcleval([brosize clock_generator Mtf3p l])"
w="tcleval([brosize clock_generator Mtf3p w])"
ng="tcleval([brosize clock_generator Mtf3p ng])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -880 0 1 {name=l185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 -850 0 0 {name=l186 sig_type=std_logic lab=trkdb}
C {lab_pin.sym} 1420 -820 0 1 {name=l187 sig_type=std_logic lab=trkdc}
C {lab_pin.sym} 1420 -850 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -850 0 0 {name=Mtf4n
l="tcleval([brosize clock_generator Mtf4n l])"
w="tcleval([brosize clock_generator Mtf4n w])"
ng="tcleval([brosize clock_generator Mtf4n ng])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -880 0 1 {name=l189 sig_type=std_logic lab=trkd}
C {lab_pin.sym} 1580 -850 0 0 {name=l190 sig_type=std_logic lab=trkdc}
C {lab_pin.sym} 1620 -820 0 1 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -850 0 1 {name=l192 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -700 0 0 {name=Mtf4p
l="tcleval([brosize clock_generator Mtf4p l])"
w="tcleval([brosize clock_generator Mtf4p w])"
ng="tcleval([brosize clock_generator Mtf4p ng])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -730 0 1 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -700 0 0 {name=l194 sig_type=std_logic lab=trkdc}
C {lab_pin.sym} 220 -670 0 1 {name=l195 sig_type=std_logic lab=trkd}
C {lab_pin.sym} 220 -700 0 1 {name=l196 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -700 0 0 {name=Mynna
l="tcleval([brosize clock_generator Mynna l])"
w="tcleval([brosize clock_generator Mynna w])"
ng="tcleval([brosize clock_generator Mynna ng])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -730 0 1 {name=l197 sig_type=std_logic lab=hldx}
C {lab_pin.sym} 380 -700 0 0 {name=l198 sig_type=std_logic lab=late}
C {lab_pin.sym} 420 -670 0 1 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -700 0 1 {name=l200 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -700 0 0 {name=Mynnb
l="tcleval([brosize clock_generator Mynnb l])"
w="tcleval([brosize clock_generator Mynnb w])"
ng="tcleval([brosize clock_generator Mynnb ng])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -730 0 1 {name=l201 sig_type=std_logic lab=hldx}
C {lab_pin.sym} 580 -700 0 0 {name=l202 sig_type=std_logic lab=trkd}
C {lab_pin.sym} 620 -670 0 1 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -700 0 1 {name=l204 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -700 0 0 {name=Mynpa
l="tcleval([brosize clock_generator Mynpa l])"
w="tcleval([brosize clock_generator Mynpa w])"
ng="tcleval([brosize clock_generator Mynpa ng])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -730 0 1 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -700 0 0 {name=l206 sig_type=std_logic lab=late}
C {lab_pin.sym} 820 -670 0 1 {name=l207 sig_type=std_logic lab=hldx_s}
C {lab_pin.sym} 820 -700 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -700 0 0 {name=Mynpb
l="tcleval([brosize clock_generator Mynpb l])"
w="tcleval([brosize clock_generator Mynpb w])"
ng="tcleval([brosize clock_generator Mynpb ng])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -730 0 1 {name=l209 sig_type=std_logic lab=hldx_s}
C {lab_pin.sym} 980 -700 0 0 {name=l210 sig_type=std_logic lab=trkd}
C {lab_pin.sym} 1020 -670 0 1 {name=l211 sig_type=std_logic lab=hldx}
C {lab_pin.sym} 1020 -700 0 1 {name=l212 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -700 0 0 {name=Mhd1n
l="tcleval([brosize clock_generator Mhd1n l])"
w="tcleval([brosize clock_generator Mhd1n w])"
ng="tcleval([brosize clock_generator Mhd1n ng])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -730 0 1 {name=l213 sig_type=std_logic lab=hldxb}
C {lab_pin.sym} 1180 -700 0 0 {name=l214 sig_type=std_logic lab=hldx}
C {lab_pin.sym} 1220 -670 0 1 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -700 0 1 {name=l216 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -700 0 0 {name=Mhd1p
l="tcleval([brosize clock_generator Mhd1p l])"
w="tcleval([brosize clock_generator Mhd1p w])"
ng="tcleval([brosize clock_generator Mhd1p ng])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -730 0 1 {name=l217 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 -700 0 0 {name=l218 sig_type=std_logic lab=hldx}
C {lab_pin.sym} 1420 -670 0 1 {name=l219 sig_type=std_logic lab=hldxb}
C {lab_pin.sym} 1420 -700 0 1 {name=l220 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -700 0 0 {name=Mhd2n
l="tcleval([brosize clock_generator Mhd2n l])"
w="tcleval([brosize clock_generator Mhd2n w])"
ng="tcleval([brosize clock_generator Mhd2n ng])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -730 0 1 {name=l221 sig_type=std_logic lab=hld}
C {lab_pin.sym} 1580 -700 0 0 {name=l222 sig_type=std_logic lab=hldxb}
C {lab_pin.sym} 1620 -670 0 1 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -700 0 1 {name=l224 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -550 0 0 {name=Mhd2p
l="tcleval([brosize clock_generator Mhd2p l])"
w="tcleval([brosize clock_generator Mhd2p w])"
ng="tcleval([brosize clock_generator Mhd2p ng])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -580 0 1 {name=l225 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -550 0 0 {name=l226 sig_type=std_logic lab=hldxb}
C {lab_pin.sym} 220 -520 0 1 {name=l227 sig_type=std_logic lab=hld}
C {lab_pin.sym} 220 -550 0 1 {name=l228 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -550 0 0 {name=Mqbn
l="tcleval([brosize clock_generator Mqbn l])"
w="tcleval([brosize clock_generator Mqbn w])"
ng="tcleval([brosize clock_generator Mqbn ng])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -580 0 1 {name=l229 sig_type=std_logic lab=qbd}
C {lab_pin.sym} 380 -550 0 0 {name=l230 sig_type=std_logic lab=q}
C {lab_pin.sym} 420 -520 0 1 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -550 0 1 {name=l232 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -550 0 0 {name=Mqbp
l="tcleval([brosize clock_generator Mqbp l])"
w="tcleval([brosize clock_generator Mqbp w])"
ng="tcleval([brosize clock_generator Mqbp ng])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -580 0 1 {name=l233 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -550 0 0 {name=l234 sig_type=std_logic lab=q}
C {lab_pin.sym} 620 -520 0 1 {name=l235 sig_type=std_logic lab=qbd}
C {lab_pin.sym} 620 -550 0 1 {name=l236 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -550 0 0 {name=Mdnna
l="tcleval([brosize clock_generator Mdnna l])"
w="tcleval([brosize clock_generator Mdnna w])"
ng="tcleval([brosize clock_generator Mdnna ng])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -580 0 1 {name=l237 sig_type=std_logic lab=hlddx}
C {lab_pin.sym} 780 -550 0 0 {name=l238 sig_type=std_logic lab=late}
C {lab_pin.sym} 820 -520 0 1 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -550 0 1 {name=l240 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -550 0 0 {name=Mdnnb
l="tcleval([brosize clock_generator Mdnnb l])"
w="tcleval([brosize clock_generator Mdnnb w])"
ng="tcleval([brosize clock_generator Mdnnb ng])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -580 0 1 {name=l241 sig_type=std_logic lab=hlddx}
C {lab_pin.sym} 980 -550 0 0 {name=l242 sig_type=std_logic lab=hldxb}
C {lab_pin.sym} 1020 -520 0 1 {name=l243 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -550 0 1 {name=l244 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -550 0 0 {name=Mdnpa
l="tcleval([brosize clock_generator Mdnpa l])"
w="tcleval([brosize clock_generator Mdnpa w])"
ng="tcleval([brosize clock_generator Mdnpa ng])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -580 0 1 {name=l245 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -550 0 0 {name=l246 sig_type=std_logic lab=late}
C {lab_pin.sym} 1220 -520 0 1 {name=l247 sig_type=std_logic lab=hlddx_s}
C {lab_pin.sym} 1220 -550 0 1 {name=l248 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -550 0 0 {name=Mdnpb
l="tcleval([brosize clock_generator Mdnpb l])"
w="tcleval([brosize clock_generator Mdnpb w])"
ng="tcleval([brosize clock_generator Mdnpb ng])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -580 0 1 {name=l249 sig_type=std_logic lab=hlddx_s}
C {lab_pin.sym} 1380 -550 0 0 {name=l250 sig_type=std_logic lab=hldxb}
C {lab_pin.sym} 1420 -520 0 1 {name=l251 sig_type=std_logic lab=hlddx}
C {lab_pin.sym} 1420 -550 0 1 {name=l252 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -550 0 0 {name=Mdd2n
l="tcleval([brosize clock_generator Mdd2n l])"
w="tcleval([brosize clock_generator Mdd2n w])"
ng="tcleval([brosize clock_generator Mdd2n ng])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -580 0 1 {name=l253 sig_type=std_logic lab=hlddxb}
C {lab_pin.sym} 1580 -550 0 0 {name=l254 sig_type=std_logic lab=hlddx}
C {lab_pin.sym} 1620 -520 0 1 {name=l255 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -550 0 1 {name=l256 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -400 0 0 {name=Mdd2p
l="tcleval([brosize clock_generator Mdd2p l])"
w="tcleval([brosize clock_generator Mdd2p w])"
ng="tcleval([brosize clock_generator Mdd2p ng])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -430 0 1 {name=l257 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -400 0 0 {name=l258 sig_type=std_logic lab=hlddx}
C {lab_pin.sym} 220 -370 0 1 {name=l259 sig_type=std_logic lab=hlddxb}
C {lab_pin.sym} 220 -400 0 1 {name=l260 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -400 0 0 {name=Mdd3n
l="tcleval([brosize clock_generator Mdd3n l])"
w="tcleval([brosize clock_generator Mdd3n w])"
ng="tcleval([brosize clock_generator Mdd3n ng])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -430 0 1 {name=l261 sig_type=std_logic lab=hldd}
C {lab_pin.sym} 380 -400 0 0 {name=l262 sig_type=std_logic lab=hlddxb}
C {lab_pin.sym} 420 -370 0 1 {name=l263 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -400 0 1 {name=l264 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=Mdd3p
l="tcleval([brosize clock_generator Mdd3p l])"
w="tcleval([brosize clock_generator Mdd3p w])"
ng="tcleval([brosize clock_generator Mdd3p ng])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -430 0 1 {name=l265 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -400 0 0 {name=l266 sig_type=std_logic lab=hlddxb}
C {lab_pin.sym} 620 -370 0 1 {name=l267 sig_type=std_logic lab=hldd}
C {lab_pin.sym} 620 -400 0 1 {name=l268 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -400 0 0 {name=Muin
l="tcleval([brosize clock_generator Muin l])"
w="tcleval([brosize clock_generator Muin w])"
ng="tcleval([brosize clock_generator Muin ng])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -430 0 1 {name=l269 sig_type=std_logic lab=trkb}
C {lab_pin.sym} 780 -400 0 0 {name=l270 sig_type=std_logic lab=trk}
C {lab_pin.sym} 820 -370 0 1 {name=l271 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -400 0 1 {name=l272 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -400 0 0 {name=Muip
l="tcleval([brosize clock_generator Muip l])"
w="tcleval([brosize clock_generator Muip w])"
ng="tcleval([brosize clock_generator Muip ng])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -430 0 1 {name=l273 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -400 0 0 {name=l274 sig_type=std_logic lab=trk}
C {lab_pin.sym} 1020 -370 0 1 {name=l275 sig_type=std_logic lab=trkb}
C {lab_pin.sym} 1020 -400 0 1 {name=l276 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -400 0 0 {name=Mup
l="tcleval([brosize clock_generator Mup l])"
w="tcleval([brosize clock_generator Mup w])"
ng="tcleval([brosize clock_generator Mup ng])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -430 0 1 {name=l277 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -400 0 0 {name=l278 sig_type=std_logic lab=trkb}
C {lab_pin.sym} 1220 -370 0 1 {name=l279 sig_type=std_logic lab=preramp}
C {lab_pin.sym} 1220 -400 0 1 {name=l280 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -400 0 0 {name=Mun
l="tcleval([brosize clock_generator Mun l])"
w="tcleval([brosize clock_generator Mun w])"
ng="tcleval([brosize clock_generator Mun ng])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -430 0 1 {name=l281 sig_type=std_logic lab=preramp}
C {lab_pin.sym} 1380 -400 0 0 {name=l282 sig_type=std_logic lab=trkb}
C {lab_pin.sym} 1420 -370 0 1 {name=l283 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 -400 0 1 {name=l284 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -400 0 0 {name=Mubn
l="tcleval([brosize clock_generator Mubn l])"
w="tcleval([brosize clock_generator Mubn w])"
ng="tcleval([brosize clock_generator Mubn ng])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -430 0 1 {name=l285 sig_type=std_logic lab=prerampb}
C {lab_pin.sym} 1580 -400 0 0 {name=l286 sig_type=std_logic lab=preramp}
C {lab_pin.sym} 1620 -370 0 1 {name=l287 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -400 0 1 {name=l288 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -250 0 0 {name=Mubp
l="tcleval([brosize clock_generator Mubp l])"
w="tcleval([brosize clock_generator Mubp w])"
ng="tcleval([brosize clock_generator Mubp ng])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -280 0 1 {name=l289 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -250 0 0 {name=l290 sig_type=std_logic lab=preramp}
C {lab_pin.sym} 220 -220 0 1 {name=l291 sig_type=std_logic lab=prerampb}
C {lab_pin.sym} 220 -250 0 1 {name=l292 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -250 0 0 {name=Mucn
l="tcleval([brosize clock_generator Mucn l])"
w="tcleval([brosize clock_generator Mucn w])"
ng="tcleval([brosize clock_generator Mucn ng])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -280 0 1 {name=l293 sig_type=std_logic lab=prerampc}
C {lab_pin.sym} 380 -250 0 0 {name=l294 sig_type=std_logic lab=prerampb}
C {lab_pin.sym} 420 -220 0 1 {name=l295 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -250 0 1 {name=l296 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -250 0 0 {name=Mucp
l="tcleval([brosize clock_generator Mucp l])"
w="tcleval([brosize clock_generator Mucp w])"
ng="tcleval([brosize clock_generator Mucp ng])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -280 0 1 {name=l297 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -250 0 0 {name=l298 sig_type=std_logic lab=prerampb}
C {lab_pin.sym} 620 -220 0 1 {name=l299 sig_type=std_logic lab=prerampc}
C {lab_pin.sym} 620 -250 0 1 {name=l300 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -250 0 0 {name=Mudn
l="tcleval([brosize clock_generator Mudn l])"
w="tcleval([brosize clock_generator Mudn w])"
ng="tcleval([brosize clock_generator Mudn ng])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -280 0 1 {name=l301 sig_type=std_logic lab=prerampcb}
C {lab_pin.sym} 780 -250 0 0 {name=l302 sig_type=std_logic lab=prerampc}
C {lab_pin.sym} 820 -220 0 1 {name=l303 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -250 0 1 {name=l304 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -250 0 0 {name=Mudp
l="tcleval([brosize clock_generator Mudp l])"
w="tcleval([brosize clock_generator Mudp w])"
ng="tcleval([brosize clock_generator Mudp ng])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -280 0 1 {name=l305 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -250 0 0 {name=l306 sig_type=std_logic lab=prerampc}
C {lab_pin.sym} 1020 -220 0 1 {name=l307 sig_type=std_logic lab=prerampcb}
C {lab_pin.sym} 1020 -250 0 1 {name=l308 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -250 0 0 {name=Muen
l="tcleval([brosize clock_generator Muen l])"
w="tcleval([brosize clock_generator Muen w])"
ng="tcleval([brosize clock_generator Muen ng])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -280 0 1 {name=l309 sig_type=std_logic lab=prerampd}
C {lab_pin.sym} 1180 -250 0 0 {name=l310 sig_type=std_logic lab=prerampcb}
C {lab_pin.sym} 1220 -220 0 1 {name=l311 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -250 0 1 {name=l312 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -250 0 0 {name=Muep
l="tcleval([brosize clock_generator Muep l])"
w="tcleval([brosize clock_generator Muep w])"
ng="tcleval([brosize clock_generator Muep ng])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -280 0 1 {name=l313 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 -250 0 0 {name=l314 sig_type=std_logic lab=prerampcb}
C {lab_pin.sym} 1420 -220 0 1 {name=l315 sig_type=std_logic lab=prerampd}
C {lab_pin.sym} 1420 -250 0 1 {name=l316 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -250 0 0 {name=Mpnna
l="tcleval([brosize clock_generator Mpnna l])"
w="tcleval([brosize clock_generator Mpnna w])"
ng="tcleval([brosize clock_generator Mpnna ng])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -280 0 1 {name=l317 sig_type=std_logic lab=prex}
C {lab_pin.sym} 1580 -250 0 0 {name=l318 sig_type=std_logic lab=prerampd}
C {lab_pin.sym} 1620 -220 0 1 {name=l319 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -250 0 1 {name=l320 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -100 0 0 {name=Mpnnb
l="tcleval([brosize clock_generator Mpnnb l])"
w="tcleval([brosize clock_generator Mpnnb w])"
ng="tcleval([brosize clock_generator Mpnnb ng])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -130 0 1 {name=l321 sig_type=std_logic lab=prex}
C {lab_pin.sym} 180 -100 0 0 {name=l322 sig_type=std_logic lab=winb}
C {lab_pin.sym} 220 -70 0 1 {name=l323 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -100 0 1 {name=l324 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -100 0 0 {name=Mpnpa
l="tcleval([brosize clock_generator Mpnpa l])"
w="tcleval([brosize clock_generator Mpnpa w])"
ng="tcleval([brosize clock_generator Mpnpa ng])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -130 0 1 {name=l325 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -100 0 0 {name=l326 sig_type=std_logic lab=prerampd}
C {lab_pin.sym} 420 -70 0 1 {name=l327 sig_type=std_logic lab=prex_s}
C {lab_pin.sym} 420 -100 0 1 {name=l328 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -100 0 0 {name=Mpnpb
l="tcleval([brosize clock_generator Mpnpb l])"
w="tcleval([brosize clock_generator Mpnpb w])"
ng="tcleval([brosize clock_generator Mpnpb ng])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -130 0 1 {name=l329 sig_type=std_logic lab=prex_s}
C {lab_pin.sym} 580 -100 0 0 {name=l330 sig_type=std_logic lab=winb}
C {lab_pin.sym} 620 -70 0 1 {name=l331 sig_type=std_logic lab=prex}
C {lab_pin.sym} 620 -100 0 1 {name=l332 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -100 0 0 {name=Mpr1n
l="tcleval([brosize clock_generator Mpr1n l])"
w="tcleval([brosize clock_generator Mpr1n w])"
ng="tcleval([brosize clock_generator Mpr1n ng])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -130 0 1 {name=l333 sig_type=std_logic lab=prexb}
C {lab_pin.sym} 780 -100 0 0 {name=l334 sig_type=std_logic lab=prex}
C {lab_pin.sym} 820 -70 0 1 {name=l335 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -100 0 1 {name=l336 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -100 0 0 {name=Mpr1p
l="tcleval([brosize clock_generator Mpr1p l])"
w="tcleval([brosize clock_generator Mpr1p w])"
ng="tcleval([brosize clock_generator Mpr1p ng])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -130 0 1 {name=l337 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -100 0 0 {name=l338 sig_type=std_logic lab=prex}
C {lab_pin.sym} 1020 -70 0 1 {name=l339 sig_type=std_logic lab=prexb}
C {lab_pin.sym} 1020 -100 0 1 {name=l340 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -100 0 0 {name=Mpr2n
l="tcleval([brosize clock_generator Mpr2n l])"
w="tcleval([brosize clock_generator Mpr2n w])"
ng="tcleval([brosize clock_generator Mpr2n ng])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -130 0 1 {name=l341 sig_type=std_logic lab=pre}
C {lab_pin.sym} 1180 -100 0 0 {name=l342 sig_type=std_logic lab=prexb}
C {lab_pin.sym} 1220 -70 0 1 {name=l343 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -100 0 1 {name=l344 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -100 0 0 {name=Mpr2p
l="tcleval([brosize clock_generator Mpr2p l])"
w="tcleval([brosize clock_generator Mpr2p w])"
ng="tcleval([brosize clock_generator Mpr2p ng])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -130 0 1 {name=l345 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 -100 0 0 {name=l346 sig_type=std_logic lab=prexb}
C {lab_pin.sym} 1420 -70 0 1 {name=l347 sig_type=std_logic lab=pre}
C {lab_pin.sym} 1420 -100 0 1 {name=l348 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -100 0 0 {name=Mqnna
l="tcleval([brosize clock_generator Mqnna l])"
w="tcleval([brosize clock_generator Mqnna w])"
ng="tcleval([brosize clock_generator Mqnna ng])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -130 0 1 {name=l349 sig_type=std_logic lab=pdx}
C {lab_pin.sym} 1580 -100 0 0 {name=l350 sig_type=std_logic lab=qbd}
C {lab_pin.sym} 1620 -70 0 1 {name=l351 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -100 0 1 {name=l352 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 50 0 0 {name=Mqnnb
l="tcleval([brosize clock_generator Mqnnb l])"
w="tcleval([brosize clock_generator Mqnnb w])"
ng="tcleval([brosize clock_generator Mqnnb ng])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 20 0 1 {name=l353 sig_type=std_logic lab=pdx}
C {lab_pin.sym} 180 50 0 0 {name=l354 sig_type=std_logic lab=hlddxb}
C {lab_pin.sym} 220 80 0 1 {name=l355 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 50 0 1 {name=l356 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 50 0 0 {name=Mqnpa
l="tcleval([brosize clock_generator Mqnpa l])"
w="tcleval([brosize clock_generator Mqnpa w])"
ng="tcleval([brosize clock_generator Mqnpa ng])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 20 0 1 {name=l357 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 50 0 0 {name=l358 sig_type=std_logic lab=qbd}
C {lab_pin.sym} 420 80 0 1 {name=l359 sig_type=std_logic lab=pdx_s}
C {lab_pin.sym} 420 50 0 1 {name=l360 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 50 0 0 {name=Mqnpb
l="tcleval([brosize clock_generator Mqnpb l])"
w="tcleval([brosize clock_generator Mqnpb w])"
ng="tcleval([brosize clock_generator Mqnpb ng])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 20 0 1 {name=l361 sig_type=std_logic lab=pdx_s}
C {lab_pin.sym} 580 50 0 0 {name=l362 sig_type=std_logic lab=hlddxb}
C {lab_pin.sym} 620 80 0 1 {name=l363 sig_type=std_logic lab=pdx}
C {lab_pin.sym} 620 50 0 1 {name=l364 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 50 0 0 {name=Mpl1n
l="tcleval([brosize clock_generator Mpl1n l])"
w="tcleval([brosize clock_generator Mpl1n w])"
ng="tcleval([brosize clock_generator Mpl1n ng])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 20 0 1 {name=l365 sig_type=std_logic lab=pdxb}
C {lab_pin.sym} 780 50 0 0 {name=l366 sig_type=std_logic lab=pdx}
C {lab_pin.sym} 820 80 0 1 {name=l367 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 50 0 1 {name=l368 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 50 0 0 {name=Mpl1p
l="tcleval([brosize clock_generator Mpl1p l])"
w="tcleval([brosize clock_generator Mpl1p w])"
ng="tcleval([brosize clock_generator Mpl1p ng])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 20 0 1 {name=l369 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 50 0 0 {name=l370 sig_type=std_logic lab=pdx}
C {lab_pin.sym} 1020 80 0 1 {name=l371 sig_type=std_logic lab=pdxb}
C {lab_pin.sym} 1020 50 0 1 {name=l372 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 50 0 0 {name=Mpl2n
l="tcleval([brosize clock_generator Mpl2n l])"
w="tcleval([brosize clock_generator Mpl2n w])"
ng="tcleval([brosize clock_generator Mpl2n ng])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 20 0 1 {name=l373 sig_type=std_logic lab=pdl}
C {lab_pin.sym} 1180 50 0 0 {name=l374 sig_type=std_logic lab=pdxb}
C {lab_pin.sym} 1220 80 0 1 {name=l375 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 50 0 1 {name=l376 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 50 0 0 {name=Mpl2p
l="tcleval([brosize clock_generator Mpl2p l])"
w="tcleval([brosize clock_generator Mpl2p w])"
ng="tcleval([brosize clock_generator Mpl2p ng])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 20 0 1 {name=l377 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 50 0 0 {name=l378 sig_type=std_logic lab=pdxb}
C {lab_pin.sym} 1420 80 0 1 {name=l379 sig_type=std_logic lab=pdl}
C {lab_pin.sym} 1420 50 0 1 {name=l380 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=Cd
model=cap_cmim
w="tcleval([brosize clock_generator Cd w])"
l="tcleval([brosize clock_generator Cd l])"
m=1
spiceprefix=X
}
C {lab_pin.sym} 200 170 0 1 {name=l381 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 200 230 0 1 {name=l382 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=Cp
model=cap_cmim
w="tcleval([brosize clock_generator Cp w])"
l="tcleval([brosize clock_generator Cp l])"
m=1
spiceprefix=X
}
C {lab_pin.sym} 400 170 0 1 {name=l383 sig_type=std_logic lab=preramp}
C {lab_pin.sym} 400 230 0 1 {name=l384 sig_type=std_logic lab=vss}
C {ipin.sym} 60 -1900 0 0 {name=p1 lab=clk}
C {ipin.sym} 60 -1870 0 0 {name=p2 lab=pd}
C {opin.sym} 60 -1840 0 0 {name=p3 lab=pre}
C {opin.sym} 60 -1810 0 0 {name=p4 lab=trk}
C {opin.sym} 60 -1780 0 0 {name=p5 lab=hld}
C {opin.sym} 60 -1750 0 0 {name=p6 lab=hldd}
C {opin.sym} 60 -1720 0 0 {name=p7 lab=pdl}
C {iopin.sym} 60 -1690 0 0 {name=p8 lab=vdd}
C {iopin.sym} 60 -1660 0 0 {name=p9 lab=vss}
