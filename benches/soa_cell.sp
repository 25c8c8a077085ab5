bootstrap switch terminal pairs, ideal phases
* ------------------------------------------------------------------------------
* soa_cell.sp    terminal-pair stress of the bootstrap switch alone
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

* Power-down
* The sampler's pd rises 100 ns into the seventh window. The clock generator
* ends that window as usual, passes pd on with the rising edge of hldd and then
* holds the phases in the hold state. pd falls at 3800 ns, and the next window
* opens at 4250 ns, after more than a whole hold.
.param windows = 7
.param pdon    = {first + 6*period + track + gap + delay}
.param pdoff   = 3800n
.param resume  = 4250n

vdd   vdd  0 {vdd}
vss   vss  0 0
vpd   pd   0 pwl(0 0 {pdon} 0 {pdon+edge} {vdd} {pdoff} {vdd} {pdoff+edge} 0)

* Each phase is a count of windows and, in series, the window after the
* power-down.
vpre  pre  pre1  pulse(0 {vdd} {first} {edge} {edge} {tpre+tover-edge} {period} {windows})
vpre1 pre1 0     pulse(0 {vdd} {resume} {edge} {edge} {tpre+tover-edge} {period} 1)
vtrk  trk  trk1  pulse(0 {vdd} {first+tpre} {edge} {edge} {track-tpre-edge} {period} {windows})
vtrk1 trk1 0     pulse(0 {vdd} {resume+tpre} {edge} {edge} {track-tpre-edge} {period} 1)
vhld  hld  hld1  pulse({vdd} 0 {first+tpre} {edge} {edge} {track-tpre+gap} {period} {windows})
vhld1 hld1 0     pulse(0 {-vdd} {resume+tpre} {edge} {edge} {track-tpre+gap} {period} 1)
vhldd hldd hldd1 pulse({vdd} 0 {first+tpre} {edge} {edge} {track-tpre+gap+delay} {period} {windows})
vhldd1 hldd1 0   pulse(0 {-vdd} {resume+tpre} {edge} {edge} {track-tpre+gap+delay} {period} 1)

vin   vin  0 pwl(0 0.3 625n 0.3 626n 3.0 1125n 3.0 1126n 0.3 1625n 0.3 1626n 1.42
+               2125n 1.42 2126n 1.88 2625n 1.88 2626n 1.42)

X1    vin vout pre trk hld hldd pd vdd vss bootstrap_switch
Cload vout 0 4p

.ic v(x1.top)=0 v(x1.bot)=0 v(vout)=0.3 v(x1.pwsw)=0 v(x1.gate)=0 v(x1.casc)=0

.control
tran 50p 4510n 0 50p
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vin) v(vout) v(pre) v(trk) v(hld) v(hldd) v(pd) v(vdd) v(vss)
+ v(x1.gate) v(x1.top) v(x1.bot) v(x1.pg) v(x1.qg) v(x1.casc) v(x1.nwp) v(x1.pwsw) v(x1.preb) v(x1.vp) v(x1.vr)
.endc

.end
