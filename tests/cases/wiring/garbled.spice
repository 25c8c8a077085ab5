.SUBCKT bootstrap_switch vin vout gate
Cext_1 vin vout 0.5f
Cext_2 gate
.ENDS bootstrap_switch
