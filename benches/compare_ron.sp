bootstrap switch main switch on-resistance
* ------------------------------------------------------------------------------
* compare_ron.sp    on-resistance of M1 at the boosted VGS
* ------------------------------------------------------------------------------
* python -m brosize.compare runs this deck with its three corner lines swapped
* and case.sp beside it, which holds the size of M1, the input levels and the
* engine's boosted VGS at each.

.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.include case.sp

* ------------------------------------------------------------------------------
* Switches
* ------------------------------------------------------------------------------
* One copy of M1 at each input level, bulk on the source and drain 1 mV above
* it, the bias of the device table.

vlow   slow  0     {vin_low}
vglow  glow  slow  {vgs_low}
vdlow  dlow  slow  1m
XMlow  dlow  glow  slow  slow  sg13_hv_nmos w={w_switch} l={l_switch} ng={fingers}

vmid   smid  0     {vin_mid}
vgmid  gmid  smid  {vgs_mid}
vdmid  dmid  smid  1m
XMmid  dmid  gmid  smid  smid  sg13_hv_nmos w={w_switch} l={l_switch} ng={fingers}

vhigh  shigh 0     {vin_high}
vghigh ghigh shigh {vgs_high}
vdhigh dhigh shigh 1m
XMhigh dhigh ghigh shigh shigh sg13_hv_nmos w={w_switch} l={l_switch} ng={fingers}

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
* A one-point DC sweep rather than op, so that wrdata has a scale of its own.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

dc vdlow 1m 1m 1m
let ron_low  = -1m / i(vdlow)
let ron_mid  = -1m / i(vdmid)
let ron_high = -1m / i(vdhigh)

print ron_low ron_mid ron_high
wrdata ron.txt ron_low ron_mid ron_high
.endc

.end
