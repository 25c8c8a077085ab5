* flat extraction of top, subcell nets under their labels
.SUBCKT top in out vdd vss
X0.XM1 inner in vss vss sg13_hv_nmos w=1e-06 l=6e-07
X0.XM2 mid inner vss vss sg13_hv_nmos w=1e-06 l=6e-07
X1.XM1 gate mid vss vss sg13_hv_nmos w=1e-06 l=6e-07
X1.XM2   out gate vdd vdd sg13_hv_pmos w=1e-06 l=5e-07
+ ps=8.68e-06 pd=8.68e-06
XCs out vss cap_cmim w=1e-05 l=1e-05 m=1
C1 gate vss 1.5e-15
C2 inner gate 0.1e-15
.ENDS top
