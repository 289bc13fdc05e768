Supply sign case: 0.7 V into 700 ohm
* Run from tests/cases with ngspice -b to rewrite supply_700ohm.txt
vdd vdd 0 0.7
rload vdd 0 700
.control
set wr_singlescale
set wr_vecnames
tran 10p 100p
wrdata supply_700ohm.txt v(vdd) i(vdd)
.endc
.end
