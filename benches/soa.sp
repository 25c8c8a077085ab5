sampler terminal pairs
* ------------------------------------------------------------------------------
* soa.sp    terminal-pair stress of the sampler
* ------------------------------------------------------------------------------
* The clock generator drives the switch from clk and pd. Cb starts empty with
* the synchroniser cleared, so the first window opens at the first rising clk
* edge, 250 ns in. The input steps by 1 ns edges in the middle of each hold:
* 0.3 to 3.0 V, back to 0.3 V, to 1.42 V and through the largest change of the
* full-scale sine between two samples (1.42 to 1.88 V and back). pd rises 100 ns
* into the seventh window and falls at 3800 ns, in a clk high phase that opens
* no window, so that the next window opens at 4250 ns after a whole hold.

.param edge   = 0.2n
.param period = 500n
.param high   = 250n
.param first  = 250n
.param pdon   = 3350n
.param pdoff  = 3800n

vdd   vdd  0 {vdd}
vss   vss  0 0
vclk  clk  0 pulse(0 {vdd} {first} {edge} {edge} {high-edge} {period})
vpd   pd   0 pwl(0 0 {pdon} 0 {pdon+edge} {vdd} {pdoff} {vdd} {pdoff+edge} 0)

vin   vin  0 pwl(0 0.3 625n 0.3 626n 3.0 1125n 3.0 1126n 0.3 1625n 0.3 1626n 1.42
+               2125n 1.42 2126n 1.88 2625n 1.88 2626n 1.42)

X1    vin vout clk pd vdd vss sampler

.ic v(x1.x1.top)=0 v(x1.x1.bot)=0 v(vout)=0.3 v(x1.x1.pwsw)=0 v(x1.x1.gate)=0 v(x1.x1.casc)=0
+   v(x1.x0.q)=0 v(x1.x0.qb)=3.3 v(x1.x0.qf)=3.3 v(x1.x0.mst)=0 v(x1.x0.mstb)=3.3 v(x1.x0.mstf)=0

.control
tran 50p 4510n 0 50p
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vin) v(vout) v(clk) v(pd) v(vdd) v(vss) v(x1.pre) v(x1.trk) v(x1.hld) v(x1.hldd) v(x1.pdl)
+ v(x1.x1.gate) v(x1.x1.top) v(x1.x1.bot) v(x1.x1.pg) v(x1.x1.qg) v(x1.x1.casc) v(x1.x1.nwp) v(x1.x1.pwsw)
+ v(x1.x1.preb) v(x1.x1.vp) v(x1.x1.vr)
+ v(x1.x0.clkb) v(x1.x0.clki) v(x1.x0.hlddx) v(x1.x0.hlddx_s) v(x1.x0.hlddxb) v(x1.x0.hldx) v(x1.x0.hldx_s)
+ v(x1.x0.hldxb) v(x1.x0.late) v(x1.x0.late_s) v(x1.x0.mst) v(x1.x0.mstb) v(x1.x0.mstf) v(x1.x0.pdx)
+ v(x1.x0.pdx_s) v(x1.x0.pdxb) v(x1.x0.preramp) v(x1.x0.prerampb) v(x1.x0.prerampc) v(x1.x0.prerampcb)
+ v(x1.x0.prerampd) v(x1.x0.prex) v(x1.x0.prex_s) v(x1.x0.prexb) v(x1.x0.q) v(x1.x0.qb) v(x1.x0.qbd)
+ v(x1.x0.qf) v(x1.x0.ramp) v(x1.x0.rampb) v(x1.x0.rampc) v(x1.x0.rampd) v(x1.x0.trkb) v(x1.x0.trkd)
+ v(x1.x0.trkda) v(x1.x0.trkdb) v(x1.x0.trkdc) v(x1.x0.trkxb) v(x1.x0.win) v(x1.x0.winb)
.endc

.end
