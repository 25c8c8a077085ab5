on-resistance per width of sg13_hv_nmos at the slow hot corner
* ------------------------------------------------------------------------------
* ron_per_width.sp    hand-sizing check of the main switch
* ------------------------------------------------------------------------------
.lib cornerMOShv.lib mos_ss
.temp 85
.param vsource=0.3

vsource source 0 {vsource}
vdrain  drain source 1m
vgate   gate source 3.0
XM1     drain gate source source sg13_hv_nmos w=1u l=0.6u ng=1

.control
set num_threads=1
foreach level 0.3 1.65 3.0
  alterparam vsource=$level
  reset
  op
  let ron_um = 1m / (-i(vdrain))
  echo "vin = $level  ron_ohm_um = $&ron_um"
end
.endc
.end
