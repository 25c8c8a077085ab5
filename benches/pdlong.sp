bootstrap switch long power-down
* ------------------------------------------------------------------------------
* pdlong.sp    100 us power-down entered from normal operation
* ------------------------------------------------------------------------------
* Two windows track 3.0 V from a charged Cb. pd reaches the cell with the rising
* edge of hldd at the end of the second, the phases then stay in the hold state
* for 100 us, and one window follows a whole hold after the release. The time
* step is held to 1 ns, because the drift of the floating nodes is slow.

.param period = 500n
.param edge   = 0.2n
.param gap    = 2n
.param track  = 250n
.param delay  = 0.5n
.param first  = 250n
.param tpre   = 40n
.param tover  = 5n
.param parked = 100u

.param pdon   = {first + period + track + gap + delay}
.param pdoff  = {pdon + parked}
.param resume = {first + 2*period + parked + period}
.param tstop  = {resume + period + 10n}
.csparam pdon  = {pdon}
.csparam pdoff = {pdoff}
.csparam tstop = {tstop}

vdd   vdd  0 {vdd}
vss   vss  0 0
vin   vin  0 3.0
vpd   pd   0 pwl(0 0 {pdon} 0 {pdon+edge} {vdd} {pdoff} {vdd} {pdoff+edge} 0)

vpre  pre  pre1  pulse(0 {vdd} {first} {edge} {edge} {tpre+tover-edge} {period} 2)
vpre1 pre1 0     pulse(0 {vdd} {resume} {edge} {edge} {tpre+tover-edge} {period} 1)
vtrk  trk  trk1  pulse(0 {vdd} {first+tpre} {edge} {edge} {track-tpre-edge} {period} 2)
vtrk1 trk1 0     pulse(0 {vdd} {resume+tpre} {edge} {edge} {track-tpre-edge} {period} 1)
vhld  hld  hld1  pulse({vdd} 0 {first+tpre} {edge} {edge} {track-tpre+gap} {period} 2)
vhld1 hld1 0     pulse(0 {-vdd} {resume+tpre} {edge} {edge} {track-tpre+gap} {period} 1)
vhldd hldd hldd1 pulse({vdd} 0 {first+tpre} {edge} {edge} {track-tpre+gap+delay} {period} 2)
vhldd1 hldd1 0   pulse(0 {-vdd} {resume+tpre} {edge} {edge} {track-tpre+gap+delay} {period} 1)

X1    vin vout pre trk hld hldd pd vdd vss bootstrap_switch
Cload vout 0 4p

.ic v(x1.top)={vdd} v(x1.bot)=0 v(vout)=3.0 v(x1.pwsw)=0 v(x1.gate)=0 v(x1.casc)=0

.control
tran 1n $&tstop 0 1n

* Floating nodes in power-down
meas tran top_entry  find v(x1.top) at=pdon+20n
meas tran top_end    find v(x1.top) at=pdoff
meas tran top_high   max  v(x1.top) from=pdon+20n to=pdoff
meas tran pg_low     min  v(x1.pg)  from=pdon+20n to=pdoff
meas tran pg_high    max  v(x1.pg)  from=pdon+20n to=pdoff
meas tran qg_low     min  v(x1.qg)  from=pdon+20n to=pdoff
meas tran qg_high    max  v(x1.qg)  from=pdon+20n to=pdoff
meas tran vp_high    max  v(x1.vp)  from=pdon+20n to=pdoff
let top_drift_mv = (top_end - top_entry) * 1e3
print top_entry top_end top_high top_drift_mv pg_low pg_high qg_low qg_high vp_high

set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vin) v(vout) v(pre) v(trk) v(hld) v(hldd) v(pd) v(vdd) v(vss)
+ v(x1.gate) v(x1.top) v(x1.bot) v(x1.pg) v(x1.qg) v(x1.casc) v(x1.nwp) v(x1.pwsw) v(x1.preb) v(x1.vp) v(x1.vr)
.endc

.end
