bootstrap switch input kickback
* ------------------------------------------------------------------------------
* kickback.sp    charge drawn from the input per boost and sample
* ------------------------------------------------------------------------------

.param period = 500n
.param edge   = 0.2n
.param gap    = 2n
.param track  = 250n
.param delay  = 0.5n
.param first  = 250n
.param tpre   = 40n
.param tover  = 5n

* ------------------------------------------------------------------------------
* Windows and spans
* ------------------------------------------------------------------------------
* Window k opens at first + k * period, boosts tpre later and samples at
* first + track + gap + k * period. Each level is held for three windows and
* read in the last, because the first window after a move still settles vout
* through the pre-track gates and M1 and draws that charge from vin. The input
* moves over 20 ns, 100 ns after the sampling instants of windows 2 and 5.
* The boost is read for 100 ns, which takes in the fall of pre 5 ns after it and
* the settling of vout through M1. The sample is read for 20 ns, which takes in
* the reset of bot and the park of the p-well on hldd. The fall of trk in the
* gap before the sample also draws charge, through the gate of Mpt, and is left
* out.

.param boost0 = {first + tpre}
.param hold0  = {first + track + gap}
.param move   = 100n
.param slope  = 20n
.param bspan  = 100n
.param hspan  = 20n
.csparam period = {period}
.csparam boost0 = {boost0}
.csparam hold0  = {hold0}
.csparam bspan  = {bspan}
.csparam hspan  = {hspan}

vdd   vdd  0 {vdd}
vss   vss  0 0
vpd   pd   0 0

vpre  pre  0 pulse(0 {vdd} {first} {edge} {edge} {tpre+tover-edge} {period})
vtrk  trk  0 pulse(0 {vdd} {first+tpre} {edge} {edge} {track-tpre-edge} {period})
vhld  hld  0 pulse({vdd} 0 {first+tpre} {edge} {edge} {track-tpre+gap} {period})
vhldd hldd 0 pulse({vdd} 0 {first+tpre} {edge} {edge} {track-tpre+gap+delay} {period})

* Input
* windows 0 to 2 at 0.3 V, 3 to 5 at 1.65 V, 6 to 8 at 3.0 V
vin   vin  0 pwl(0 0.3
+               {hold0+2*period+move} 0.3  {hold0+2*period+move+slope} 1.65
+               {hold0+5*period+move} 1.65 {hold0+5*period+move+slope} 3.0)

X1    vin vout pre trk hld hldd pd vdd vss bootstrap_switch
Cload vout 0 4p

.ic v(x1.top)={vdd} v(x1.bot)=0 v(vout)=0.3 v(x1.pwsw)=0 v(x1.gate)=0 v(x1.casc)=0

.control
* The current pulse at the sampling instant lasts about 0.2 ns, and a 50 ps
* step reads its charge 5 % high, so the step is held to 10 ps.
tran 10p 4600n 0 10p

* ------------------------------------------------------------------------------
* Charge and peak current from vin
* ------------------------------------------------------------------------------
* The peak is the current of the larger magnitude, with its sign. At 0.3 V bot
* overshoots the input at the boost, and the larger pulse flows back into vin.

let drawn = -i(vin)
define larger(a, b) a * (abs(a) ge abs(b)) + b * (abs(a) lt abs(b))

* 0.3 V, window 2
let tb = boost0 + 2*period
let th = hold0 + 2*period
meas tran boost_q_0p3    integ drawn from=tb to=tb+bspan
meas tran boost_max_0p3  max   drawn from=tb to=tb+bspan
meas tran boost_min_0p3  min   drawn from=tb to=tb+bspan
meas tran hold_q_0p3     integ drawn from=th to=th+hspan
meas tran hold_max_0p3   max   drawn from=th to=th+hspan
meas tran hold_min_0p3   min   drawn from=th to=th+hspan

* 1.65 V, window 5
let tb = boost0 + 5*period
let th = hold0 + 5*period
meas tran boost_q_1p65   integ drawn from=tb to=tb+bspan
meas tran boost_max_1p65 max   drawn from=tb to=tb+bspan
meas tran boost_min_1p65 min   drawn from=tb to=tb+bspan
meas tran hold_q_1p65    integ drawn from=th to=th+hspan
meas tran hold_max_1p65  max   drawn from=th to=th+hspan
meas tran hold_min_1p65  min   drawn from=th to=th+hspan

* 3.0 V, window 8
let tb = boost0 + 8*period
let th = hold0 + 8*period
meas tran boost_q_3p0    integ drawn from=tb to=tb+bspan
meas tran boost_max_3p0  max   drawn from=tb to=tb+bspan
meas tran boost_min_3p0  min   drawn from=tb to=tb+bspan
meas tran hold_q_3p0     integ drawn from=th to=th+hspan
meas tran hold_max_3p0   max   drawn from=th to=th+hspan
meas tran hold_min_3p0   min   drawn from=th to=th+hspan

* Figures
let boost_charge_0p3_pc  = boost_q_0p3 * 1e12
let boost_charge_1p65_pc = boost_q_1p65 * 1e12
let boost_charge_3p0_pc  = boost_q_3p0 * 1e12
let boost_peak_0p3_ua    = larger(boost_max_0p3, boost_min_0p3) * 1e6
let boost_peak_1p65_ua   = larger(boost_max_1p65, boost_min_1p65) * 1e6
let boost_peak_3p0_ua    = larger(boost_max_3p0, boost_min_3p0) * 1e6
let hold_charge_0p3_pc   = hold_q_0p3 * 1e12
let hold_charge_1p65_pc  = hold_q_1p65 * 1e12
let hold_charge_3p0_pc   = hold_q_3p0 * 1e12
let hold_peak_0p3_ua     = larger(hold_max_0p3, hold_min_0p3) * 1e6
let hold_peak_1p65_ua    = larger(hold_max_1p65, hold_min_1p65) * 1e6
let hold_peak_3p0_ua     = larger(hold_max_3p0, hold_min_3p0) * 1e6

* Worst level
compose charges values boost_charge_0p3_pc boost_charge_1p65_pc boost_charge_3p0_pc
compose peaks   values boost_peak_0p3_ua boost_peak_1p65_ua boost_peak_3p0_ua
let boost_charge_pc = vecmax(charges)
let boost_peak_ua   = vecmax(abs(peaks))

print boost_charge_pc boost_peak_ua
print boost_charge_0p3_pc boost_charge_1p65_pc boost_charge_3p0_pc
print boost_peak_0p3_ua boost_peak_1p65_ua boost_peak_3p0_ua
print hold_charge_0p3_pc hold_charge_1p65_pc hold_charge_3p0_pc
print hold_peak_0p3_ua hold_peak_1p65_ua hold_peak_3p0_ua
.endc

.end
