* the top cell has a net named as one inside x0
.subckt top in out vdd vss
x0 in inner vdd vss buffer
x1 inner out vdd vss buffer2
XCs out vss cap_cmim w=10u l=10u m=1
.ends

.subckt buffer a y vdd vss
XM1 inner a vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XM2 y inner vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
.ends

.subckt buffer2 a y vdd vss
XM1 gate a vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XM2 y gate vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 m=1
.ends
