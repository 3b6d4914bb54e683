| figure | what | status |
|---|---|---|
| c-arc | DFFHQNx1_ASAP7_75t_R CLK->QN fresh: worst fall_transition at 22.3 ps, 1.87 fF: -2.6 % (-0.764 ps), 0 outside max(5 %, 2 ps) | met |
| c-arc | DFFHQNx1_ASAP7_75t_R CLK->QN wc_10y: worst fall_transition at 22.3 ps, 1.87 fF: -3.36 % (-1.33 ps), 0 outside max(5 %, 2 ps) | met |
| c-arc | DFFHQNx1_ASAP7_75t_R CLK->QN wc_1mo: worst fall_transition at 22.3 ps, 1.87 fF: -2.81 % (-0.906 ps), 0 outside max(5 %, 2 ps) | met |
| c-arc | DFFHQNx1_ASAP7_75t_R CLK->QN wc_1y: worst fall_transition at 22.3 ps, 1.87 fF: -2.97 % (-1.03 ps), 0 outside max(5 %, 2 ps) | met |
| c-arc | INVx1_ASAP7_75t_R A->Y fresh: worst cell_rise at 126 ps, 2.71 fF: -4.22 % (-1.95 ps), 0 outside max(5 %, 2 ps) | met |
| c-arc | INVx1_ASAP7_75t_R A->Y wc_10y: worst cell_fall at 126 ps, 2.71 fF: -4.76 % (-1.96 ps), 0 outside max(5 %, 2 ps) | met |
| c-arc | INVx1_ASAP7_75t_R A->Y wc_1mo: worst cell_fall at 126 ps, 2.71 fF: -4.59 % (-1.89 ps), 0 outside max(5 %, 2 ps) | met |
| c-arc | INVx1_ASAP7_75t_R A->Y wc_1y: worst cell_fall at 126 ps, 2.71 fF: -4.69 % (-1.93 ps), 0 outside max(5 %, 2 ps) | met |
| d | DFFHQNx1_ASAP7_75t_R CLK->QN vs shipped NLDM (36 values): median |err| 3.84 %, max 7.93 % | met |
| d | INVx1_ASAP7_75t_R A->Y vs shipped NLDM (36 values): median |err| 3.6 %, max 16.9 % | met |
| c-path | pipeline r1/CLK->r2/D fresh (fall): OpenSTA 113.072 ps, ngspice 113.902 ps, -0.728883 % | met |
| c-path | pipeline r1/CLK->r2/D wc_10y (fall): OpenSTA 164.106 ps, ngspice 166.45 ps, -1.40848 % | met |
| e | none (control) on INVx1_ASAP7_75t_R A->Y: 0/16 outside, worst -4.22248 % | met |
| e | rise/fall swapped on INVx1_ASAP7_75t_R A->Y: 14/16 outside, worst 29.1831 % | met |
| e | wrong timing_sense (positive_unate) on INVx1_ASAP7_75t_R A->Y: 14/16 outside, worst 29.1831 % | met |
| e | none (control) on DFFHQNx1_ASAP7_75t_R CLK->QN: 0/16 outside, worst -2.60006 % | met |
| e | time unit off by 1000 (1ns for 1ps) on DFFHQNx1_ASAP7_75t_R CLK->QN: 16/16 outside, worst 100245 % | met |
| e | length of M23 doubled on DFFHQNx1_ASAP7_75t_R CLK->QN: 12/16 outside, worst -26.3254 % | met |

Direct-run error histogram, all arcs and scenarios (128 values, |err| in %):

```
0-1	################################################### 51
1-2	############################################### 47
2-3	############ 12
3-4	############# 13
4-5	##### 5
```

OpenSTA lifetime report:

```
Mural NBTI lifetime of pipeline (OpenSTA, ideal clock, clock slew 20 ps)
setup arcs in library: no (reg-to-reg set_max_delay = period)
fresh worst path delay D = arrival + setup = 113.072 ps
clock period = 1.15 x D = 130.033 ps

corner        age_s  arrival_ps   arr_+%      D_ps     D_+%  slack_ps  path
fresh             0     113.072     0.00   113.072     0.00    16.961  r1/CLK -> r2/D
wc_1mo      2629800     129.721    14.72   129.721    14.72     0.312  r1/CLK -> r2/D
wc_1y      31557600     141.781    25.39   141.781    25.39   -11.748  r1/CLK -> r2/D
wc_10y    315576000     164.107    45.14   164.107    45.14   -34.074  r1/CLK -> r2/D

lifetime: 2.846e+06 s = 0.090 years (D reaches 1.15 x fresh between wc_1mo and wc_1y, interpolated in t^(1/6))
```

Device and ageing:

```
pmos_rvt, 1 fin, TT 25 C, |Vds| = 50 mV
  threshold rule: |Vgs| at |Id| = 100 nA * nfin*(2*hfin+tfin)/L = 335.714 nA
  |Vth| fresh             = 299.25 mV
  |Vth| with +50 mV gate source = 349.25 mV, recovered shift 50 mV (error 8.88178e-14 %)
NBTI, eq. (1) of Rossi et al.: K_lt = 2.7, n = 1/6, Cox = epsrox*eps0/eot = 0.0345313 F/m^2
  Ea fitted to Table V (47 mV, 10 h) = 0.12877 eV; Table V 100 h recomputed: 68.9866 mV against 70 mV printed (-1.44776 %)
dVth (mV) at Vdd = 0.7 V, |Vth| = 299.25 mV:
condition	temp_c	alpha	age_s	dvth_mv
WC	100	0.75	2.6298e+06	64.8477
WC	100	0.75	3.15576e+07	98.1201
WC	100	0.75	3.15576e+08	144.021
Nom	75	0.5	2.6298e+06	45.4631
Nom	75	0.5	3.15576e+07	68.7895
Nom	75	0.5	3.15576e+08	100.969
BC	50	0.25	2.6298e+06	29.0587
BC	50	0.25	3.15576e+07	43.9683
BC	50	0.25	3.15576e+08	64.5367
```
