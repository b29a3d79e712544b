*-------------------------------------------------------------------------------
* converter.inc   whole-converter harness around sar_core
*-------------------------------------------------------------------------------
* The deck gives the sources clk_s, vinp_s, vinn_s, rst_s, pd_s and range_s.
* VDDD differs from VDDA by the corner parameter vddd_delta, 0 where a
* corner has none.

* supplies and ground through the package
* Each rail and VSS reaches the macro through its bond wire, package lead
* and top-level route. The sources stand for the board and stay on node 0,
* so i(vvdda) and its siblings are the currents into the macro's pins.
* The bench sets the inductance. The benches of CI keep the resistance and
* drop the 2.5 nH, which took each run 1.6 to 1.8 times the CPU time and
* stopped the DC set at slow_cold under the trapezoidal rule; make package
* runs the DC set with it.
.param pkg_l = $PACKAGE_L
.param pkg_r = 0.65
vvdda     vdda_s 0 {vdd}
lvdda     vdda_s vdda_w {pkg_l}
rvdda     vdda_w vdda {pkg_r}
vvddd     vddd_s 0 {vdd + $VDDD_DELTA}
lvddd     vddd_s vddd_w {pkg_l}
rvddd     vddd_w vddd {pkg_r}
vvddh     vddh_s 0 {vddh}
lvddh     vddh_s vddh_w {pkg_l}
rvddh     vddh_w vddh {pkg_r}
lvss      0 vss_w {pkg_l}
rvss      vss_w vss {pkg_r}

* The runs start with the supplies up (uic). The rails and the decoupling
* start charged, or the inrush through the package rings past the rails.
.ic v(vdda)={vdd} v(vdda_w)={vdd} v(vddd)={vdd + $VDDD_DELTA} v(vddd_w)={vdd + $VDDD_DELTA}
+   v(vddh)={vddh} v(vddh_w)={vddh}

* references, each through its source impedance
* The reference capacitors return to the macro's VSS, where they hold the
* DAC during the trials. Returned to node 0, they tied the 150 fF of each
* reference route to the board ground, which rang near 10 GHz against the
* package inductance and took 40 % more time points.
vvrefp    vrefp_s 0 1.2
rvrefp    vrefp_s vrefp 5
cvrefp    vrefp vss 100p
vvrefn    vrefn_s 0 0
rvrefn    vrefn_s vrefn 5
cvrefn    vrefn vss 100p
vvcm      vcm_s 0 0.8
rvcm      vcm_s vcm 10k
cvcm      vcm 0 10p

* inputs through 1 kOhm per side, with pad, ESD and lead capacitance
rinp      vinp_s vinp 1k
cinp      vinp vss 1p
rinn      vinn_s vinn 1k
cinn      vinn vss 1p

* input boundary cells
xin_clk    clk_b clk_s vddd vss sg13g2_buf_1
xin_rst    rst_b rst_s vddd vss sg13g2_buf_1
xin_pd     pd_b pd_s vddd vss sg13g2_buf_1
xin_range  range_b range_s vddd vss sg13g2_buf_1
xin_cmp    cmp_b cmp vddd vss sg13g2_buf_1

* sar_ctrl RTL in Icarus
* One threshold, so that the bridge never hands Icarus an x: a 0 -> x -> 1
* edge is two posedges there and would clock sar_ctrl twice a cycle.
ain       [clk_b rst_b pd_b range_b cmp_b] [clk_d rst_d pd_d range_d cmp_d] to_logic
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
actrl     [clk_d rst_d pd_d range_d cmp_d]
+         [sample_n_d trk_hi_d trk_lo_d cm_lo_d dp9_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d dn9_d dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d dum_n_d cmp_clk_d drv_off_d bias_en_d boost_d data9_d data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d drdy_d] sar_ctrl_rtl
.model sar_ctrl_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/logic/sar_cosim.vvp"] delay=100p)
aout      [sample_n_d trk_hi_d trk_lo_d cm_lo_d dp9_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d dn9_d dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d dum_n_d cmp_clk_d drv_off_d bias_en_d boost_d data9_d data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d drdy_d]
+         [sample_n_a trk_hi_a trk_lo_a cm_lo_a dp9_a dp8_a dp7_a dp6_a dp5_a dp4_a dp3_a dp2_a dp1_a dp0_a dn9_a dn8_a dn7_a dn6_a dn5_a dn4_a dn3_a dn2_a dn1_a dn0_a dum_n_a cmp_clk_a drv_off_a bias_en_a boost_a data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 drdy] from_logic
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p input_load=1f)

* output boundary cells
* sample and drv_en leave sar_ctrl active low and are inverted here, so that
* the core sees its reset state while the bridge still holds every output
* low at time zero. sw_top is then closed and the driver supply on, and every
* node of the core has a DC path in the operating point.
* DATA and DRDY go to the host, not to an analog block, so they are read at
* the bridge. The synthesised-logic run of the sine bench loads them.
xout_sample   sample sample_n_a vddd vss sg13g2_inv_1
xout_trk_hi   trk_hi trk_hi_a vddd vss sg13g2_buf_1
xout_trk_lo   trk_lo trk_lo_a vddd vss sg13g2_buf_1
xout_cm_lo    cm_lo cm_lo_a vddd vss sg13g2_buf_1
xout_dp9      dp9 dp9_a vddd vss sg13g2_buf_1
xout_dp8      dp8 dp8_a vddd vss sg13g2_buf_1
xout_dp7      dp7 dp7_a vddd vss sg13g2_buf_1
xout_dp6      dp6 dp6_a vddd vss sg13g2_buf_1
xout_dp5      dp5 dp5_a vddd vss sg13g2_buf_1
xout_dp4      dp4 dp4_a vddd vss sg13g2_buf_1
xout_dp3      dp3 dp3_a vddd vss sg13g2_buf_1
xout_dp2      dp2 dp2_a vddd vss sg13g2_buf_1
xout_dp1      dp1 dp1_a vddd vss sg13g2_buf_1
xout_dp0      dp0 dp0_a vddd vss sg13g2_buf_1
xout_dum_n    dum_n dum_n_a vddd vss sg13g2_buf_1
xout_cmp_clk  cmp_clk cmp_clk_a vddd vss sg13g2_buf_1
xout_drv_en   drv_en drv_off_a vddd vss sg13g2_inv_1
xout_bias_en  bias_en bias_en_a vddd vss sg13g2_buf_1
xout_boost    boost boost_a vddd vss sg13g2_buf_1

* analog core
xcore     vinp vinn vrefp vrefn vcm cmp sample trk_hi trk_lo cm_lo
+         dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+         dum_n cmp_clk drv_en bias_en boost vdda vddd vddh vss sar_core

