* ------------------------------------------------------------------------------
* cell.sp    three hv devices of the hand-computed case
* ------------------------------------------------------------------------------
.subckt cell vin vout clk vdd vss
XMA vout gate vin  vss  sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMB mid  gate vout vout sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMP mid  clk  vdd  vdd  sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XC1 gate vin cap_cmim w=5u l=5u m=1
.ends
