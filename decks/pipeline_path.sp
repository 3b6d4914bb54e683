* Pipeline path r1/CLK -> r1/QN -> u1_1..u1_4 -> r2/D of tests/cases/pipeline.v, transistor level
* scenario {{scenario}}, corner {{corner}}, clock slew {{slew_ps}} ps, wire load {{wire_ff}} fF per net
{{models}}
{{dff}}
{{inv}}
.temp {{temp_c}}
VDD VDD 0 DC {{vdd}}
VSS VSS 0 DC 0
VCLK clk 0 PWL({{clk_pwl}})
VD d 0 PWL({{d_pwl}})
Xr1 VSS VDD clk d n1_0 DFFHQNx1_ASAP7_75t_R
Xu1_1 VSS VDD n1_0 n1_1 INVx1_ASAP7_75t_R
Xu1_2 VSS VDD n1_1 n1_2 INVx1_ASAP7_75t_R
Xu1_3 VSS VDD n1_2 n1_3 INVx1_ASAP7_75t_R
Xu1_4 VSS VDD n1_3 n1_4 INVx1_ASAP7_75t_R
Xr2 VSS VDD clk n1_4 n2_0 DFFHQNx1_ASAP7_75t_R
Cw0 n1_0 0 {{wire}}
Cw1 n1_1 0 {{wire}}
Cw2 n1_2 0 {{wire}}
Cw3 n1_3 0 {{wire}}
Cw4 n1_4 0 {{wire}}
Cw5 n2_0 0 {{wire}}
.save v(clk) v(n1_0) v(n1_4)
.tran 1e-12 {{tstop}} uic
.end
