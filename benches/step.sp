bootstrap switch input step transient
* ------------------------------------------------------------------------------
* step.sp    track after an input step in hold
* ------------------------------------------------------------------------------
* make copies this deck into a run folder with cell.spice, the cell under test,
* and case.sp, which sets vfrom, vto, cload and tpre, places the cell as X1 and
* starts its p-well where that variant holds it. The corner lines below are
* swapped as in the boost transient.

.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.include diodes.lib
.include cell.spice

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* pre opens the track window and trk follows tpre later. pre falls a little
* after the boost, so vout never floats in between. A cell without a pre port
* leaves the pre source alone, so tpre is zero for it.

.param period = 500n
.param edge   = 0.2n
.param gap    = 2n
.param track  = 250n
.param delay  = 0.5n
.param first  = 250n
.param vstep  = 1n
.param tpre   = 0
.param tover  = 5n
.param vfrom  = 1.2
.param vto    = 1.66
.param cload  = 4p
.include case.sp

* ------------------------------------------------------------------------------
* Supplies, phases, input and load
* ------------------------------------------------------------------------------

vdd   vdd  0 3.3
vss   vss  0 0
vpd   pd   0 0

vpre  pre  0 pulse(0 3.3 {first} {edge} {edge} {tpre+tover-edge} {period})
vtrk  trk  0 pulse(0 3.3 {first+tpre} {edge} {edge} {track-tpre-edge} {period})
vhld  hld  0 pulse(3.3 0 {first+tpre} {edge} {edge} {track-tpre+gap} {period})
vhldd hldd 0 pulse(3.3 0 {first+tpre} {edge} {edge} {track-tpre+gap+delay} {period})

vin   vin  0 pwl(0 {vfrom} {first+track+period/4} {vfrom} {first+track+period/4+vstep} {vto})
Cload vout 0 {cload}

* Cboot starts empty and the held output at the first track's input.
.ic v(x1.top)=0 v(x1.bot)=0 v(vout)={vfrom} v(x1.gate)=0 v(x1.casc)=0

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
* The second track starts at 750 ns with vout a whole step away from vin. Its
* settling error is read where hld crosses mid-supply, the sampling instant.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran 50p 1010n 0 50p
let vgs   = v(x1.gate) - v(vin)
let offset = v(vout) - v(vin)

meas tran vgs_track_v   find vgs   at=995n
meas tran settle_uv  find offset when v(hld)=1.65 rise=2
let settle_uv = settle_uv * 1e6
meas tran gate_peak_v   max  v(x1.gate) from=750n to=1000n

* The first hold holds vfrom and sees the input step at 625 ns. meas keeps
* seven digits, which would round a held level near 2 V to 1 uV, so the change
* is taken from the small offset to vin plus the input step itself.
meas tran offset_early find offset at=510n
meas tran offset_late  find offset at=745n
meas tran vin_early    find v(vin) at=510n
meas tran vin_late     find v(vin) at=745n
let hold_change_uv = ((offset_late - offset_early) + (vin_late - vin_early)) * 1e6

print vgs_track_v settle_uv gate_peak_v hold_change_uv

wrdata waves.txt all

.endc

.end
