* switch drive of the 512 group and the phase lines
*-------------------------------------------------------------------------------
* switch_drive.sp   switch drivers: delay, non-overlap and sg13_hv stress
*-------------------------------------------------------------------------------
.include switch_drive.inc

.save v(cm) v(trk) v(bit) v(vdrv) v(b9p) v(gin_hi) v(ginb_hi) v(gin_lo) v(ginb_lo) v(gcm_lo)
+ v(g_p) v(g_n) i(vvddh) v(xbbm.p_free) v(xbbm.n_free) v(xphase.ref_d) v(xphase.phase_d)
+ v(xphase.ref_late) v(xphase.phase_late)
.options method=gear reltol=1e-4
.tran 40p 700n

*-------------------------------------------------------------------------------
* Delay, request at vdd/2 to switch gate at vddh/2
*-------------------------------------------------------------------------------
.meas tran d_cm_on   trig v(trk) val={vdd/2} rise=1 targ v(gcm_lo)  val={vddh/2} rise=1
.meas tran d_hi_on1  trig v(trk) val={vdd/2} rise=1 targ v(gin_hi)  val={vddh/2} rise=1
.meas tran d_n_on1   trig v(trk) val={vdd/2} fall=1 targ v(g_n)     val={vddh/2} rise=1
.meas tran d_hi_on2  trig v(trk) val={vdd/2} rise=2 targ v(gin_hi)  val={vddh/2} rise=2
.meas tran d_hib_on  trig v(trk) val={vdd/2} rise=2 targ v(ginb_hi) val={vddh/2} fall=2
.meas tran d_lo_on   trig v(trk) val={vdd/2} rise=2 targ v(gin_lo)  val={vddh/2} rise=1
.meas tran d_lob_on  trig v(trk) val={vdd/2} rise=2 targ v(ginb_lo) val={vddh/2} fall=1
.meas tran d_p_on1   trig v(trk) val={vdd/2} fall=2 targ v(g_p)     val={vddh/2} rise=1
.meas tran d_n_on2   trig v(bit) val={vdd/2} fall=1 targ v(g_n)     val={vddh/2} rise=2
.meas tran d_p_on2   trig v(bit) val={vdd/2} rise=2 targ v(g_p)     val={vddh/2} rise=2
.meas tran delay_ns  param='max(max(max(d_cm_on, d_hi_on1), max(d_n_on1, d_hi_on2)), max(max(max(d_hib_on, d_lo_on), max(d_lob_on, d_p_on1)), max(d_n_on2, d_p_on2)))*1e9'

*-------------------------------------------------------------------------------
* Non-overlap at the switch gates
*-------------------------------------------------------------------------------
* An nmos gate counts as on from 0.4 V, below the 0.48 V threshold of the hv
* nmos at fast_hot with its source at 0 V. A transmission-gate pmos counts as
* on below 1.0 V, which is 0.6 V below the highest input, well inside its
* back-biased threshold of about 1.16 V.
.meas tran t_n_off1   when v(g_n)=0.4      fall=1
.meas tran t_cm_on    when v(gcm_lo)=0.4   rise=1
.meas tran t_hi_on1   when v(gin_hi)=0.4   rise=1
.meas tran t_hib_on1  when v(ginb_hi)=1.0  fall=1
.meas tran gap_n_track1 param='min(min(t_cm_on, t_hi_on1), t_hib_on1) - t_n_off1'
.meas tran t_cm_off   when v(gcm_lo)=0.4   fall=1
.meas tran t_hi_off1  when v(gin_hi)=0.4   fall=1
.meas tran t_hib_off1 when v(ginb_hi)=1.0  rise=1
.meas tran t_n_on1    when v(g_n)=0.4      rise=1
.meas tran gap_track_n1 param='t_n_on1 - max(max(t_cm_off, t_hi_off1), t_hib_off1)'
.meas tran t_n_off2   when v(g_n)=0.4      fall=2
.meas tran t_hi_on2   when v(gin_hi)=0.4   rise=2
.meas tran t_hib_on2  when v(ginb_hi)=1.0  fall=2
.meas tran t_lo_on    when v(gin_lo)=0.4   rise=1
.meas tran t_lob_on   when v(ginb_lo)=1.0  fall=1
.meas tran gap_n_track2 param='min(min(t_hi_on2, t_hib_on2), min(t_lo_on, t_lob_on)) - t_n_off2'
.meas tran t_hi_off2  when v(gin_hi)=0.4   fall=2
.meas tran t_hib_off2 when v(ginb_hi)=1.0  rise=2
.meas tran t_lo_off   when v(gin_lo)=0.4   fall=1
.meas tran t_lob_off  when v(ginb_lo)=1.0  rise=1
.meas tran t_p_on1    when v(g_p)=0.4      rise=1
.meas tran gap_track_p param='t_p_on1 - max(max(t_hi_off2, t_hib_off2), max(t_lo_off, t_lob_off))'
.meas tran t_p_off1   when v(g_p)=0.4      fall=1
.meas tran t_n_on2    when v(g_n)=0.4      rise=2
.meas tran gap_p_n    param='t_n_on2 - t_p_off1'
.meas tran t_n_off3   when v(g_n)=0.4      fall=3
.meas tran t_p_on2    when v(g_p)=0.4      rise=2
.meas tran gap_n_p    param='t_p_on2 - t_n_off3'
.meas tran nonoverlap_ns param='min(min(min(gap_n_track1, gap_track_n1), min(gap_n_track2, gap_track_p)), min(gap_p_n, gap_n_p))*1e9'

*-------------------------------------------------------------------------------
* Tracking, 60 ns after the request
*-------------------------------------------------------------------------------
* The top plate is still recovering from the common-mode step of the tracking
* start through sw_top and the buffer resistance. Its slope of about 0.6 mV/ns
* drives about 2.2 uA through the 1 kohm source, nearly all of the 1.1 LSB
* error at typical.
.meas tran v_track    find v(b9p)   at=130n
.meas tran tracking_error_lsb param='abs(v_track - vin)/lsb'

*-------------------------------------------------------------------------------
* Settling after the VREFN to VREFP step, 0.1 LSB = 0.23 mV
*-------------------------------------------------------------------------------
.meas tran v_final    find v(b9p) at=415n
.meas tran t_gate     when v(g_p)={vddh/2} rise=2
.meas tran t_request  when v(bit)={vdd/2} rise=2
* No static current flows into the group, so the plate settles onto VREFP
* itself and the band is taken around the source value. final_error_uv shows
* how far the plate ends from it, about 0.1 mV at typical because the top
* plate is still recovering onto VCMB at 415 ns.
.meas tran t_settle   when v(b9p)={vref_p-band} cross=last from=360n to=415n
.meas tran settle_ns  param='(t_settle - t_gate)*1e9'
.meas tran request_to_settle_ns param='(t_settle - t_request)*1e9'
.meas tran final_error_uv param='(v_final - vref_p)*1e6'

*-------------------------------------------------------------------------------
* Hold in power-down
*-------------------------------------------------------------------------------
.meas tran h_vdrv  find v(vdrv)    at=610n
.meas tran h_p     find v(g_p)     at=610n
.meas tran h_hi    find v(gin_hi)  at=610n
.meas tran h_hib   find v(ginb_hi) at=610n
.meas tran h_lo    find v(gin_lo)  at=610n
.meas tran h_cm    find v(gcm_lo)  at=610n
.meas tran h_n     find v(g_n)     at=610n
.meas tran h_bot   find v(b9p)     at=610n
.meas tran hold_ok param='(h_vdrv < 0.1)*(h_p > 0.9*vddh)*(h_hib > 0.9*vddh)*(h_hi < 0.1*vddh)*(h_lo < 0.1*vddh)*(h_cm < 0.1*vddh)*(h_n < 0.1*vddh)*(abs(h_bot - v_final) < 1m)'
.meas tran i_pd    avg i(vvddh) from=550n to=610n
.meas tran pd_vddh_na param='-i_pd*1e9'

*-------------------------------------------------------------------------------
* Wake-up restores the same state
*-------------------------------------------------------------------------------
.meas tran w_p     find v(g_p)    at=690n
.meas tran w_n     find v(g_n)    at=690n
.meas tran wake_ok param='(w_p > 0.9*vddh)*(w_n < 0.1*vddh)'

*-------------------------------------------------------------------------------
* Slow nodes against the rails, before power-down
*-------------------------------------------------------------------------------
.meas tran over_v  max par('max(max(max(v(xbbm.p_free), v(xbbm.n_free)), max(v(xphase.ref_d), v(xphase.phase_d))), max(v(xphase.ref_late), v(xphase.phase_late))) - v(vdrv)') from=2n to=415n
.meas tran under_v min par('min(min(min(v(xbbm.p_free), v(xbbm.n_free)), min(v(xphase.ref_d), v(xphase.phase_d))), min(v(xphase.ref_late), v(xphase.phase_late)))') from=2n to=415n
.meas tran slow_over_mv  param='over_v*1e3'
.meas tran slow_under_mv param='-under_v*1e3'

*-------------------------------------------------------------------------------
* sg13_hv terminal voltages
*-------------------------------------------------------------------------------
* Largest voltage between two terminals of any sg13_hv device, each block
* apart and all of them against VDDH (hv_over_vddh_v). The measures are typed
* out by scripts/gen_hv_stress.tcl; make benches/hv_stress_measures.inc
* rewrites them after a change of circuit.
.include hv_stress_measures.inc
