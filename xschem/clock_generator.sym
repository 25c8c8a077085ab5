v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -120 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 0 -100 0 {}
L 4 100 -80 120 -80 {}
L 4 100 -40 120 -40 {}
L 4 100 0 120 0 {}
L 4 100 40 120 40 {}
L 4 100 80 120 80 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=clk dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=pd dir=in}
B 5 117.5 -82.5 122.5 -77.5 {name=pre dir=out}
B 5 117.5 -42.5 122.5 -37.5 {name=trk dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=hld dir=out}
B 5 117.5 37.5 122.5 42.5 {name=hldd dir=out}
B 5 117.5 77.5 122.5 82.5 {name=pdl dir=out}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
T {@symname} -60 -10 0 0 0.25 0.25 {}
T {@name} 60 -140 0 0 0.2 0.2 {}
T {clk} -95 -67 0 0 0.15 0.15 {}
T {pd} -95 -7 0 0 0.15 0.15 {}
T {pre} 60 -87 0 0 0.15 0.15 {}
T {trk} 60 -47 0 0 0.15 0.15 {}
T {hld} 60 -7 0 0 0.15 0.15 {}
T {hldd} 60 33 0 0 0.15 0.15 {}
T {pdl} 60 73 0 0 0.15 0.15 {}
T {vdd} 5 -117 0 0 0.15 0.15 {}
T {vss} 5 100 0 0 0.15 0.15 {}
