* ------------------------------------------------------------------------------
* dut.sp    classic cell of commit 7cd98f2 in the step study
* ------------------------------------------------------------------------------

.param tpre = 0
X1 vin vout trk hld hldd vdd vss bootstrap_switch
