bootstrap switch terminal pairs
* ------------------------------------------------------------------------------
* soa.sp    terminal-pair stress of the bootstrap switch
* ------------------------------------------------------------------------------

.param period = 500n
.param edge   = 0.2n
.param gap    = 2n
.param track  = 250n
.param delay  = 0.5n
.param first  = 250n
.param tpre   = 40n
.param tover  = 5n
.param vstep  = 1n

vdd   vdd  0 {vdd}
vss   vss  0 0
vpd   pd   0 0

vpre  pre  0 pulse(0 {vdd} {first} {edge} {edge} {tpre+tover-edge} {period})
vtrk  trk  0 pulse(0 {vdd} {first+tpre} {edge} {edge} {track-tpre-edge} {period})
vhld  hld  0 pulse({vdd} 0 {first+tpre} {edge} {edge} {track-tpre+gap} {period})
vhldd hldd 0 pulse({vdd} 0 {first+tpre} {edge} {edge} {track-tpre+gap+delay} {period})

vin   vin  0 pwl(0 0.3 625n 0.3 626n 3.0 1125n 3.0 1126n 0.3 1625n 0.3 1626n 1.42
+               2125n 1.42 2126n 1.88 2625n 1.88 2626n 1.42)

X1    vin vout pre trk hld hldd pd vdd vss bootstrap_switch
Cload vout 0 4p

.ic v(x1.top)=0 v(x1.bot)=0 v(vout)=0.3 v(x1.pwsw)=0 v(x1.gate)=0 v(x1.casc)=0

.control
tran 50p 3010n 0 50p
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vin) v(vout) v(pre) v(trk) v(hld) v(hldd) v(pd) v(vdd) v(vss)
+ v(x1.gate) v(x1.top) v(x1.bot) v(x1.pg) v(x1.qg) v(x1.casc) v(x1.nwp) v(x1.pwsw) v(x1.preb) v(x1.vp)
.endc

.end
