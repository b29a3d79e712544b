*-------------------------------------------------------------------------------
* logic_power.inc   VDDD power of the synthesised sequencer
*-------------------------------------------------------------------------------
* The sine bench includes this after the corner header, the kit cells and
* build/logic/sar_ctrl_syn.spice from logic/synth.tcl.

* supplies
* The stimulus drivers and the output loads run from vddl, so that VDDD
* carries the logic alone. VDDD is the stiff on-chip grid with its 1 nF of
* decoupling. With 1 ohm in series instead of 1 mohm, the time step
* collapsed on vddd whatever the integration method, at 0.16 us to 1.19 us.
vvddd   vddd_s   0  {vdd}
rvddd   vddd_s   vddd  1m
cvddd   vddd     0     1n
vvddl   vddl_s   0  {vdd}
rvddl   vddl_s   vddl  1

*-------------------------------------------------------------------------------
* Stimulus
*-------------------------------------------------------------------------------
* CLK rises at 31.25 ns + k * 62.5 ns. Reset ends before edge 1, so the three
* conversions run from edge 11 to edge 59 (718.75 ns to 3718.75 ns). The
* sine bench adds the source cmp_s, which spells its three codes.
vclk    clk_s    0  pulse(0 {vdd} 31.25n 100p 100p 31.15n 62.5n)
vrst    rst_n_s  0  pwl(0 0 60n 0 60.1n {vdd})
vpd     pd_s     0  0
vrange  range_s  0  0

xdrive_clk    clk        clk_s    vddl 0  sg13g2_buf_1
xdrive_rst_n  rst_n      rst_n_s  vddl 0  sg13g2_buf_1
xdrive_pd     pd         pd_s     vddl 0  sg13g2_buf_1
xdrive_range  range_sel  range_s  vddl 0  sg13g2_buf_1
xdrive_cmp    cmp        cmp_s    vddl 0  sg13g2_buf_1

*-------------------------------------------------------------------------------
* Logic and boundary loads
*-------------------------------------------------------------------------------
xlogic clk rst_n pd range_sel cmp sample_n trk_hi trk_lo cm_lo dac_p_9 dac_p_8 dac_p_7
+ dac_p_6 dac_p_5 dac_p_4 dac_p_3 dac_p_2 dac_p_1 dac_p_0 dac_n_9 dac_n_8 dac_n_7
+ dac_n_6 dac_n_5 dac_n_4 dac_n_3 dac_n_2 dac_n_1 dac_n_0 dum_n cmp_clk drv_off bias_en
+ boost data_9 data_8 data_7 data_6 data_5 data_4 data_3 data_2 data_1 data_0 drdy vddd
+ 0 sar_ctrl_syn

xload_sample    sample_l     sample_n   vddl 0  sg13g2_inv_1
xload_trk_hi    trk_hi_l     trk_hi     vddl 0  sg13g2_buf_1
xload_trk_lo    trk_lo_l     trk_lo     vddl 0  sg13g2_buf_1
xload_cm_lo     cm_lo_l      cm_lo      vddl 0  sg13g2_buf_1
xload_dac_p_9   dac_p_9_l    dac_p_9    vddl 0  sg13g2_buf_1
xload_dac_p_8   dac_p_8_l    dac_p_8    vddl 0  sg13g2_buf_1
xload_dac_p_7   dac_p_7_l    dac_p_7    vddl 0  sg13g2_buf_1
xload_dac_p_6   dac_p_6_l    dac_p_6    vddl 0  sg13g2_buf_1
xload_dac_p_5   dac_p_5_l    dac_p_5    vddl 0  sg13g2_buf_1
xload_dac_p_4   dac_p_4_l    dac_p_4    vddl 0  sg13g2_buf_1
xload_dac_p_3   dac_p_3_l    dac_p_3    vddl 0  sg13g2_buf_1
xload_dac_p_2   dac_p_2_l    dac_p_2    vddl 0  sg13g2_buf_1
xload_dac_p_1   dac_p_1_l    dac_p_1    vddl 0  sg13g2_buf_1
xload_dac_p_0   dac_p_0_l    dac_p_0    vddl 0  sg13g2_buf_1
xload_dac_n_9   dac_n_9_l    dac_n_9    vddl 0  sg13g2_buf_1
xload_dac_n_8   dac_n_8_l    dac_n_8    vddl 0  sg13g2_buf_1
xload_dac_n_7   dac_n_7_l    dac_n_7    vddl 0  sg13g2_buf_1
xload_dac_n_6   dac_n_6_l    dac_n_6    vddl 0  sg13g2_buf_1
xload_dac_n_5   dac_n_5_l    dac_n_5    vddl 0  sg13g2_buf_1
xload_dac_n_4   dac_n_4_l    dac_n_4    vddl 0  sg13g2_buf_1
xload_dac_n_3   dac_n_3_l    dac_n_3    vddl 0  sg13g2_buf_1
xload_dac_n_2   dac_n_2_l    dac_n_2    vddl 0  sg13g2_buf_1
xload_dac_n_1   dac_n_1_l    dac_n_1    vddl 0  sg13g2_buf_1
xload_dac_n_0   dac_n_0_l    dac_n_0    vddl 0  sg13g2_buf_1
xload_dum_n     dum_n_l      dum_n      vddl 0  sg13g2_buf_1
xload_cmp_clk   cmp_clk_l    cmp_clk    vddl 0  sg13g2_buf_1
xload_drv_off   drv_off_l    drv_off    vddl 0  sg13g2_inv_1
xload_bias_en   bias_en_l    bias_en    vddl 0  sg13g2_buf_1
xload_boost     boost_l      boost      vddl 0  sg13g2_buf_1
xload_data_9    data_9_l     data_9     vddl 0  sg13g2_buf_1
xload_data_8    data_8_l     data_8     vddl 0  sg13g2_buf_1
xload_data_7    data_7_l     data_7     vddl 0  sg13g2_buf_1
xload_data_6    data_6_l     data_6     vddl 0  sg13g2_buf_1
xload_data_5    data_5_l     data_5     vddl 0  sg13g2_buf_1
xload_data_4    data_4_l     data_4     vddl 0  sg13g2_buf_1
xload_data_3    data_3_l     data_3     vddl 0  sg13g2_buf_1
xload_data_2    data_2_l     data_2     vddl 0  sg13g2_buf_1
xload_data_1    data_1_l     data_1     vddl 0  sg13g2_buf_1
xload_data_0    data_0_l     data_0     vddl 0  sg13g2_buf_1
xload_drdy      drdy_l       drdy       vddl 0  sg13g2_buf_1

.save v(vddd_s) i(vvddd) v(drdy) v(data_0) v(data_1) v(data_2) v(data_3) v(data_4) v(data_5) v(data_6) v(data_7) v(data_8) v(data_9)
.options method=trap reltol=1e-3

*-------------------------------------------------------------------------------
* Power and codes
*-------------------------------------------------------------------------------
* The energy measure goes to /dev/null so that only the figures are printed.
* ngspice takes ">" in a control line as a redirection, so comparisons are
* written "gt". Codes are read in the 20 ns from 20 ns after each DRDY edge.
.control
tran 1n 3.75u
let power = -v(vddd_s) * i(vvddd)
meas tran energy integ power from=718.75n to=3718.75n > /dev/null
let vddd_uw = energy / 3e-6 * 1e6
echo "vddd_uw = $&vddd_uw"

set conversion = 1
foreach start 1.67625e-6 2.67625e-6 3.67625e-6
  let window = (time ge $start) * (time le ($start + 20e-9))
  let supply = vecmax(v(vddd_s) * window)
  let code   = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6 7 8 9
    let code   = code + weight * (vecmax(v(data_$bit) * window) gt (0.5 * supply))
    let weight = 2 * weight
  end
  echo "code_$conversion = $&code"
  let conversion = $conversion + 1
  set conversion = "$&conversion"
end
.endc

.end
