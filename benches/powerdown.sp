bootstrap switch power-down and release
* ------------------------------------------------------------------------------
* powerdown.sp    parked state, release from an empty Cb and mid-track entry
* ------------------------------------------------------------------------------
* The phases follow what the clock generator must do: in power-down all four
* sit in the hold state, after the release a whole hold phase comes before the
* first track, and an entry in the middle of a track ends it with the usual
* edge order before pd rises.

.param vhigh  = 3.0
.param period = 500n
.param track  = 250n
.param edge   = 0.2n
.param gap    = 2n
.param delay  = 0.5n
.param tpre   = 40n
.param tover  = 5n

* Events
* pd falls at 1000 ns, windows open at 1250, 1750 and 2250 ns, and the third
* window is cut at 2375 ns
.param release = 1000n
.param open1   = 1250n
.param open2   = 1750n
.param open3   = 2250n
.param cut     = 2375n
.param close1  = {open1 + track}
.param close2  = {open2 + track}
.param hldd3   = {cut + gap + delay + edge}
.csparam vhigh   = {vhigh}
.csparam release = {release}
.csparam close1  = {close1}
.csparam close2  = {close2}
.csparam cut     = {cut}

vdd   vdd  0 {vdd}
vss   vss  0 0
vin   vin  0 {vhigh}

vpd   pd   0 pwl(0 {vdd} {release} {vdd} {release+edge} 0 {hldd3} 0 {hldd3+edge} {vdd})

* Each phase is a count of whole windows and, in series, the cut window.
vpre   pre   0     pulse(0 {vdd} {open1} {edge} {edge} {tpre+tover-edge} {period} 3)
vtrk   trk   trk1  pulse(0 {vdd} {open1+tpre} {edge} {edge} {track-tpre-edge} {period} 2)
vtrk1  trk1  0     pulse(0 {vdd} {open3+tpre} {edge} {edge} {cut-open3-tpre-edge} {period} 1)
vhld   hld   hld1  pulse({vdd} 0 {open1+tpre} {edge} {edge} {track-tpre+gap} {period} 2)
vhld1  hld1  0     pulse(0 {-vdd} {open3+tpre} {edge} {edge} {cut-open3-tpre+gap} {period} 1)
vhldd  hldd  hldd1 pulse({vdd} 0 {open1+tpre} {edge} {edge} {track-tpre+gap+delay} {period} 2)
vhldd1 hldd1 0     pulse(0 {-vdd} {open3+tpre} {edge} {edge} {cut-open3-tpre+gap+delay} {period} 1)

X1    vin vout pre trk hld hldd pd vdd vss bootstrap_switch
Cload vout 0 4p

.ic v(x1.top)=0 v(x1.bot)=0 v(vout)=0.3 v(x1.pwsw)=0 v(x1.gate)=0 v(x1.casc)=0 v(x1.vp)=0

.control
tran 50p 3000n 0 50p

* Parked state
* Supply current averaged over the last 500 ns of each power-down, and the top
* plate at the release, which stays empty while the precharge path is off.
meas tran supply_first  avg i(vdd) from=500n to=release
meas tran supply_second avg i(vdd) from=2500n to=3000n
meas tran top_parked    find v(x1.top) at=release
let pd_current_first_na  = -supply_first * 1e9
let pd_current_second_na = -supply_second * 1e9
compose currents values pd_current_first_na pd_current_second_na
let pd_current_na = vecmax(abs(currents))

* Release
* VGS 5 ns before the end of the first track after the release, against the
* second.
meas tran gate_first   find v(x1.gate) at=close1-5n
meas tran gate_second  find v(x1.gate) at=close2-5n
let vgs_first_v   = gate_first - vhigh
let vgs_second_v  = gate_second - vhigh
let first_vgs_loss_mv = (gate_second - gate_first) * 1e3

print pd_current_na pd_current_first_na pd_current_second_na top_parked
print vgs_first_v vgs_second_v first_vgs_loss_mv

set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vin) v(vout) v(pre) v(trk) v(hld) v(hldd) v(pd) v(vdd) v(vss)
+ v(x1.gate) v(x1.top) v(x1.bot) v(x1.pg) v(x1.qg) v(x1.casc) v(x1.nwp) v(x1.pwsw) v(x1.preb) v(x1.vp) v(x1.vr)
.endc

.end
