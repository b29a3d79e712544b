* switch drive chain of one 512 group
*-------------------------------------------------------------------------------
* switch_drive.sp   bbm, ls_hv and 512-group switches, delay and tracking
*-------------------------------------------------------------------------------

.include sg13g2_stdcell.spice
.include ../spice/supply_guard.spice
.include ../spice/bbm.spice
.include ../spice/ls_hv.spice
.include ../spice/sw_in.spice
.include ../spice/sw_cm.spice
.include ../spice/sw_ref.spice

* supplies and references
.param vref_p = 1.2
.param vin    = 1.6
.param lsb    = 2.344m
.param band   = 0.23m
vvdda   vdda     0  {vdd}
vvddd   vddd     0  {vdd}
vvddh   vddh     0  {vddh}
vvrefp  vrefp_s  0  {vref_p}
vvrefn  vrefn_s  0  0
vvcmb   vcmb_s   0  0.8
vvin    in_s     0  {vin}
rrefp   vrefp_s  vrefp  2
rrefn   vrefn_s  vrefn  2
rcmb    vcmb_s   vcmb   50
rin     in_s     in     1k

* requests from the logic
* VREFN from the start, cm 10-40 ns, VREFN again, track 70-270 ns, then bit
* 1, 0, 1 at 270, 320 and 370 ns. Power-down from 420 to 620 ns holds the
* VREFP state, wake-up at 620 ns. Tracking starts from 0 V towards the top of
* the input range, the largest step at the highest on-resistance.
vcm     cm_l     0  pulse(0 {vdd} 10n  100p 100p 30n   1)
vtrk    trk_l    0  pulse(0 {vdd} 70n  100p 100p 200n  1)
vbit    bit_l    0  pwl(0 0 100n 0 100.1n {vdd} 320n {vdd} 320.1n 0 370n 0 370.1n {vdd})
ven     en_l     0  pwl(0 {vdd} 420n {vdd} 420.1n 0 620n 0 620.1n {vdd})
xbcm    cm       cm_l   vddd 0  sg13g2_buf_1
xbtrk   trk      trk_l  vddd 0  sg13g2_buf_1
xbbit   bit      bit_l  vddd 0  sg13g2_buf_1
xben    drv_en   en_l   vddd 0  sg13g2_buf_1

* driver supply and decoder
xguard  vdda vddh 0 drv_en vdrv guard  supply_guard
xbbm    trk cm bit in_on in_off cm_on cm_off p_on p_off n_on n_off vdrv 0  bbm

* level shifters
xlsin   in_on in_off g_in g_in_b guard vddh 0  ls_hv
xlscm   cm_on cm_off g_cm g_cm_b guard vddh 0  ls_hv
xlsp    p_on  p_off  g_p  g_p_b  guard vddh 0  ls_hv
xlsn    n_on  n_off  g_n  g_n_b  guard vddh 0  ls_hv

* gate routes to the switch column, estimated wire load
xcw_in    g_in    0  cparasitic c=20f
xcw_in_b  g_in_b  0  cparasitic c=20f
xcw_cm    g_cm    0  cparasitic c=20f
xcw_p     g_p     0  cparasitic c=20f
xcw_n     g_n     0  cparasitic c=20f

* switches of the 512 group
xsin0   bot in g_in g_in_b vddh 0  sw_in_16
xsin1   bot in g_in g_in_b vddh 0  sw_in_16
xscm0   bot vcmb g_cm 0  sw_cm_16
xscm1   bot vcmb g_cm 0  sw_cm_16
xsref0  bot vrefp vrefn g_p g_n 0  sw_ref_16
xsref1  bot vrefp vrefn g_p g_n 0  sw_ref_16

* group capacitance, 1.84 pF to the top plate
xc0     top bot  cap_cmim w=17.5u l=17.5u
xc1     top bot  cap_cmim w=17.5u l=17.5u
xc2     top bot  cap_cmim w=17.5u l=17.5u
xc3     top bot  cap_cmim w=17.5u l=17.5u

*-------------------------------------------------------------------------------
* rest of the array
*-------------------------------------------------------------------------------
* The other 512 units of the side are lumped into a second group with its own
* decoder and shifters, so the 1 kohm source tracks the full 4.1 pF (wcs). It
* stays on VREFN after tracking.
vbitr   bitr_l   0  0
xbbitr  bitr     bitr_l vddd 0  sg13g2_buf_1
xbbmr   trk cm bitr in_on_r in_off_r cm_on_r cm_off_r p_on_r p_off_r n_on_r n_off_r vdrv 0  bbm
xlsinr  in_on_r in_off_r g_in_r g_in_b_r guard vddh 0  ls_hv
xlscmr  cm_on_r cm_off_r g_cm_r g_cm_b_r guard vddh 0  ls_hv
xlspr   p_on_r  p_off_r  g_p_r  g_p_b_r  guard vddh 0  ls_hv
xlsnr   n_on_r  n_off_r  g_n_r  g_n_b_r  guard vddh 0  ls_hv
xcw_inr   g_in_r    0  cparasitic c=20f
xcw_in_br g_in_b_r  0  cparasitic c=20f
xcw_cmr   g_cm_r    0  cparasitic c=20f
xcw_pr    g_p_r     0  cparasitic c=20f
xcw_nr    g_n_r     0  cparasitic c=20f
xsin0r  bot_r in g_in_r g_in_b_r vddh 0  sw_in_16
xsin1r  bot_r in g_in_r g_in_b_r vddh 0  sw_in_16
xscm0r  bot_r vcmb g_cm_r 0  sw_cm_16
xscm1r  bot_r vcmb g_cm_r 0  sw_cm_16
xsref0r bot_r vrefp vrefn g_p_r g_n_r 0  sw_ref_16
xsref1r bot_r vrefp vrefn g_p_r g_n_r 0  sw_ref_16
xc0r    top bot_r  cap_cmim w=17.5u l=17.5u
xc1r    top bot_r  cap_cmim w=17.5u l=17.5u
xc2r    top bot_r  cap_cmim w=17.5u l=17.5u
xc3r    top bot_r  cap_cmim w=17.5u l=17.5u

* top plate held at VCMB by sw_top during tracking
vtop    top 0  0.8

.save v(cm) v(trk) v(bit) v(vdrv) v(bot) v(bot_r) v(g_in) v(g_in_b) v(g_cm) v(g_p) v(g_n)
+ v(g_cm_b) v(g_p_b) v(g_n_b) i(vvddh)
.options method=gear reltol=1e-4
.tran 20p 700n

*-------------------------------------------------------------------------------
* delay, request at vdd/2 to switch gate at vddh/2
*-------------------------------------------------------------------------------
.meas tran d_cm_on   trig v(cm)  val={vdd/2} rise=1 targ v(g_cm)   val={vddh/2} rise=1
.meas tran d_n_on1   trig v(cm)  val={vdd/2} fall=1 targ v(g_n)    val={vddh/2} rise=1
.meas tran d_in_on   trig v(trk) val={vdd/2} rise=1 targ v(g_in)   val={vddh/2} rise=1
.meas tran d_inb_on  trig v(trk) val={vdd/2} rise=1 targ v(g_in_b) val={vddh/2} fall=1
.meas tran d_p_on1   trig v(trk) val={vdd/2} fall=1 targ v(g_p)    val={vddh/2} rise=1
.meas tran d_n_on2   trig v(bit) val={vdd/2} fall=1 targ v(g_n)    val={vddh/2} rise=2
.meas tran d_p_on2   trig v(bit) val={vdd/2} rise=2 targ v(g_p)    val={vddh/2} rise=2
.meas tran delay_ns  param='max(max(max(d_cm_on, d_n_on1), max(d_in_on, d_inb_on)), max(max(d_p_on1, d_n_on2), d_p_on2))*1e9'

*-------------------------------------------------------------------------------
* non-overlap at the switch gates
*-------------------------------------------------------------------------------
* An nmos gate counts as on from 0.4 V, below the 0.48 V threshold of the hv
* nmos at fast_hot with its source at 0 V. The transmission-gate pmos counts
* as on below 1.0 V, which is 0.6 V below the highest input, well inside its
* back-biased threshold of about 1.16 V.
.meas tran t_n_off1   when v(g_n)=0.4    fall=1
.meas tran t_cm_on    when v(g_cm)=0.4   rise=1
.meas tran gap_n_cm   param='t_cm_on - t_n_off1'
.meas tran t_cm_off   when v(g_cm)=0.4   fall=1
.meas tran t_n_on1    when v(g_n)=0.4    rise=1
.meas tran gap_cm_n   param='t_n_on1 - t_cm_off'
.meas tran t_n_off2   when v(g_n)=0.4    fall=2
.meas tran t_in_on    when v(g_in)=0.4   rise=1
.meas tran t_inb_on   when v(g_in_b)=1.0 fall=1
.meas tran gap_n_in   param='min(t_in_on, t_inb_on) - t_n_off2'
.meas tran t_in_off   when v(g_in)=0.4   fall=1
.meas tran t_inb_off  when v(g_in_b)=1.0 rise=1
.meas tran t_p_on1    when v(g_p)=0.4    rise=1
.meas tran gap_in_p   param='t_p_on1 - max(t_in_off, t_inb_off)'
.meas tran t_p_off1   when v(g_p)=0.4    fall=1
.meas tran t_n_on2    when v(g_n)=0.4    rise=2
.meas tran gap_p_n    param='t_n_on2 - t_p_off1'
.meas tran t_n_off3   when v(g_n)=0.4    fall=3
.meas tran t_p_on2    when v(g_p)=0.4    rise=2
.meas tran gap_n_p    param='t_p_on2 - t_n_off3'
.meas tran nonoverlap_ns param='min(min(min(gap_n_cm, gap_cm_n), min(gap_n_in, gap_in_p)), min(gap_p_n, gap_n_p))*1e9'

*-------------------------------------------------------------------------------
* tracking, 60 ns after the request
*-------------------------------------------------------------------------------
.meas tran v_track    find v(bot)   at=130n
.meas tran v_track_r  find v(bot_r) at=130n
.meas tran tracking_error_lsb param='max(abs(v_track - vin), abs(v_track_r - vin))/lsb'

*-------------------------------------------------------------------------------
* settling after the VREFN to VREFP step, 0.1 LSB = 0.23 mV
*-------------------------------------------------------------------------------
.meas tran v_final    find v(bot) at=415n
.meas tran t_gate     when v(g_p)={vddh/2} rise=2
.meas tran t_request  when v(bit)={vdd/2} rise=2
* No static current flows into the group, so the plate settles onto VREFP
* itself and the band is taken around the source value. final_error_uv shows
* how far the plate ends from it.
.meas tran t_settle   when v(bot)={vref_p-band} cross=last from=360n to=415n
.meas tran settle_ns  param='(t_settle - t_gate)*1e9'
.meas tran request_to_settle_ns param='(t_settle - t_request)*1e9'
.meas tran final_error_uv param='(v_final - vref_p)*1e6'

*-------------------------------------------------------------------------------
* hold in power-down
*-------------------------------------------------------------------------------
.meas tran h_vdrv  find v(vdrv)   at=610n
.meas tran h_p     find v(g_p)    at=610n
.meas tran h_pb    find v(g_p_b)  at=610n
.meas tran h_in    find v(g_in)   at=610n
.meas tran h_inb   find v(g_in_b) at=610n
.meas tran h_cm    find v(g_cm)   at=610n
.meas tran h_n     find v(g_n)    at=610n
.meas tran h_bot   find v(bot)    at=610n
.meas tran hold_ok param='(h_vdrv < 0.1)*(h_p > 0.9*vddh)*(h_pb < 0.1*vddh)*(h_inb > 0.9*vddh)*(h_in < 0.1*vddh)*(h_cm < 0.1*vddh)*(h_n < 0.1*vddh)*(abs(h_bot - v_final) < 1m)'
.meas tran i_pd    avg i(vvddh) from=550n to=610n
.meas tran pd_vddh_na param='-i_pd*1e9'

*-------------------------------------------------------------------------------
* wake-up restores the same state
*-------------------------------------------------------------------------------
.meas tran w_p     find v(g_p)    at=690n
.meas tran w_n     find v(g_n)    at=690n
.meas tran wake_ok param='(w_p > 0.9*vddh)*(w_n < 0.1*vddh)'
