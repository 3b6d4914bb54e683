* --- episode {{k}} ({{what}}): width {{width}}, starts at {{t_start}}
.param e{{k}}_w={{width}} e{{k}}_t0={{t_start}}
* peak (distance from base, fraction of VDD) and flat top of a pulse of width w
.param e{{k}}_p={min(1, (e{{k}}_w+g1*ramp1+g2*ramp2)/(ramp1+ramp2))}
.param e{{k}}_top={max(0, e{{k}}_w+g1*ramp1+g2*ramp2-ramp1-ramp2)}
* restore rise at t0; the data's move to new at tm; the pulse at tp; the window ends at tw
.param e{{k}}_tm={e{{k}}_t0+t_edge+t_high+(af ? t_edge+t_quiet : 0)}
.param e{{k}}_tp={e{{k}}_tm+t_edge+t_settle}
.param e{{k}}_tq={e{{k}}_tp+e{{k}}_p*ramp1+e{{k}}_top+e{{k}}_p*ramp2}
.param e{{k}}_tw={e{{k}}_tq+t_settle}
.param e{{k}}_end={e{{k}}_tw+2*t_edge+2*t_quiet}
* the clock as two sources in series, each a change from a0: (a) the restore, the pulse's first
* edge and the end of the episode, (b) the pulse's second edge, so that a triangle (no flat top)
* has no repeated PWL time
.param e{{k}}_tf={e{{k}}_tp+e{{k}}_p*ramp1+e{{k}}_top}
V{{related}}{{k}}a {{ck_mid}} {{ck_from}} PWL(0 0 {e{{k}}_t0} 0 {e{{k}}_t0+t_edge} {a1-a0} {e{{k}}_t0+t_edge+t_high} {a1-a0}
+ {e{{k}}_t0+2*t_edge+t_high} {base-a0} {e{{k}}_tp} {base-a0} {e{{k}}_tp+e{{k}}_p*ramp1} {base-a0+pol*e{{k}}_p*vdd}
+ {e{{k}}_tw} {base-a0+pol*e{{k}}_p*vdd} {e{{k}}_tw+t_edge} {pol*e{{k}}_p*vdd})
V{{related}}{{k}}b {{ck_to}} {{ck_mid}} PWL(0 0 {e{{k}}_tf} 0 {e{{k}}_tf+e{{k}}_p*ramp2} {-pol*e{{k}}_p*vdd})
V{{data}}{{k}} {{d_to}} {{d_from}} PWL(0 0 {e{{k}}_tm} 0 {e{{k}}_tm+t_edge} {d_new-d_old}
+ {e{{k}}_tw+t_edge+t_quiet} {d_new-d_old} {e{{k}}_tw+2*t_edge+t_quiet} 0)
* the state the restore left: the output at its old rail until the pulse begins
.meas tran e{{k}}_s_min MIN v({{output}}) FROM={e{{k}}_tm} TO={e{{k}}_tp}
.meas tran e{{k}}_s_max MAX v({{output}}) FROM={e{{k}}_tm} TO={e{{k}}_tp}
* the pulse: its two 50 % crossings, width, peak and each edge's own slew (_1, _2: the slew
* thresholds in the order the edge crosses them)
.meas tran e{{k}}_c_a WHEN v({{related}})={(base+pol*g1*vdd)} CROSS=1 FROM={e{{k}}_tp} TO={e{{k}}_tw}
.meas tran e{{k}}_c_b WHEN v({{related}})={(base+pol*g2*vdd)} CROSS=LAST FROM={e{{k}}_tp} TO={e{{k}}_tw}
.meas tran e{{k}}_width PARAM='e{{k}}_c_b-e{{k}}_c_a'
.meas tran e{{k}}_c_max MAX v({{related}}) FROM={e{{k}}_tp} TO={e{{k}}_tw}
.meas tran e{{k}}_c_min MIN v({{related}}) FROM={e{{k}}_tp} TO={e{{k}}_tw}
.meas tran e{{k}}_a_1 WHEN v({{related}})={(high ? lo_rise : hi_fall)*vdd} CROSS=1 FROM={e{{k}}_tp} TO={e{{k}}_tw}
.meas tran e{{k}}_a_2 WHEN v({{related}})={(high ? hi_rise : lo_fall)*vdd} CROSS=1 FROM={e{{k}}_tp} TO={e{{k}}_tw}
.meas tran e{{k}}_a_slew PARAM='(e{{k}}_a_2-e{{k}}_a_1)/derate'
.meas tran e{{k}}_b_1 WHEN v({{related}})={(high ? hi_fall : lo_rise)*vdd} CROSS=LAST FROM={e{{k}}_tp} TO={e{{k}}_tw}
.meas tran e{{k}}_b_2 WHEN v({{related}})={(high ? lo_fall : hi_rise)*vdd} CROSS=LAST FROM={e{{k}}_tp} TO={e{{k}}_tw}
.meas tran e{{k}}_b_slew PARAM='(e{{k}}_b_2-e{{k}}_b_1)/derate'
* the output: where it starts and ends, its first and last crossing of its threshold, the delay
.meas tran e{{k}}_o_start FIND v({{output}}) AT={e{{k}}_tp}
.meas tran e{{k}}_o_end FIND v({{output}}) AT={e{{k}}_tw}
.meas tran e{{k}}_o_first WHEN v({{output}})={o_th*vdd} CROSS=1 FROM={e{{k}}_tp} TO={e{{k}}_tw}
.meas tran e{{k}}_o_last WHEN v({{output}})={o_th*vdd} CROSS=LAST FROM={e{{k}}_tp} TO={e{{k}}_tw}
.meas tran e{{k}}_delay PARAM='e{{k}}_o_last-(af ? e{{k}}_c_a : e{{k}}_c_b)'
* the output's last entry into each rail's band (the new rail's: when it settled)
.meas tran e{{k}}_o_band0 WHEN v({{output}})={rail_band*vdd} CROSS=LAST FROM={e{{k}}_tp} TO={e{{k}}_tw}
.meas tran e{{k}}_o_band1 WHEN v({{output}})={(1-rail_band)*vdd} CROSS=LAST FROM={e{{k}}_tp} TO={e{{k}}_tw}
.meas tran e{{k}}_delay_first PARAM='e{{k}}_o_first-(af ? e{{k}}_c_a : e{{k}}_c_b)'
