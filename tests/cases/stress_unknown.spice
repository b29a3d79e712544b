*-------------------------------------------------------------------------------
* stress_unknown.spice   instance of a subcircuit that no file defines
*-------------------------------------------------------------------------------

.subckt inner a b vdd vss
xn a b vss vss sg13_lv_nmos w=1u l=0.13u
.ends inner

xtop y x vdd 0 inner
xmissing y x vdd 0 no_such_cell
