bootstrap switch hold droop
* ------------------------------------------------------------------------------
* droop.sp    held output against a moving input
* ------------------------------------------------------------------------------

.param period = 1750n
.param edge   = 0.2n
.param gap    = 2n
.param track  = 250n
.param delay  = 0.5n
.param first  = 250n
.param tpre   = 40n
.param tover  = 5n
.param vstep  = 1n

* Windows and holds
* Window k opens at first + k * period and is sampled at hold(k) = first + k *
* period + track + gap. The change of vout is read from 50 ns after the sampling
* instant, 50 ns before the input moves, for 1 us.
.param hold0  = {first + track + gap}
.param start  = 50n
.param move   = 100n
.param span   = 1u
.param late   = 1300n
.csparam period = {period}
.csparam hold0  = {hold0}
.csparam start  = {start}
.csparam span   = {span}

vdd   vdd  0 {vdd}
vss   vss  0 0
vpd   pd   0 0

vpre  pre  0 pulse(0 {vdd} {first} {edge} {edge} {tpre+tover-edge} {period})
vtrk  trk  0 pulse(0 {vdd} {first+tpre} {edge} {edge} {track-tpre-edge} {period})
vhld  hld  0 pulse({vdd} 0 {first+tpre} {edge} {edge} {track-tpre+gap} {period})
vhldd hldd 0 pulse({vdd} 0 {first+tpre} {edge} {edge} {track-tpre+gap+delay} {period})

* Input
* window 0 tracks 3.0 V, the input falls to 0.3 V in hold
* window 1 tracks 0.3 V, the input rises to 3.0 V in hold
* window 2 tracks 3.0 V, no step until the reading ends
* window 3 tracks 0.3 V, no step until the reading ends
* window 4 tracks 1.65 V, no step
vin   vin  0 pwl(0 3.0
+               {hold0+move}                 3.0 {hold0+move+vstep}                 0.3
+               {hold0+period+move}          0.3 {hold0+period+move+vstep}          3.0
+               {hold0+2*period+late}        3.0 {hold0+2*period+late+vstep}        0.3
+               {hold0+3*period+late}        0.3 {hold0+3*period+late+vstep}        1.65)

X1    vin vout pre trk hld hldd pd vdd vss bootstrap_switch
Cload vout 0 4p

.ic v(x1.top)={vdd} v(x1.bot)=0 v(vout)=0.3 v(x1.pwsw)=0 v(x1.gate)=0 v(x1.casc)=0

.control
tran 50p 9050n 0 50p

* Change over 1 us
* meas keeps seven digits, which would round a held level near 3 V to 1 uV, so
* vout is read as its small offset from the level that each window samples.
let t0 = hold0 + start
let high = v(vout) - 3.0
let low  = v(vout) - 0.3
let mid  = v(vout) - 1.65
meas tran fall_from  find high at=t0
meas tran fall_to    find high at=t0+span
meas tran rise_from  find low  at=t0+period
meas tran rise_to    find low  at=t0+period+span
meas tran high_from  find high at=t0+2*period
meas tran high_to    find high at=t0+2*period+span
meas tran low_from   find low  at=t0+3*period
meas tran low_to     find low  at=t0+3*period+span
meas tran mid_from   find mid  at=t0+4*period
meas tran mid_to     find mid  at=t0+4*period+span
let droop_fall_uv = (fall_to - fall_from) * 1e6
let droop_rise_uv = (rise_to - rise_from) * 1e6
let droop_high_uv = (high_to - high_from) * 1e6
let droop_low_uv  = (low_to - low_from) * 1e6
let droop_mid_uv  = (mid_to - mid_from) * 1e6
compose changes values droop_fall_uv droop_rise_uv droop_high_uv droop_low_uv droop_mid_uv
let droop_uv = vecmax(abs(changes))

* Pedestal
* The input has sat at the sampled level for the whole window, so the offset
* after the sampling instant is the step that the turn-off leaves.
let pedestal_0p3_uv  = low_from * 1e6
let pedestal_1p65_uv = mid_from * 1e6
let pedestal_3p0_uv  = high_from * 1e6

print droop_uv droop_fall_uv droop_rise_uv droop_high_uv droop_low_uv droop_mid_uv
print pedestal_0p3_uv pedestal_1p65_uv pedestal_3p0_uv

set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vin) v(vout) v(pre) v(trk) v(hld) v(hldd) v(pd) v(vdd) v(vss)
+ v(x1.gate) v(x1.top) v(x1.bot) v(x1.pg) v(x1.qg) v(x1.casc) v(x1.nwp) v(x1.pwsw) v(x1.preb) v(x1.vp) v(x1.vr)
.endc

.end
