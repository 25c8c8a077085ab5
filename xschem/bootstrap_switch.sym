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
L 4 -120 -80 -100 -80 {}
L 4 -120 -50 -100 -50 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 -120 90 -100 90 {}
L 4 100 -80 120 -80 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=vin dir=in}
B 5 117.5 -82.5 122.5 -77.5 {name=vout dir=out}
B 5 -122.5 -52.5 -117.5 -47.5 {name=pre dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=trk dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=hld dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=hldd dir=in}
B 5 -122.5 87.5 -117.5 92.5 {name=pd dir=in}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
T {@symname} -60 -10 0 0 0.25 0.25 {}
T {@name} 60 -140 0 0 0.2 0.2 {}
T {vin} -95 -87 0 0 0.15 0.15 {}
T {vout} 60 -87 0 0 0.15 0.15 {}
T {pre} -95 -57 0 0 0.15 0.15 {}
T {trk} -95 -27 0 0 0.15 0.15 {}
T {hld} -95 13 0 0 0.15 0.15 {}
T {hldd} -95 53 0 0 0.15 0.15 {}
T {pd} -95 83 0 0 0.15 0.15 {}
T {vdd} 5 -117 0 0 0.15 0.15 {}
T {vss} 5 100 0 0 0.15 0.15 {}
