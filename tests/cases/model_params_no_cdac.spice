*-------------------------------------------------------------------------------
* model_params_no_cdac.spice   netlist without a DAC
*-------------------------------------------------------------------------------
.subckt comparator inp inn clk outp outn vdda vss
xtail tail clk vss vss sg13_lv_nmos w=1u l=0.5u
.ends comparator
