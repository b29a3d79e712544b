*-------------------------------------------------------------------------------
* model_params_netlist.spice   known DAC, comparator and core for model_params
*-------------------------------------------------------------------------------

.subckt cdac top b9 b8 b0 bd vss
* group 9, four units
xc9_0 top b9 cap_cmim w=1.5u l=1.5u
xc9_1 top b9 cap_cmim w=1.5u l=1.5u
xc9_2 top b9 cap_cmim
+ w=1.5u l=1.5u
xc9_3 top b9 cap_cmim w = 1.5e-6 l = 1.5e-6   ; spaced assignments
xcw_b9 b9 vss cparasitic c=40f
* group 8, two units and a second wire piece
xc8_0 top b8 cap_cmim w=1.5u l=1.5u
xc8_1 top b8 cap_cmim w=1.5u l=1.5u
xcw_b8 b8 vss cparasitic c=20f
cw_b8 b8 vss 5f
* group 0 and the dummy, no wire on the dummy
xc0_0 top b0 cap_cmim w=1.5u l=1.5u
xcd_0 top bd cap_cmim w=1.5u l=1.5u
xcw_b0 b0 vss cparasitic c=1e-15
xcw_top top vss cparasitic c=0.12p
.ends cdac

.subckt comparator inp inn clk outp outn vdda vss
xtail tail clk vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xinp  xp inp tail vss sg13_lv_nmos w=4u l=1u ng=2 ad=1p as=1p pd=6u ps=6u
xinn  xn inn tail vss sg13_lv_nmos w=4u l=1u ng=2 ad=1p as=1p pd=6u ps=6u
xlatnp lp ln xp vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.68p as=0.68p pd=2.68u ps=2.68u
xlatnn ln lp xn vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.68p as=0.68p pd=2.68u ps=2.68u
xlatpp lp ln vdda vdda sg13_lv_pmos w=3u l=0.13u ng=2 ad=1.02p as=1.02p pd=3.68u ps=3.68u
xlatpn ln lp vdda vdda sg13_lv_pmos w=3u l=0.13u ng=2 ad=1.02p as=1.02p pd=3.68u ps=3.68u
xprexp xp clk vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xprexn xn clk vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends comparator

.subckt sar_core vinp vinn vss
xdac_p top_p bp9 bp8 bp0 bpd vss cdac
xdac_n top_n bn9 bn8 bn0 bnd vss cdac
xin_p9_0 bp9 vinp g gb vddh vss sw_in_16
xref_p9_0 bp9 vrefp vrefn gp gn vss sw_ref_16
xin_p9_1 bp9 vinp g gb vddh vss sw_in_16
xref_p9_1 bp9 vrefp vrefn gp gn vss sw_ref_16
xin_n9_0 bn9 vinn g gb vddh vss sw_in_16
xref_n9_0 bn9 vrefp vrefn gn gp vss sw_ref_16
xin_p8_0 bp8 vinp g gb vddh vss sw_in_16
.ends sar_core
