*-------------------------------------------------------------------------------
* stress_netlist.spice   two-level netlist for the stress tests
*-------------------------------------------------------------------------------

.subckt inner a b vdd vss
xn a b vss vss sg13_lv_nmos w=1u l=0.13u
XP a b vdd vdd sg13_lv_pmos w=1u
+ l=0.13u
xhv a b mid vss sg13_hv_nmos w=1u l=0.45u ; thick oxide, left out
.ends inner

.subckt outer in out vdd vss
xi1 mid in vdd vss inner
xi2 out mid vdd vss inner
xc out vss cap_cmim w=5u l=5u
.ends outer

xtop  x y vdd 0 outer
XCELL q x vdd 0 inner
