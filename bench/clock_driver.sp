* ======================================================================
* clock_driver.sp : bench clock driver, two kit inverters
* ======================================================================

.subckt clock_driver vdd vss in out
Nn1  mid in  vss vss nmos_rvt nfin=2 l=20n  $ light load on the source resistor
Np1  mid in  vdd vdd pmos_rvt nfin=2 l=20n
Nn2  out mid vss vss nmos_rvt nfin=4 l=20n  $ sharp edge into a block input
Np2  out mid vdd vdd pmos_rvt nfin=4 l=20n
Cw_mid mid vss {0.15f*wire_scale}
.ends clock_driver
