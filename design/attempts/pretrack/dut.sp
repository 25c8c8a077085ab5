* ------------------------------------------------------------------------------
* dut.sp    first pre-track sizing in the step study
* ------------------------------------------------------------------------------

.param tpre = 40n
X1 vin vout pre trk hld hldd vdd vss bootstrap_switch

* The p-well follows the lower of vin and vout
.ic v(x1.pwsw)={vfrom}
