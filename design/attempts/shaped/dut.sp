* ------------------------------------------------------------------------------
* dut.sp    cell with a slowed gate rise in the step study
* ------------------------------------------------------------------------------

* The resistor corner stays typical, because the bench swaps MOS and CAP only.
.lib cornerRES.lib res_typ

.param tpre = 0
X1 vin vout trk hld hldd vdd vss bootstrap_switch
