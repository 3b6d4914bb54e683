* --- episode {{k}} ({{what}}): offset {{offset}}, starts at {{t_start}}
.param e{{k}}_x={{offset}} e{{k}}_t0={{t_start}}
* restore pulse, then (hold) data r -> d0, then the measured pair; the earlier ramp starts at ready
.param e{{k}}_tm={e{{k}}_t0+2*t_edge+t_high+t_quiet}
.param e{{k}}_ready={e{{k}}_tm+t_edge+t_settle}
.param e{{k}}_c50={e{{k}}_ready+max(ramp_c*th_c, x_sign*e{{k}}_x+ramp_d*th_d)}
.param e{{k}}_tc={e{{k}}_c50-ramp_c*th_c} e{{k}}_td={e{{k}}_c50-x_sign*e{{k}}_x-ramp_d*th_d}
.param e{{k}}_tw={max(e{{k}}_tc+ramp_c, e{{k}}_td+ramp_d)+t_settle}
.param e{{k}}_end={e{{k}}_tw+2*t_edge+2*t_quiet}
* the clock as a change from ck_idle (cpk: the active edge's way)
V{{related}}{{k}} {{ck_to}} {{ck_from}} PWL(0 0 {e{{k}}_t0} 0 {e{{k}}_t0+t_edge} {cpk} {e{{k}}_t0+t_edge+t_high} {cpk}
+ {e{{k}}_t0+2*t_edge+t_high} 0 {e{{k}}_tc} 0 {e{{k}}_tc+ramp_c} {cpk} {e{{k}}_tw} {cpk} {e{{k}}_tw+t_edge} 0)
V{{data}}{{k}} {{d_to}} {{d_from}} PWL(0 0 {e{{k}}_tm} 0 {e{{k}}_tm+t_edge} {d0-r} {e{{k}}_td} {d0-r} {e{{k}}_td+ramp_d} {d1-r}
+ {e{{k}}_tw+t_edge+t_quiet} {d1-r} {e{{k}}_tw+2*t_edge+t_quiet} 0)
* the state the restore left: the output at its old rail until the measured pair begins
.meas tran e{{k}}_s_min MIN v({{output}}) FROM={e{{k}}_tm} TO={e{{k}}_ready}
.meas tran e{{k}}_s_max MAX v({{output}}) FROM={e{{k}}_tm} TO={e{{k}}_ready}
* the measured pair: 50 % points, offset, each ramp's own slew
.meas tran e{{k}}_c50 WHEN v({{related}})={in_a*vdd} CROSS=1 FROM={e{{k}}_ready} TO={e{{k}}_tw}
.meas tran e{{k}}_c_lo WHEN v({{related}})={lo_a*vdd} CROSS=1 FROM={e{{k}}_ready} TO={e{{k}}_tw}
.meas tran e{{k}}_c_hi WHEN v({{related}})={hi_a*vdd} CROSS=1 FROM={e{{k}}_ready} TO={e{{k}}_tw}
.meas tran e{{k}}_c_slew PARAM='abs(e{{k}}_c_hi-e{{k}}_c_lo)/derate'
.meas tran e{{k}}_d50 WHEN v({{data}})={(d_rise ? in_rise : in_fall)*vdd} CROSS=1 FROM={e{{k}}_ready} TO={e{{k}}_tw}
.meas tran e{{k}}_d_lo WHEN v({{data}})={d_lo*vdd} CROSS=1 FROM={e{{k}}_ready} TO={e{{k}}_tw}
.meas tran e{{k}}_d_hi WHEN v({{data}})={d_hi*vdd} CROSS=1 FROM={e{{k}}_ready} TO={e{{k}}_tw}
.meas tran e{{k}}_d_slew PARAM='(e{{k}}_d_hi-e{{k}}_d_lo)/derate'
.meas tran e{{k}}_offset PARAM='x_sign*(e{{k}}_c50-e{{k}}_d50)'
* the output: where it starts and ends, its first and last crossing of its threshold, the delay
.meas tran e{{k}}_o_start FIND v({{output}}) AT={e{{k}}_ready}
.meas tran e{{k}}_o_end FIND v({{output}}) AT={e{{k}}_tw}
.meas tran e{{k}}_o_first WHEN v({{output}})={o_th*vdd} CROSS=1 FROM={e{{k}}_ready} TO={e{{k}}_tw}
.meas tran e{{k}}_o_last WHEN v({{output}})={o_th*vdd} CROSS=LAST FROM={e{{k}}_ready} TO={e{{k}}_tw}
.meas tran e{{k}}_delay PARAM='e{{k}}_o_last-e{{k}}_c50'
* the output's last entry into each rail's band (the new rail's: when it settled)
.meas tran e{{k}}_o_band0 WHEN v({{output}})={rail_band*vdd} CROSS=LAST FROM={e{{k}}_ready} TO={e{{k}}_tw}
.meas tran e{{k}}_o_band1 WHEN v({{output}})={(1-rail_band)*vdd} CROSS=LAST FROM={e{{k}}_ready} TO={e{{k}}_tw}
.meas tran e{{k}}_delay_first PARAM='e{{k}}_o_first-e{{k}}_c50'
.meas tran e{{k}}_window PARAM='e{{k}}_tw-e{{k}}_c50'
