* --- episode {{k}} ({{what}}): {{kind}} offset {{offset}}, starts at {{t_start}}
.param e{{k}}_s={{setup}} e{{k}}_x={{offset}} e{{k}}_t0={{t_start}}
.param e{{k}}_xs={e{{k}}_s ? 1 : -1}
* the restore: open at t0, close t_settle later (d0 stored), open again at t1; the measured
* pair from ready (the earlier ramp starts there)
.param e{{k}}_t1={e{{k}}_t0+2*t_edge+t_settle+t_quiet}
.param e{{k}}_ready={e{{k}}_t1+t_edge+t_settle}
.param e{{k}}_c50={e{{k}}_ready+max(ramp_c*th_c, e{{k}}_xs*e{{k}}_x+ramp_d*th_d)}
.param e{{k}}_tc={e{{k}}_c50-ramp_c*th_c} e{{k}}_td={e{{k}}_c50-e{{k}}_xs*e{{k}}_x-ramp_d*th_d}
.param e{{k}}_tw={max(e{{k}}_tc+ramp_c, e{{k}}_td+ramp_d)+t_settle}
.param e{{k}}_end={e{{k}}_tw+2*t_edge+2*t_quiet}
* the clock as a change from ck_closed: the restore's open, close and open (t_edge ramps), then
* the measured close at tc (the point's ramp)
V{{related}}{{k}} {{ck_to}} {{ck_from}} PWL(0 0 {e{{k}}_t0} 0 {e{{k}}_t0+t_edge} {cpk} {e{{k}}_t0+t_edge+t_settle} {cpk}
+ {e{{k}}_t0+2*t_edge+t_settle} 0 {e{{k}}_t1} 0 {e{{k}}_t1+t_edge} {cpk} {e{{k}}_tc} {cpk} {e{{k}}_tc+ramp_c} 0)
* the data as a change from d0: d0 -> d1 at td (the point's ramp), back to d0 after the window
V{{data}}{{k}} {{d_to}} {{d_from}} PWL(0 0 {e{{k}}_td} 0 {e{{k}}_td+ramp_d} {d1-d0}
+ {e{{k}}_tw+t_quiet} {d1-d0} {e{{k}}_tw+t_quiet+t_edge} 0)
* the state the restore left: the output at q_old's rail while the latch held d0 and over the
* second half of the last wait
.meas tran e{{k}}_s_min MIN v({{output}}) FROM={e{{k}}_t0+2*t_edge+t_settle} TO={e{{k}}_ready}
.meas tran e{{k}}_s_max MAX v({{output}}) FROM={e{{k}}_t0+2*t_edge+t_settle} TO={e{{k}}_ready}
* the measured pair: 50 % points, offset, each ramp's own slew
.meas tran e{{k}}_m_c50 WHEN v({{related}})={in_c*vdd} CROSS=1 FROM={e{{k}}_ready} TO={e{{k}}_tw}
.meas tran e{{k}}_c_a WHEN v({{related}})={c_a*vdd} CROSS=1 FROM={e{{k}}_ready} TO={e{{k}}_tw}
.meas tran e{{k}}_c_b WHEN v({{related}})={c_b*vdd} CROSS=1 FROM={e{{k}}_ready} TO={e{{k}}_tw}
.meas tran e{{k}}_c_slew PARAM='(e{{k}}_c_b-e{{k}}_c_a)/derate'
.meas tran e{{k}}_m_d50 WHEN v({{data}})={(d_rise ? in_rise : in_fall)*vdd} CROSS=1 FROM={e{{k}}_ready} TO={e{{k}}_tw}
.meas tran e{{k}}_d_a WHEN v({{data}})={d_a*vdd} CROSS=1 FROM={e{{k}}_ready} TO={e{{k}}_tw}
.meas tran e{{k}}_d_b WHEN v({{data}})={d_b*vdd} CROSS=1 FROM={e{{k}}_ready} TO={e{{k}}_tw}
.meas tran e{{k}}_d_slew PARAM='(e{{k}}_d_b-e{{k}}_d_a)/derate'
.meas tran e{{k}}_offset PARAM='e{{k}}_xs*(e{{k}}_m_c50-e{{k}}_m_d50)'
.meas tran e{{k}}_win PARAM='e{{k}}_tw'
* the output: where it starts and ends, its first and last crossing of its threshold, the
* D -> output delay (setup)
.meas tran e{{k}}_o_start FIND v({{output}}) AT={e{{k}}_ready}
.meas tran e{{k}}_o_end FIND v({{output}}) AT={e{{k}}_tw}
.meas tran e{{k}}_o_first WHEN v({{output}})={o_th*vdd} CROSS=1 FROM={e{{k}}_ready} TO={e{{k}}_tw}
.meas tran e{{k}}_o_last WHEN v({{output}})={o_th*vdd} CROSS=LAST FROM={e{{k}}_ready} TO={e{{k}}_tw}
.meas tran e{{k}}_delay PARAM='e{{k}}_o_last-e{{k}}_m_d50'
* the output's last entry into each rail's band (the new rail's: when it settled)
.meas tran e{{k}}_o_band0 WHEN v({{output}})={rail_band*vdd} CROSS=LAST FROM={e{{k}}_ready} TO={e{{k}}_tw}
.meas tran e{{k}}_o_band1 WHEN v({{output}})={(1-rail_band)*vdd} CROSS=LAST FROM={e{{k}}_ready} TO={e{{k}}_tw}
* the hold band: the output's first crossing of its edge, and how far the output went (hold)
.meas tran e{{k}}_h_exit WHEN v({{output}})={h_lvl} CROSS=1 FROM={e{{k}}_ready} TO={e{{k}}_tw}
.meas tran e{{k}}_o_min MIN v({{output}}) FROM={e{{k}}_ready} TO={e{{k}}_tw}
.meas tran e{{k}}_o_max MAX v({{output}}) FROM={e{{k}}_ready} TO={e{{k}}_tw}
