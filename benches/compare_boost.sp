bootstrap switch boost against the sizing engine
* ------------------------------------------------------------------------------
* compare_boost.sp    boost, turn-off and recharge of the sized cell
* ------------------------------------------------------------------------------
* python -m brosize.compare runs this deck with its three corner lines swapped.
* Beside it, cell.spice is bootstrap_switch built from design/cell.toml with
* the sizes under test, wiring.sp the extracted wiring of the sizing run, and
* case.sp the timing, the input levels, the supply and the load.

.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.include case.sp
.include cell.spice

* ------------------------------------------------------------------------------
* Supplies and phases
* ------------------------------------------------------------------------------
* Windows open at first + k * period, one whole hold after the start, as in
* boost.sp. Cb starts empty, so the first hold is the recharge reading.

vdd   vdd  0 {vdd}
vss   vss  0 0
vpd   pd   0 0

vpre  pre  0 pulse(0 {vdd} {first} {edge} {edge} {tpre+tover-edge} {period})
vtrk  trk  0 pulse(0 {vdd} {first+tpre} {edge} {edge} {track-tpre-edge} {period})
vhld  hld  0 pulse({vdd} 0 {first+tpre} {edge} {edge} {track-tpre+gap} {period})
vhldd hldd 0 pulse({vdd} 0 {first+tpre} {edge} {edge} {track-tpre+gap+delay} {period})

* ------------------------------------------------------------------------------
* Input, cell and load
* ------------------------------------------------------------------------------
* The three windows track the low, middle and high input. Each step sits in the
* middle of a hold, after the turn-off reading of the window before.

vin   vin  0 pwl(0 {vlow}
+               {first+track+period/4}   {vlow} {first+track+period/4+vstep}   {vmid}
+               {first+track+5*period/4} {vmid} {first+track+5*period/4+vstep} {vhigh})

X1    vin vout pre trk hld hldd pd vdd vss bootstrap_switch
Cload vout 0 {cload}

.include wiring.sp

.ic v(x1.top)=0 v(x1.bot)=0 v(vout)={vlow} v(x1.pwsw)=0 v(x1.gate)=0 v(x1.casc)=0

* ------------------------------------------------------------------------------
* Run and waveforms
* ------------------------------------------------------------------------------
* The figures are read from waves.txt: the sampling instants and the hold edges
* are known to the caller, which also checks the phases against them.

.csparam stop = {stop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

tran 50p $&stop 0 50p
wrdata waves.txt v(vin) v(x1.gate) v(x1.top) v(x1.bot) v(hld) v(trk)
.endc

.end
