terminal pair checker case
* ------------------------------------------------------------------------------
* bench.sp    testbench of the hand-computed checker case
* ------------------------------------------------------------------------------

.include cell.sp

vdd vdd 0 3.3
vss vss 0 0
vin vin 0 0.2
X1  vin vout clk vdd vss cell
C1  vout 0 1p

.control
set num_threads=1
tran 10p 12n
.endc

.end
