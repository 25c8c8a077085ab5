sampler phases, power-down and release
* ------------------------------------------------------------------------------
* sampler.sp    clock generator timing and power-down of the sampler
* ------------------------------------------------------------------------------
* vin sits at 3.0 V and Cb starts empty with pd high. pd falls in a clk high
* phase at 1350 ns, so the first track is the one at 1750 ns. pd rises again
* 100 ns into the track at 3250 ns, clk idles low from 5000 to 6250 ns, and pd
* falls at 5600 ns while it idles, so that the first track after that release
* is the one at 6750 ns. pd rises once more in the hold at 7600 ns, which lets
* the track at 7750 ns run and raises pdl as it ends.

.param vhigh   = 3.0
.param edge    = 0.2n
.param period  = 500n
.param high    = 250n
.param first   = 250n
.param pdfall1 = 1350n
.param pdrise  = 3350n
.param pdfall2 = 5600n
.param resume  = 6250n
.param pdrise2 = 7600n
.csparam vhigh = {vhigh}

* ngspice puts gmin across every junction, 3.3 pA at 1 pS, which would add
* about 0.1 nA to the power-down current of some 180 junctions
.option gmin=1e-15

vdd   vdd  0 {vdd}
vss   vss  0 0
vin   vin  0 {vhigh}

* clk runs ten periods, idles low, then runs four more
vclk  clk  clk1 pulse(0 {vdd} {first} {edge} {edge} {high-edge} {period} 10)
vclk1 clk1 0    pulse(0 {vdd} {resume} {edge} {edge} {high-edge} {period} 4)
vpd   pd   0    pwl(0 {vdd} {pdfall1} {vdd} {pdfall1+edge} 0 {pdrise} 0 {pdrise+edge} {vdd}
+                   {pdfall2} {vdd} {pdfall2+edge} 0 {pdrise2} 0 {pdrise2+edge} {vdd})

X1    vin vout clk pd vdd vss sampler

.ic v(x1.x1.top)=0 v(x1.x1.bot)=0 v(vout)=0.3 v(x1.x1.gate)=0 v(x1.x1.casc)=0

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* Edges are read in the third track (2750 to 3000 ns), where Cb is full. The
* VGS of M1 is read 10 ns before each window closes, in the first track after
* each release and two periods later.

.control
tran 50p 8300n 0 50p

meas tran pre_up        when v(x1.pre)=1.65  rise=1 td=2700n
meas tran trk_up        when v(x1.trk)=1.65  rise=1 td=2700n
meas tran pre_down      when v(x1.pre)=1.65  fall=1 td=2700n
meas tran hld_down      when v(x1.hld)=1.65  fall=1 td=2700n
meas tran hldd_down     when v(x1.hldd)=1.65 fall=1 td=2700n
meas tran trk_down      when v(x1.trk)=1.65  fall=1 td=2700n
meas tran hld_up        when v(x1.hld)=1.65  rise=1 td=2700n
meas tran hldd_up       when v(x1.hldd)=1.65 rise=1 td=2700n
meas tran hldd_pd       when v(x1.hldd)=1.65 rise=1 td=3300n
meas tran pdl_up        when v(x1.pdl)=1.65  rise=1 td=3300n
meas tran pdl_down      when v(x1.pdl)=1.65  fall=1 td=5500n
meas tran pdl_first     when v(x1.pdl)=1.65  fall=1 td=1300n
meas tran first_up      when v(x1.pre)=1.65  rise=1 td=1300n
meas tran wake_up       when v(x1.pre)=1.65  rise=1 td=5500n

meas tran gate_first    find v(x1.x1.gate) at=1990n
meas tran gate_settled  find v(x1.x1.gate) at=2990n
meas tran gate_wake     find v(x1.x1.gate) at=6990n
meas tran gate_later    find v(x1.x1.gate) at=7990n

meas tran run_current   avg i(vdd) from=2000n to=3000n
meas tran clock_current avg i(vdd) from=4000n to=5000n
meas tran idle_current  avg i(vdd) from=5200n to=5550n
meas tran hold_pd_up    when v(x1.pre)=1.65  rise=1 td=7600n
meas tran hold_pd_hldd  when v(x1.hldd)=1.65 rise=1 td=7990n
meas tran hold_pd_pdl   when v(x1.pdl)=1.65  rise=1 td=7600n

let pretrack_ns         = (trk_up - pre_up) * 1e9
let overlap_ns          = (pre_down - trk_up) * 1e9
let hld_lag_ns          = (hld_down - trk_up) * 1e9
let hldd_lag_ns         = (hldd_down - trk_up) * 1e9
let gap_ns              = (hld_up - trk_down) * 1e9
let hldd_delay_ns       = (hldd_up - hld_up) * 1e9
let pd_lag_ns           = (pdl_up - hldd_pd) * 1e9
let first_track_ns      = first_up * 1e9
let first_hold_ns       = (first_up - pdl_first) * 1e9
let wake_hold_ns        = (wake_up - pdl_down) * 1e9
let pd_release_ns       = pdl_down * 1e9
let wake_track_ns       = wake_up * 1e9
let vgs_first_v         = gate_first - {vhigh}
let vgs_settled_v       = gate_settled - {vhigh}
let vgs_wake_v          = gate_wake - {vhigh}
let vgs_later_v         = gate_later - {vhigh}
let run_current_ua      = -run_current * 1e6
let pd_clock_current_na = -clock_current * 1e9
let pd_current_na       = -idle_current * 1e9
let hold_pd_track_ns    = hold_pd_up * 1e9
let hold_pd_pdl_ns      = hold_pd_pdl * 1e9
let hold_pd_lag_ns      = (hold_pd_pdl - hold_pd_hldd) * 1e9

print pretrack_ns overlap_ns hld_lag_ns hldd_lag_ns gap_ns hldd_delay_ns pd_lag_ns
print first_track_ns pd_release_ns wake_track_ns first_hold_ns wake_hold_ns
print vgs_first_v vgs_settled_v vgs_wake_v vgs_later_v
print run_current_ua pd_clock_current_na pd_current_na
print hold_pd_track_ns hold_pd_pdl_ns hold_pd_lag_ns

set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk) v(pd) v(x1.pre) v(x1.trk) v(x1.hld) v(x1.hldd) v(x1.pdl) v(vin) v(vout) v(vdd) v(vss)
+ v(x1.x1.gate) v(x1.x1.top) v(x1.x1.bot) v(x1.x1.pg) v(x1.x1.qg) v(x1.x1.casc) v(x1.x1.nwp) v(x1.x1.pwsw)
+ v(x1.x1.preb) v(x1.x1.vp) v(x1.x1.vr) v(x1.x0.ramp) v(x1.x0.preramp)
.endc

.end
