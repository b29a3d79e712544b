* cdac_units.spice   a short DAC netlist for the unit grouping of converter.tcl
.subckt other a b
xc0 a b cap_cmim w=1.5u l=1.5u
.ends other
.subckt cdac top b1 b0 bd vss
xc1_0 top b1 cap_cmim w=1.5u l=1.5u
xc0_0 top b0 cap_cmim w=1.5u l=1.5u
xc1_1 top b1 cap_cmim w=1.5u l=1.5u
xcd_0 top bd cap_cmim w=1.5u l=1.5u
xcw top vss cparasitic c=10f
xc1_2 top b1 cap_cmim w=2u l=2u
.ends cdac
