*-------------------------------------------------------------------------------
* model_params_bad_unit.spice   DAC with a unit of another size
*-------------------------------------------------------------------------------
.subckt cdac top b9 b8 vss
xc9_0 top b9 cap_cmim w=1.5u l=1.5u
xc8_0 top b8 cap_cmim w=2u l=1.5u
.ends cdac
