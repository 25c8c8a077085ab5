** netlist of xschem/isolated_nmos.sch as xschem writes it
.subckt isolated_nmos d g s pw iso vss
*.PININFO d:B g:B s:B pw:B iso:B vss:B
XM1 d g s pw sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XD1 pw iso vss isolbox l=8u w=6u
.ends
