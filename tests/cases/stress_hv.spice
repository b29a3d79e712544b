*-------------------------------------------------------------------------------
* stress_hv.spice   shifter inside a driver, for the block-stress tests
*-------------------------------------------------------------------------------

.subckt shifter in out vdd vss
xn out in vss vss sg13_hv_nmos w=1u l=0.6u
xp out in vdd vdd sg13_hv_pmos w=1u l=0.5u
xlv out in vss vss sg13_lv_nmos w=1u l=0.13u ; thin oxide, left out
.ends shifter

.subckt driver in out vdd vss
xls in mid vdd vss shifter
xinv out mid vdd vdd sg13_hv_pmos w=2u l=0.5u
.ends driver

xdrv a b vddh 0 driver
xls2 b c vddh 0 shifter
