* ------------------------------------------------------------------------------
* dut.sp    schematic cell in the step study
* ------------------------------------------------------------------------------

.param tpre = 40n
X1 vin vout pre trk hld hldd pd vdd vss bootstrap_switch

* The p-well is parked at vss in hold
.ic v(x1.pwsw)=0
