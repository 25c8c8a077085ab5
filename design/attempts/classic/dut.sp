* ------------------------------------------------------------------------------
* dut.sp    classic cell in the step study
* ------------------------------------------------------------------------------

.param tpre = 0
X1 vin vout trk hld hldd vdd vss bootstrap_switch

* The p-well follows the lower of vin and vout
.ic v(x1.pwsw)={vfrom}
