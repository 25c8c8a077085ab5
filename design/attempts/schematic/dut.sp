* ------------------------------------------------------------------------------
* dut.sp    schematic cell in the step study
* ------------------------------------------------------------------------------

.param tpre = 40n
X1 vin vout pre trk hld hldd pd vdd vss bootstrap_switch
