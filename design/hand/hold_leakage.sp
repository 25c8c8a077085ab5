Leakage into the held output at 85 C
* ------------------------------------------------------------------------------
* hold_leakage.sp    hold-state leakage of each device on vout
* ------------------------------------------------------------------------------
* Each device that touches vout is biased as in hold, with the p-well of M1
* parked at vss, pre at vss and preb at vdd. A 0 V source in series with each
* vout terminal reads its current, positive into the device. Run once for each
* corner line (mos_tt, mos_ss, mos_ff).
.lib cornerMOShv.lib mos_tt
.temp 85
.param vheld=3.0 vinput=0.3

vdd     vdd    0 3.3
vheld   held   0 {vheld}
vinput  input  0 {vinput}

vm1     held   m1out 0
vtn     held   tnout 0
vtp     held   tpout 0
XM1     m1out  0   input 0   sg13_hv_nmos w=0.7u l=0.6u ng=2
XMtn    tnout  0   input 0   sg13_hv_nmos w=2u   l=0.6u ng=1
XMtp    input  vdd tpout vdd sg13_hv_pmos w=4u   l=0.5u ng=1

.control
set num_threads=1
foreach held 3.0 0.3
  foreach input 0.3 3.0
    alterparam vheld=$held
    alterparam vinput=$input
    reset
    op
    let m1_pa    = i(vm1) * 1e12
    let tn_pa    = i(vtn) * 1e12
    let tp_pa    = i(vtp) * 1e12
    let total_pa = m1_pa + tn_pa + tp_pa
    echo "vout = $held vin = $input  m1_pa = $&m1_pa tn_pa = $&tn_pa tp_pa = $&tp_pa total_pa = $&total_pa"
  end
end
.endc
.end
