bootstrap switch boost transient
* ------------------------------------------------------------------------------
* boost.sp    boost transient of the bootstrap switch
* ------------------------------------------------------------------------------
* make boost copies this deck into build/boost/CORNER/ and swaps the three
* corner lines below. cell.spice there is the cell netlist under test.

.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.include diodes.lib
.include cell.spice

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* The first track starts after a whole hold phase, because Cboot starts empty
* and the clock generator releases track only after one complete hold. Each
* track window opens with pre, and the boost follows tpre later. pre falls a
* little after the boost, so vout never floats in between.

.param period = 500n
.param edge   = 0.2n
.param gap    = 2n
.param track  = 250n
.param delay  = 0.5n
.param first  = 250n
.param tpre   = 40n
.param tover  = 5n
.param vlow   = 0.3
.param vhigh  = 3.0
.param vstep  = 1n

* ------------------------------------------------------------------------------
* Supplies and phases
* ------------------------------------------------------------------------------

vdd   vdd  0 3.3
vss   vss  0 0
vpd   pd   0 0

vpre  pre  0 pulse(0 3.3 {first} {edge} {edge} {tpre+tover-edge} {period})
vtrk  trk  0 pulse(0 3.3 {first+tpre} {edge} {edge} {track-tpre-edge} {period})
vhld  hld  0 pulse(3.3 0 {first+tpre} {edge} {edge} {track-tpre+gap} {period})
vhldd hldd 0 pulse(3.3 0 {first+tpre} {edge} {edge} {track-tpre+gap+delay} {period})

* ------------------------------------------------------------------------------
* Input steps and load
* ------------------------------------------------------------------------------
* Each step sits in the middle of a hold phase, so the next track starts with
* vout a full scale away from vin.

vin   vin  0 pwl(0 {vlow}
+               {first+track+period/4} {vlow}  {first+track+period/4+vstep} {vhigh}
+               {first+track+5*period/4} {vhigh} {first+track+5*period/4+vstep} {vlow})

X1    vin vout pre trk hld hldd pd vdd vss bootstrap_switch
Cload vout 0 4p

* Cboot starts empty, and the held output starts at the first track's input.
* The isolated p-well, the gate and the cascode node start at vss, where the
* first hold holds them. Left free, the initial operating point puts
* the p-well near -5.6 V and the gate near -0.7 V, an instant no circuit reaches.
.ic v(x1.top)=0 v(x1.bot)=0 v(vout)={vlow} v(x1.pwsw)=0 v(x1.gate)=0 v(x1.casc)=0

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
* VGS is read 5 ns before each track ends. The first track is the wake-up
* sample, the third tracks 0.3 V after the full-scale down-step.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran 50p 1600n 0 50p
let vgs = v(x1.gate) - v(vin)

meas tran vgs_first_v find vgs       at=495n
meas tran vgs_high_v  find vgs       at=995n
meas tran vgs_low_v   find vgs       at=1495n
meas tran gate_peak_v max  v(x1.gate)
meas tran vout_high_v find v(vout)   at=995n
meas tran vout_low_v  find v(vout)   at=1495n

* The bottom plate is read where the falling gate passes one nominal threshold
* above the input, the turn-off of M1, at the ends of the 0.3 V and 3.0 V tracks.
let shift = v(x1.bot) - v(vin)
meas tran bot_shift_low_v  find shift when vgs=0.7 fall=1
meas tran bot_shift_high_v find shift when vgs=0.7 fall=2

print vgs_first_v vgs_high_v vgs_low_v gate_peak_v vout_high_v vout_low_v
print bot_shift_low_v bot_shift_high_v

wrdata waves.txt v(vin) v(vout) v(pre) v(trk) v(hld) v(hldd) v(pd) v(vdd) v(vss)
+ v(x1.gate) v(x1.top) v(x1.bot) v(x1.pg) v(x1.qg) v(x1.casc) v(x1.nwp) v(x1.pwsw) v(x1.preb) v(x1.vp) v(x1.vr)

.endc

.end
