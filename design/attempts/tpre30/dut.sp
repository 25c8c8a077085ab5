* ------------------------------------------------------------------------------
* dut.sp    schematic cell, boost after 30 ns
* ------------------------------------------------------------------------------

.param tpre = 30n
X1 vin vout pre trk hld hldd pd vdd vss bootstrap_switch
