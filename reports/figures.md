| figure | what | status |
|---|---|---|
| c-arc | INVx1_ASAP7_75t_R A->Y cell_rise fresh: 20 points (20 required), 0 outside; worst -2.84 % (-1.13 ps) at 116 ps, 2.13 fF, 56.7 % of its bound | met |
| c-arc | INVx1_ASAP7_75t_R A->Y cell_fall fresh: 20 points (20 required), 0 outside; worst -2.8 % (-1 ps) at 116 ps, 2.13 fF, 50.1 % of its bound | met |
| c-arc | INVx1_ASAP7_75t_R A->Y rise_transition fresh: 20 points (20 required), 0 outside; worst -2.2 % (-0.962 ps) at 116 ps, 2.13 fF, 44.1 % of its bound | met |
| c-arc | INVx1_ASAP7_75t_R A->Y fall_transition fresh: 20 points (20 required), 0 outside; worst -1.93 % (-0.714 ps) at 116 ps, 2.13 fF, 35.7 % of its bound | met |
| sense | INVx1_ASAP7_75t_R fresh A->Y: 40 reference edges, 0 whose output edge is not the one the file claims | met |
| pin | INVx1_ASAP7_75t_R A rise_capacitance fresh: 20 reference runs, worst 0.037 % (Liberty 0.6151 fF, reference 0.6149 fF) | met |
| pin | INVx1_ASAP7_75t_R A fall_capacitance fresh: 20 reference runs, worst 0.038 % (Liberty 0.6151 fF, reference 0.6149 fF) | met |
| c-arc | INVx1_ASAP7_75t_R A->Y cell_rise wc_1mo: 20 points (20 required), 0 outside; worst -2.39 % (-1.26 ps) at 116 ps, 2.13 fF, 47.8 % of its bound | met |
| c-arc | INVx1_ASAP7_75t_R A->Y cell_fall wc_1mo: 20 points (20 required), 0 outside; worst -3.12 % (-1.11 ps) at 116 ps, 2.13 fF, 55.3 % of its bound | met |
| c-arc | INVx1_ASAP7_75t_R A->Y rise_transition wc_1mo: 20 points (20 required), 0 outside; worst -1.69 % (-0.514 ps) at 106 ps, 0.813 fF, 25.7 % of its bound | met |
| c-arc | INVx1_ASAP7_75t_R A->Y fall_transition wc_1mo: 20 points (20 required), 0 outside; worst -1.77 % (-0.665 ps) at 116 ps, 2.13 fF, 33.2 % of its bound | met |
| sense | INVx1_ASAP7_75t_R wc_1mo A->Y: 40 reference edges, 0 whose output edge is not the one the file claims | met |
| pin | INVx1_ASAP7_75t_R A rise_capacitance wc_1mo: 20 reference runs, worst 0.0389 % (Liberty 0.6031 fF, reference 0.6028 fF) | met |
| pin | INVx1_ASAP7_75t_R A fall_capacitance wc_1mo: 20 reference runs, worst 0.0399 % (Liberty 0.6031 fF, reference 0.6029 fF) | met |
| c-arc | INVx1_ASAP7_75t_R A->Y cell_rise wc_1y: 20 points (20 required), 0 outside; worst -2.17 % (-1.3 ps) at 116 ps, 2.13 fF, 43.4 % of its bound | met |
| c-arc | INVx1_ASAP7_75t_R A->Y cell_fall wc_1y: 20 points (20 required), 0 outside; worst -3.2 % (-1.14 ps) at 116 ps, 2.13 fF, 56.8 % of its bound | met |
| c-arc | INVx1_ASAP7_75t_R A->Y rise_transition wc_1y: 20 points (20 required), 0 outside; worst -1.46 % (-0.446 ps) at 106 ps, 0.813 fF, 22.3 % of its bound | met |
| c-arc | INVx1_ASAP7_75t_R A->Y fall_transition wc_1y: 20 points (20 required), 0 outside; worst -1.66 % (-0.624 ps) at 116 ps, 2.13 fF, 31.2 % of its bound | met |
| sense | INVx1_ASAP7_75t_R wc_1y A->Y: 40 reference edges, 0 whose output edge is not the one the file claims | met |
| pin | INVx1_ASAP7_75t_R A rise_capacitance wc_1y: 20 reference runs, worst 0.0324 % (Liberty 0.5971 fF, reference 0.5969 fF) | met |
| pin | INVx1_ASAP7_75t_R A fall_capacitance wc_1y: 20 reference runs, worst 0.0411 % (Liberty 0.5971 fF, reference 0.5969 fF) | met |
| c-arc | INVx1_ASAP7_75t_R A->Y cell_rise wc_10y: 20 points (20 required), 0 outside; worst -1.46 % (-1.01 ps) at 116 ps, 2.13 fF, 29.2 % of its bound | met |
| c-arc | INVx1_ASAP7_75t_R A->Y cell_fall wc_10y: 20 points (20 required), 0 outside; worst -3.25 % (-1.15 ps) at 116 ps, 2.13 fF, 57.7 % of its bound | met |
| c-arc | INVx1_ASAP7_75t_R A->Y rise_transition wc_10y: 20 points (20 required), 0 outside; worst 1.76 % (0.818 ps) at 116 ps, 2.13 fF, 35.2 % of its bound | met |
| c-arc | INVx1_ASAP7_75t_R A->Y fall_transition wc_10y: 20 points (20 required), 0 outside; worst -1.58 % (-0.59 ps) at 116 ps, 2.13 fF, 29.5 % of its bound | met |
| sense | INVx1_ASAP7_75t_R wc_10y A->Y: 40 reference edges, 0 whose output edge is not the one the file claims | met |
| pin | INVx1_ASAP7_75t_R A rise_capacitance wc_10y: 20 reference runs, worst 0.0307 % (Liberty 0.589 fF, reference 0.5888 fF) | met |
| pin | INVx1_ASAP7_75t_R A fall_capacitance wc_10y: 20 reference runs, worst 0.042 % (Liberty 0.5891 fF, reference 0.5888 fF) | met |
| c-arc | BUFx2_ASAP7_75t_R A->Y cell_rise fresh: 20 points (20 required), 0 outside; worst -1.67 % (-0.972 ps) at 227 ps, 2.13 fF, 33.3 % of its bound | met |
| c-arc | BUFx2_ASAP7_75t_R A->Y cell_fall fresh: 20 points (20 required), 0 outside; worst -1.68 % (-1.07 ps) at 227 ps, 2.13 fF, 33.6 % of its bound | met |
| c-arc | BUFx2_ASAP7_75t_R A->Y rise_transition fresh: 20 points (20 required), 0 outside; worst -0.602 % (-0.116 ps) at 241 ps, 1.89 fF, 5.8 % of its bound | met |
| c-arc | BUFx2_ASAP7_75t_R A->Y fall_transition fresh: 20 points (20 required), 0 outside; worst -0.958 % (-0.18 ps) at 241 ps, 1.89 fF, 9 % of its bound | met |
| sense | BUFx2_ASAP7_75t_R fresh A->Y: 40 reference edges, 0 whose output edge is not the one the file claims | met |
| pin | BUFx2_ASAP7_75t_R A rise_capacitance fresh: 20 reference runs, worst 0.0294 % (Liberty 0.5315 fF, reference 0.5313 fF) | met |
| pin | BUFx2_ASAP7_75t_R A fall_capacitance fresh: 20 reference runs, worst 0.0181 % (Liberty 0.5315 fF, reference 0.5314 fF) | met |
| c-arc | BUFx2_ASAP7_75t_R A->Y cell_rise wc_1mo: 20 points (20 required), 0 outside; worst -1.85 % (-1.11 ps) at 227 ps, 2.13 fF, 37 % of its bound | met |
| c-arc | BUFx2_ASAP7_75t_R A->Y cell_fall wc_1mo: 20 points (20 required), 0 outside; worst -1.5 % (-1.3 ps) at 227 ps, 2.13 fF, 30 % of its bound | met |
| c-arc | BUFx2_ASAP7_75t_R A->Y rise_transition wc_1mo: 20 points (20 required), 0 outside; worst 0.24 % (0.0485 ps) at 136 ps, 2.42 fF, 2.43 % of its bound | met |
| c-arc | BUFx2_ASAP7_75t_R A->Y fall_transition wc_1mo: 20 points (20 required), 0 outside; worst 1.79 % (0.209 ps) at 52.5 ps, 1.66 fF, 10.5 % of its bound | met |
| sense | BUFx2_ASAP7_75t_R wc_1mo A->Y: 40 reference edges, 0 whose output edge is not the one the file claims | met |
| pin | BUFx2_ASAP7_75t_R A rise_capacitance wc_1mo: 20 reference runs, worst 0.0312 % (Liberty 0.5235 fF, reference 0.5233 fF) | met |
| pin | BUFx2_ASAP7_75t_R A fall_capacitance wc_1mo: 20 reference runs, worst 0.0173 % (Liberty 0.5235 fF, reference 0.5234 fF) | met |
| c-arc | BUFx2_ASAP7_75t_R A->Y cell_rise wc_1y: 20 points (20 required), 0 outside; worst -1.85 % (-1.15 ps) at 227 ps, 2.13 fF, 37.1 % of its bound | met |
| c-arc | BUFx2_ASAP7_75t_R A->Y cell_fall wc_1y: 20 points (20 required), 0 outside; worst -1.39 % (-1.38 ps) at 227 ps, 2.13 fF, 27.8 % of its bound | met |
| c-arc | BUFx2_ASAP7_75t_R A->Y rise_transition wc_1y: 20 points (20 required), 0 outside; worst 0.384 % (0.0853 ps) at 227 ps, 2.13 fF, 4.27 % of its bound | met |
| c-arc | BUFx2_ASAP7_75t_R A->Y fall_transition wc_1y: 20 points (20 required), 0 outside; worst 0.515 % (0.164 ps) at 132 ps, 7.16 fF, 8.21 % of its bound | met |
| sense | BUFx2_ASAP7_75t_R wc_1y A->Y: 40 reference edges, 0 whose output edge is not the one the file claims | met |
| pin | BUFx2_ASAP7_75t_R A rise_capacitance wc_1y: 20 reference runs, worst 0.0271 % (Liberty 0.5195 fF, reference 0.5193 fF) | met |
| pin | BUFx2_ASAP7_75t_R A fall_capacitance wc_1y: 20 reference runs, worst 0.0195 % (Liberty 0.5195 fF, reference 0.5194 fF) | met |
| c-arc | BUFx2_ASAP7_75t_R A->Y cell_rise wc_10y: 20 points (20 required), 0 outside; worst -1.79 % (-1.17 ps) at 227 ps, 2.13 fF, 35.8 % of its bound | met |
| c-arc | BUFx2_ASAP7_75t_R A->Y cell_fall wc_10y: 20 points (20 required), 0 outside; worst -1.23 % (-1.44 ps) at 227 ps, 2.13 fF, 24.6 % of its bound | met |
| c-arc | BUFx2_ASAP7_75t_R A->Y rise_transition wc_10y: 20 points (20 required), 0 outside; worst 0.252 % (0.0635 ps) at 227 ps, 2.13 fF, 3.18 % of its bound | met |
| c-arc | BUFx2_ASAP7_75t_R A->Y fall_transition wc_10y: 20 points (20 required), 0 outside; worst 0.981 % (0.314 ps) at 132 ps, 7.16 fF, 15.7 % of its bound | met |
| sense | BUFx2_ASAP7_75t_R wc_10y A->Y: 40 reference edges, 0 whose output edge is not the one the file claims | met |
| pin | BUFx2_ASAP7_75t_R A rise_capacitance wc_10y: 20 reference runs, worst 0.0283 % (Liberty 0.5141 fF, reference 0.514 fF) | met |
| pin | BUFx2_ASAP7_75t_R A fall_capacitance wc_10y: 20 reference runs, worst 0.0174 % (Liberty 0.5141 fF, reference 0.514 fF) | met |
| c-arc | NAND2xp33_ASAP7_75t_R A->Y cell_rise fresh: 20 points (20 required), 0 outside; worst -2.3 % (-2.4 ps) at 264 ps, 2.09 fF, 46.1 % of its bound | met |
| c-arc | NAND2xp33_ASAP7_75t_R A->Y cell_fall fresh: 20 points (20 required), 0 outside; worst -2.55 % (-1.71 ps) at 264 ps, 2.09 fF, 50.9 % of its bound | met |
| c-arc | NAND2xp33_ASAP7_75t_R A->Y rise_transition fresh: 20 points (20 required), 0 outside; worst -1.98 % (-1.17 ps) at 207 ps, 0.574 fF, 39.7 % of its bound | met |
| c-arc | NAND2xp33_ASAP7_75t_R A->Y fall_transition fresh: 20 points (20 required), 0 outside; worst -1.07 % (-0.438 ps) at 207 ps, 0.574 fF, 21.4 % of its bound | met |
| c-arc | NAND2xp33_ASAP7_75t_R B->Y cell_rise fresh: 20 points (20 required), 0 outside; worst -1.97 % (-0.785 ps) at 107 ps, 0.626 fF, 39.2 % of its bound | met |
| c-arc | NAND2xp33_ASAP7_75t_R B->Y cell_fall fresh: 20 points (20 required), 0 outside; worst -2.33 % (-1.13 ps) at 259 ps, 0.83 fF, 46.6 % of its bound | met |
| c-arc | NAND2xp33_ASAP7_75t_R B->Y rise_transition fresh: 20 points (20 required), 0 outside; worst -2.01 % (-0.833 ps) at 107 ps, 0.626 fF, 40.2 % of its bound | met |
| c-arc | NAND2xp33_ASAP7_75t_R B->Y fall_transition fresh: 20 points (20 required), 0 outside; worst -1.38 % (-0.845 ps) at 259 ps, 0.83 fF, 27.5 % of its bound | met |
| sense | NAND2xp33_ASAP7_75t_R fresh A->Y: 40 reference edges, 0 whose output edge is not the one the file claims | met |
| sense | NAND2xp33_ASAP7_75t_R fresh B->Y: 40 reference edges, 0 whose output edge is not the one the file claims | met |
| pin | NAND2xp33_ASAP7_75t_R A rise_capacitance fresh: 20 reference runs, worst 0.143 % (Liberty 0.3324 fF, reference 0.3319 fF) | met |
| pin | NAND2xp33_ASAP7_75t_R A fall_capacitance fresh: 20 reference runs, worst 0.713 % (Liberty 0.3275 fF, reference 0.3252 fF) | met |
| pin | NAND2xp33_ASAP7_75t_R B rise_capacitance fresh: 20 reference runs, worst 0.0627 % (Liberty 0.3544 fF, reference 0.3542 fF) | met |
| pin | NAND2xp33_ASAP7_75t_R B fall_capacitance fresh: 20 reference runs, worst 0.0535 % (Liberty 0.3545 fF, reference 0.3543 fF) | met |
| c-arc | NAND2xp33_ASAP7_75t_R A->Y cell_rise wc_1mo: 20 points (20 required), 0 outside; worst -1.94 % (-2.59 ps) at 264 ps, 2.09 fF, 38.8 % of its bound | met |
| c-arc | NAND2xp33_ASAP7_75t_R A->Y cell_fall wc_1mo: 20 points (20 required), 0 outside; worst -2.8 % (-1.86 ps) at 264 ps, 2.09 fF, 55.9 % of its bound | met |
| c-arc | NAND2xp33_ASAP7_75t_R A->Y rise_transition wc_1mo: 20 points (20 required), 0 outside; worst -1.85 % (-1.15 ps) at 207 ps, 0.574 fF, 36.9 % of its bound | met |
| c-arc | NAND2xp33_ASAP7_75t_R A->Y fall_transition wc_1mo: 20 points (20 required), 0 outside; worst -1.06 % (-0.436 ps) at 207 ps, 0.574 fF, 21.2 % of its bound | met |
| c-arc | NAND2xp33_ASAP7_75t_R B->Y cell_rise wc_1mo: 20 points (20 required), 0 outside; worst -1.74 % (-0.898 ps) at 107 ps, 0.626 fF, 34.7 % of its bound | met |
| c-arc | NAND2xp33_ASAP7_75t_R B->Y cell_fall wc_1mo: 20 points (20 required), 0 outside; worst -2.89 % (-1.35 ps) at 259 ps, 0.83 fF, 57.9 % of its bound | met |
| c-arc | NAND2xp33_ASAP7_75t_R B->Y rise_transition wc_1mo: 20 points (20 required), 0 outside; worst -1.62 % (-1.27 ps) at 259 ps, 0.83 fF, 32.4 % of its bound | met |
| c-arc | NAND2xp33_ASAP7_75t_R B->Y fall_transition wc_1mo: 20 points (20 required), 0 outside; worst -1.36 % (-0.852 ps) at 259 ps, 0.83 fF, 27.1 % of its bound | met |
| sense | NAND2xp33_ASAP7_75t_R wc_1mo A->Y: 40 reference edges, 0 whose output edge is not the one the file claims | met |
| sense | NAND2xp33_ASAP7_75t_R wc_1mo B->Y: 40 reference edges, 0 whose output edge is not the one the file claims | met |
| pin | NAND2xp33_ASAP7_75t_R A rise_capacitance wc_1mo: 20 reference runs, worst 0.145 % (Liberty 0.3284 fF, reference 0.3279 fF) | met |
| pin | NAND2xp33_ASAP7_75t_R A fall_capacitance wc_1mo: 20 reference runs, worst 0.733 % (Liberty 0.3235 fF, reference 0.3212 fF) | met |
| pin | NAND2xp33_ASAP7_75t_R B rise_capacitance wc_1mo: 20 reference runs, worst 0.0598 % (Liberty 0.3504 fF, reference 0.3502 fF) | met |
| pin | NAND2xp33_ASAP7_75t_R B fall_capacitance wc_1mo: 20 reference runs, worst 0.0608 % (Liberty 0.3505 fF, reference 0.3503 fF) | met |
| c-arc | NAND2xp33_ASAP7_75t_R A->Y cell_rise wc_1y: 20 points (20 required), 0 outside; worst -1.6 % (-1.45 ps) at 207 ps, 0.574 fF, 31.9 % of its bound | met |
| c-arc | NAND2xp33_ASAP7_75t_R A->Y cell_fall wc_1y: 20 points (20 required), 0 outside; worst -2.85 % (-1.89 ps) at 264 ps, 2.09 fF, 57 % of its bound | met |
| c-arc | NAND2xp33_ASAP7_75t_R A->Y rise_transition wc_1y: 20 points (20 required), 0 outside; worst -1.65 % (-1.04 ps) at 207 ps, 0.574 fF, 33 % of its bound | met |
| c-arc | NAND2xp33_ASAP7_75t_R A->Y fall_transition wc_1y: 20 points (20 required), 0 outside; worst -1.01 % (-0.416 ps) at 207 ps, 0.574 fF, 20.2 % of its bound | met |
| c-arc | NAND2xp33_ASAP7_75t_R B->Y cell_rise wc_1y: 20 points (20 required), 0 outside; worst -1.61 % (-0.934 ps) at 107 ps, 0.626 fF, 32.1 % of its bound | met |
| c-arc | NAND2xp33_ASAP7_75t_R B->Y cell_fall wc_1y: 20 points (20 required), 0 outside; worst -3.09 % (-1.42 ps) at 259 ps, 0.83 fF, 61.8 % of its bound | met |
| c-arc | NAND2xp33_ASAP7_75t_R B->Y rise_transition wc_1y: 20 points (20 required), 0 outside; worst -1.3 % (-1.03 ps) at 259 ps, 0.83 fF, 26.1 % of its bound | met |
| c-arc | NAND2xp33_ASAP7_75t_R B->Y fall_transition wc_1y: 20 points (20 required), 0 outside; worst -1.25 % (-0.794 ps) at 259 ps, 0.83 fF, 25.1 % of its bound | met |
| sense | NAND2xp33_ASAP7_75t_R wc_1y A->Y: 40 reference edges, 0 whose output edge is not the one the file claims | met |
| sense | NAND2xp33_ASAP7_75t_R wc_1y B->Y: 40 reference edges, 0 whose output edge is not the one the file claims | met |
| pin | NAND2xp33_ASAP7_75t_R A rise_capacitance wc_1y: 20 reference runs, worst 0.143 % (Liberty 0.3264 fF, reference 0.326 fF) | met |
| pin | NAND2xp33_ASAP7_75t_R A fall_capacitance wc_1y: 20 reference runs, worst 0.743 % (Liberty 0.3215 fF, reference 0.3192 fF) | met |
| pin | NAND2xp33_ASAP7_75t_R B rise_capacitance wc_1y: 20 reference runs, worst 0.062 % (Liberty 0.3484 fF, reference 0.3482 fF) | met |
| pin | NAND2xp33_ASAP7_75t_R B fall_capacitance wc_1y: 20 reference runs, worst 0.0607 % (Liberty 0.3485 fF, reference 0.3483 fF) | met |
| c-arc | NAND2xp33_ASAP7_75t_R A->Y cell_rise wc_10y: 20 points (20 required), 0 outside; worst -1.42 % (-1.54 ps) at 207 ps, 0.574 fF, 28.4 % of its bound | met |
| c-arc | NAND2xp33_ASAP7_75t_R A->Y cell_fall wc_10y: 20 points (20 required), 0 outside; worst -3.57 % (-1.16 ps) at 207 ps, 0.574 fF, 58 % of its bound | met |
| c-arc | NAND2xp33_ASAP7_75t_R A->Y rise_transition wc_10y: 20 points (20 required), 0 outside; worst 1.41 % (1.78 ps) at 264 ps, 2.09 fF, 28.3 % of its bound | met |
| c-arc | NAND2xp33_ASAP7_75t_R A->Y fall_transition wc_10y: 20 points (20 required), 0 outside; worst -0.964 % (-0.396 ps) at 207 ps, 0.574 fF, 19.3 % of its bound | met |
| c-arc | NAND2xp33_ASAP7_75t_R B->Y cell_rise wc_10y: 20 points (20 required), 0 outside; worst -1.36 % (-1.79 ps) at 259 ps, 0.83 fF, 27.2 % of its bound | met |
| c-arc | NAND2xp33_ASAP7_75t_R B->Y cell_fall wc_10y: 20 points (20 required), 0 outside; worst -3.24 % (-1.49 ps) at 259 ps, 0.83 fF, 64.7 % of its bound | met |
| c-arc | NAND2xp33_ASAP7_75t_R B->Y rise_transition wc_10y: 20 points (20 required), 0 outside; worst 1.43 % (0.643 ps) at 107 ps, 0.626 fF, 28.7 % of its bound | met |
| c-arc | NAND2xp33_ASAP7_75t_R B->Y fall_transition wc_10y: 20 points (20 required), 0 outside; worst -1.11 % (-0.704 ps) at 259 ps, 0.83 fF, 22.2 % of its bound | met |
| sense | NAND2xp33_ASAP7_75t_R wc_10y A->Y: 40 reference edges, 0 whose output edge is not the one the file claims | met |
| sense | NAND2xp33_ASAP7_75t_R wc_10y B->Y: 40 reference edges, 0 whose output edge is not the one the file claims | met |
| pin | NAND2xp33_ASAP7_75t_R A rise_capacitance wc_10y: 20 reference runs, worst 0.151 % (Liberty 0.3237 fF, reference 0.3233 fF) | met |
| pin | NAND2xp33_ASAP7_75t_R A fall_capacitance wc_10y: 20 reference runs, worst 0.759 % (Liberty 0.3188 fF, reference 0.3164 fF) | met |
| pin | NAND2xp33_ASAP7_75t_R B rise_capacitance wc_10y: 20 reference runs, worst 0.0591 % (Liberty 0.3458 fF, reference 0.3456 fF) | met |
| pin | NAND2xp33_ASAP7_75t_R B fall_capacitance wc_10y: 20 reference runs, worst 0.122 % (Liberty 0.3458 fF, reference 0.3454 fF) | met |
| c-arc | NOR2xp33_ASAP7_75t_R A->Y cell_rise fresh: 20 points (20 required), 0 outside; worst -2.37 % (-0.936 ps) at 252 ps, 0.503 fF, 46.8 % of its bound | met |
| c-arc | NOR2xp33_ASAP7_75t_R A->Y cell_fall fresh: 20 points (20 required), 0 outside; worst -2.15 % (-1.38 ps) at 121 ps, 2.16 fF, 43.1 % of its bound | met |
| c-arc | NOR2xp33_ASAP7_75t_R A->Y rise_transition fresh: 20 points (20 required), 0 outside; worst -1.46 % (-0.781 ps) at 252 ps, 0.503 fF, 29.3 % of its bound | met |
| c-arc | NOR2xp33_ASAP7_75t_R A->Y fall_transition fresh: 20 points (20 required), 0 outside; worst -1.7 % (-0.932 ps) at 252 ps, 0.503 fF, 34 % of its bound | met |
| c-arc | NOR2xp33_ASAP7_75t_R B->Y cell_rise fresh: 20 points (20 required), 0 outside; worst -2.97 % (-2.4 ps) at 214 ps, 2.07 fF, 59.4 % of its bound | met |
| c-arc | NOR2xp33_ASAP7_75t_R B->Y cell_fall fresh: 20 points (20 required), 0 outside; worst -2.66 % (-2.19 ps) at 214 ps, 2.07 fF, 53.3 % of its bound | met |
| c-arc | NOR2xp33_ASAP7_75t_R B->Y rise_transition fresh: 20 points (20 required), 0 outside; worst -1.66 % (-1.62 ps) at 214 ps, 2.07 fF, 33.2 % of its bound | met |
| c-arc | NOR2xp33_ASAP7_75t_R B->Y fall_transition fresh: 20 points (20 required), 0 outside; worst -1.76 % (-1.46 ps) at 214 ps, 2.07 fF, 35.2 % of its bound | met |
| sense | NOR2xp33_ASAP7_75t_R fresh A->Y: 40 reference edges, 0 whose output edge is not the one the file claims | met |
| sense | NOR2xp33_ASAP7_75t_R fresh B->Y: 40 reference edges, 0 whose output edge is not the one the file claims | met |
| pin | NOR2xp33_ASAP7_75t_R A rise_capacitance fresh: 20 reference runs, worst 0.707 % (Liberty 0.3301 fF, reference 0.3278 fF) | met |
| pin | NOR2xp33_ASAP7_75t_R A fall_capacitance fresh: 20 reference runs, worst -1.46 % (Liberty 0.3302 fF, reference 0.3351 fF) | met |
| pin | NOR2xp33_ASAP7_75t_R B rise_capacitance fresh: 20 reference runs, worst 0.0201 % (Liberty 0.3565 fF, reference 0.3564 fF) | met |
| pin | NOR2xp33_ASAP7_75t_R B fall_capacitance fresh: 20 reference runs, worst 0.0156 % (Liberty 0.3565 fF, reference 0.3564 fF) | met |
| c-arc | NOR2xp33_ASAP7_75t_R A->Y cell_rise wc_1mo: 20 points (20 required), 0 outside; worst -1.93 % (-1.31 ps) at 252 ps, 0.503 fF, 38.6 % of its bound | met |
| c-arc | NOR2xp33_ASAP7_75t_R A->Y cell_fall wc_1mo: 20 points (20 required), 0 outside; worst -2.43 % (-1.24 ps) at 252 ps, 0.503 fF, 48.6 % of its bound | met |
| c-arc | NOR2xp33_ASAP7_75t_R A->Y rise_transition wc_1mo: 20 points (20 required), 0 outside; worst -1.07 % (-0.582 ps) at 252 ps, 0.503 fF, 21.3 % of its bound | met |
| c-arc | NOR2xp33_ASAP7_75t_R A->Y fall_transition wc_1mo: 20 points (20 required), 0 outside; worst -1.74 % (-0.983 ps) at 252 ps, 0.503 fF, 34.7 % of its bound | met |
| c-arc | NOR2xp33_ASAP7_75t_R B->Y cell_rise wc_1mo: 20 points (20 required), 0 outside; worst -2.47 % (-2.65 ps) at 214 ps, 2.07 fF, 49.5 % of its bound | met |
| c-arc | NOR2xp33_ASAP7_75t_R B->Y cell_fall wc_1mo: 20 points (20 required), 0 outside; worst -2.95 % (-2.4 ps) at 214 ps, 2.07 fF, 58.9 % of its bound | met |
| c-arc | NOR2xp33_ASAP7_75t_R B->Y rise_transition wc_1mo: 20 points (20 required), 0 outside; worst 0.825 % (0.796 ps) at 102 ps, 2.65 fF, 16.5 % of its bound | met |
| c-arc | NOR2xp33_ASAP7_75t_R B->Y fall_transition wc_1mo: 20 points (20 required), 0 outside; worst -1.58 % (-1.32 ps) at 214 ps, 2.07 fF, 31.5 % of its bound | met |
| sense | NOR2xp33_ASAP7_75t_R wc_1mo A->Y: 40 reference edges, 0 whose output edge is not the one the file claims | met |
| sense | NOR2xp33_ASAP7_75t_R wc_1mo B->Y: 40 reference edges, 0 whose output edge is not the one the file claims | met |
| pin | NOR2xp33_ASAP7_75t_R A rise_capacitance wc_1mo: 20 reference runs, worst 0.728 % (Liberty 0.319 fF, reference 0.3167 fF) | met |
| pin | NOR2xp33_ASAP7_75t_R A fall_capacitance wc_1mo: 20 reference runs, worst -2.39 % (Liberty 0.3191 fF, reference 0.3269 fF) | met |
| pin | NOR2xp33_ASAP7_75t_R B rise_capacitance wc_1mo: 20 reference runs, worst 0.0172 % (Liberty 0.3485 fF, reference 0.3484 fF) | met |
| pin | NOR2xp33_ASAP7_75t_R B fall_capacitance wc_1mo: 20 reference runs, worst 0.0212 % (Liberty 0.3485 fF, reference 0.3484 fF) | met |
| c-arc | NOR2xp33_ASAP7_75t_R A->Y cell_rise wc_1y: 20 points (20 required), 0 outside; worst -1.65 % (-1.37 ps) at 252 ps, 0.503 fF, 32.9 % of its bound | met |
| c-arc | NOR2xp33_ASAP7_75t_R A->Y cell_fall wc_1y: 20 points (20 required), 0 outside; worst -2.69 % (-1.35 ps) at 252 ps, 0.503 fF, 53.8 % of its bound | met |
| c-arc | NOR2xp33_ASAP7_75t_R A->Y rise_transition wc_1y: 20 points (20 required), 0 outside; worst -0.87 % (-0.478 ps) at 252 ps, 0.503 fF, 17.4 % of its bound | met |
| c-arc | NOR2xp33_ASAP7_75t_R A->Y fall_transition wc_1y: 20 points (20 required), 0 outside; worst -1.6 % (-0.916 ps) at 252 ps, 0.503 fF, 32 % of its bound | met |
| c-arc | NOR2xp33_ASAP7_75t_R B->Y cell_rise wc_1y: 20 points (20 required), 0 outside; worst -1.96 % (-2.37 ps) at 214 ps, 2.07 fF, 39.1 % of its bound | met |
| c-arc | NOR2xp33_ASAP7_75t_R B->Y cell_fall wc_1y: 20 points (20 required), 0 outside; worst -3.02 % (-2.46 ps) at 214 ps, 2.07 fF, 60.4 % of its bound | met |
| c-arc | NOR2xp33_ASAP7_75t_R B->Y rise_transition wc_1y: 20 points (20 required), 0 outside; worst 1 % (1.07 ps) at 214 ps, 2.07 fF, 20.1 % of its bound | met |
| c-arc | NOR2xp33_ASAP7_75t_R B->Y fall_transition wc_1y: 20 points (20 required), 0 outside; worst -1.46 % (-1.23 ps) at 214 ps, 2.07 fF, 29.3 % of its bound | met |
| sense | NOR2xp33_ASAP7_75t_R wc_1y A->Y: 40 reference edges, 0 whose output edge is not the one the file claims | met |
| sense | NOR2xp33_ASAP7_75t_R wc_1y B->Y: 40 reference edges, 0 whose output edge is not the one the file claims | met |
| pin | NOR2xp33_ASAP7_75t_R A rise_capacitance wc_1y: 20 reference runs, worst 0.743 % (Liberty 0.3134 fF, reference 0.3111 fF) | met |
| pin | NOR2xp33_ASAP7_75t_R A fall_capacitance wc_1y: 20 reference runs, worst -2.91 % (Liberty 0.3135 fF, reference 0.3229 fF) | met |
| pin | NOR2xp33_ASAP7_75t_R B rise_capacitance wc_1y: 20 reference runs, worst 0.0165 % (Liberty 0.3445 fF, reference 0.3444 fF) | met |
| pin | NOR2xp33_ASAP7_75t_R B fall_capacitance wc_1y: 20 reference runs, worst 0.0389 % (Liberty 0.3445 fF, reference 0.3444 fF) | met |
| c-arc | NOR2xp33_ASAP7_75t_R A->Y cell_rise wc_10y: 20 points (20 required), 0 outside; worst -1.28 % (-1.36 ps) at 252 ps, 0.503 fF, 25.7 % of its bound | met |
| c-arc | NOR2xp33_ASAP7_75t_R A->Y cell_fall wc_10y: 20 points (20 required), 0 outside; worst -2.93 % (-1.44 ps) at 252 ps, 0.503 fF, 58.5 % of its bound | met |
| c-arc | NOR2xp33_ASAP7_75t_R A->Y rise_transition wc_10y: 20 points (20 required), 0 outside; worst 0.693 % (0.762 ps) at 121 ps, 2.16 fF, 13.9 % of its bound | met |
| c-arc | NOR2xp33_ASAP7_75t_R A->Y fall_transition wc_10y: 20 points (20 required), 0 outside; worst -1.43 % (-0.817 ps) at 252 ps, 0.503 fF, 28.5 % of its bound | met |
| c-arc | NOR2xp33_ASAP7_75t_R B->Y cell_rise wc_10y: 20 points (20 required), 0 outside; worst -0.668 % (-0.95 ps) at 214 ps, 2.07 fF, 13.4 % of its bound | met |
| c-arc | NOR2xp33_ASAP7_75t_R B->Y cell_fall wc_10y: 20 points (20 required), 0 outside; worst -3.07 % (-2.5 ps) at 214 ps, 2.07 fF, 61.4 % of its bound | met |
| c-arc | NOR2xp33_ASAP7_75t_R B->Y rise_transition wc_10y: 20 points (20 required), 0 outside; worst 1.5 % (1.79 ps) at 214 ps, 2.07 fF, 30.1 % of its bound | met |
| c-arc | NOR2xp33_ASAP7_75t_R B->Y fall_transition wc_10y: 20 points (20 required), 0 outside; worst -1.37 % (-1.15 ps) at 214 ps, 2.07 fF, 27.5 % of its bound | met |
| sense | NOR2xp33_ASAP7_75t_R wc_10y A->Y: 40 reference edges, 0 whose output edge is not the one the file claims | met |
| sense | NOR2xp33_ASAP7_75t_R wc_10y B->Y: 40 reference edges, 0 whose output edge is not the one the file claims | met |
| pin | NOR2xp33_ASAP7_75t_R A rise_capacitance wc_10y: 20 reference runs, worst 0.761 % (Liberty 0.3059 fF, reference 0.3035 fF) | met |
| pin | NOR2xp33_ASAP7_75t_R A fall_capacitance wc_10y: 20 reference runs, worst -3.78 % (Liberty 0.3059 fF, reference 0.3179 fF) | met |
| pin | NOR2xp33_ASAP7_75t_R B rise_capacitance wc_10y: 20 reference runs, worst 0.0176 % (Liberty 0.3391 fF, reference 0.3391 fF) | met |
| pin | NOR2xp33_ASAP7_75t_R B fall_capacitance wc_10y: 20 reference runs, worst 0.175 % (Liberty 0.3391 fF, reference 0.3385 fF) | met |
| c-arc | DFFHQNx1_ASAP7_75t_R CLK->QN cell_rise fresh: 20 points (20 required), 0 outside; worst -0.951 % (-0.905 ps) at 209 ps, 2.1 fF, 19 % of its bound | met |
| c-arc | DFFHQNx1_ASAP7_75t_R CLK->QN cell_fall fresh: 20 points (20 required), 0 outside; worst -1.06 % (-1.02 ps) at 209 ps, 2.1 fF, 21.2 % of its bound | met |
| c-arc | DFFHQNx1_ASAP7_75t_R CLK->QN rise_transition fresh: 20 points (20 required), 0 outside; worst -0.456 % (-0.143 ps) at 209 ps, 2.1 fF, 7.17 % of its bound | met |
| c-arc | DFFHQNx1_ASAP7_75t_R CLK->QN fall_transition fresh: 20 points (20 required), 0 outside; worst -0.617 % (-0.192 ps) at 209 ps, 2.1 fF, 9.61 % of its bound | met |
| sense | DFFHQNx1_ASAP7_75t_R fresh CLK->QN: 40 reference edges, 0 whose output edge is not the one the file claims | met |
| pin | DFFHQNx1_ASAP7_75t_R CLK rise_capacitance fresh: 20 reference runs, worst 0.234 % (Liberty 0.4697 fF, reference 0.4686 fF) | met |
| pin | DFFHQNx1_ASAP7_75t_R CLK fall_capacitance fresh: 20 reference runs, worst 0.226 % (Liberty 0.4698 fF, reference 0.4687 fF) | met |
| pin | DFFHQNx1_ASAP7_75t_R D rise_capacitance fresh: 20 reference runs, worst 1.22 % (Liberty 0.5533 fF, reference 0.5466 fF) | met |
| pin | DFFHQNx1_ASAP7_75t_R D fall_capacitance fresh: 20 reference runs, worst 0.759 % (Liberty 0.5503 fF, reference 0.5461 fF) | met |
| c-arc | DFFHQNx1_ASAP7_75t_R CLK->QN cell_rise wc_1mo: 20 points (20 required), 0 outside; worst -0.996 % (-1.04 ps) at 209 ps, 2.1 fF, 19.9 % of its bound | met |
| c-arc | DFFHQNx1_ASAP7_75t_R CLK->QN cell_fall wc_1mo: 20 points (20 required), 0 outside; worst -1.18 % (-1.22 ps) at 209 ps, 2.1 fF, 23.6 % of its bound | met |
| c-arc | DFFHQNx1_ASAP7_75t_R CLK->QN rise_transition wc_1mo: 20 points (20 required), 0 outside; worst -0.465 % (-0.171 ps) at 209 ps, 2.1 fF, 8.54 % of its bound | met |
| c-arc | DFFHQNx1_ASAP7_75t_R CLK->QN fall_transition wc_1mo: 20 points (20 required), 0 outside; worst -0.685 % (-0.233 ps) at 209 ps, 2.1 fF, 11.7 % of its bound | met |
| sense | DFFHQNx1_ASAP7_75t_R wc_1mo CLK->QN: 40 reference edges, 0 whose output edge is not the one the file claims | met |
| pin | DFFHQNx1_ASAP7_75t_R CLK rise_capacitance wc_1mo: 20 reference runs, worst 0.243 % (Liberty 0.4618 fF, reference 0.4606 fF) | met |
| pin | DFFHQNx1_ASAP7_75t_R CLK fall_capacitance wc_1mo: 20 reference runs, worst 0.232 % (Liberty 0.4618 fF, reference 0.4607 fF) | met |
| pin | DFFHQNx1_ASAP7_75t_R D rise_capacitance wc_1mo: 20 reference runs, worst 1.28 % (Liberty 0.5368 fF, reference 0.53 fF) | met |
| pin | DFFHQNx1_ASAP7_75t_R D fall_capacitance wc_1mo: 20 reference runs, worst 0.819 % (Liberty 0.5338 fF, reference 0.5295 fF) | met |
| c-arc | DFFHQNx1_ASAP7_75t_R CLK->QN cell_rise wc_1y: 20 points (20 required), 0 outside; worst -0.981 % (-1.09 ps) at 209 ps, 2.1 fF, 19.6 % of its bound | met |
| c-arc | DFFHQNx1_ASAP7_75t_R CLK->QN cell_fall wc_1y: 20 points (20 required), 0 outside; worst -1.21 % (-1.32 ps) at 209 ps, 2.1 fF, 24.2 % of its bound | met |
| c-arc | DFFHQNx1_ASAP7_75t_R CLK->QN rise_transition wc_1y: 20 points (20 required), 0 outside; worst -0.434 % (-0.176 ps) at 209 ps, 2.1 fF, 8.68 % of its bound | met |
| c-arc | DFFHQNx1_ASAP7_75t_R CLK->QN fall_transition wc_1y: 20 points (20 required), 0 outside; worst -0.691 % (-0.251 ps) at 209 ps, 2.1 fF, 12.6 % of its bound | met |
| sense | DFFHQNx1_ASAP7_75t_R wc_1y CLK->QN: 40 reference edges, 0 whose output edge is not the one the file claims | met |
| pin | DFFHQNx1_ASAP7_75t_R CLK rise_capacitance wc_1y: 20 reference runs, worst 0.243 % (Liberty 0.4578 fF, reference 0.4567 fF) | met |
| pin | DFFHQNx1_ASAP7_75t_R CLK fall_capacitance wc_1y: 20 reference runs, worst 0.235 % (Liberty 0.4578 fF, reference 0.4567 fF) | met |
| pin | DFFHQNx1_ASAP7_75t_R D rise_capacitance wc_1y: 20 reference runs, worst 1.31 % (Liberty 0.5285 fF, reference 0.5216 fF) | met |
| pin | DFFHQNx1_ASAP7_75t_R D fall_capacitance wc_1y: 20 reference runs, worst 0.778 % (Liberty 0.5255 fF, reference 0.5214 fF) | met |
| c-arc | DFFHQNx1_ASAP7_75t_R CLK->QN cell_rise wc_10y: 20 points (20 required), 0 outside; worst -0.927 % (-1.15 ps) at 209 ps, 2.1 fF, 18.5 % of its bound | met |
| c-arc | DFFHQNx1_ASAP7_75t_R CLK->QN cell_fall wc_10y: 20 points (20 required), 0 outside; worst -1.23 % (-1.49 ps) at 209 ps, 2.1 fF, 24.7 % of its bound | met |
| c-arc | DFFHQNx1_ASAP7_75t_R CLK->QN rise_transition wc_10y: 20 points (20 required), 0 outside; worst -0.398 % (-0.175 ps) at 24.7 ps, 1.8 fF, 7.96 % of its bound | met |
| c-arc | DFFHQNx1_ASAP7_75t_R CLK->QN fall_transition wc_10y: 20 points (20 required), 0 outside; worst -0.857 % (-0.354 ps) at 209 ps, 2.1 fF, 17.1 % of its bound | met |
| sense | DFFHQNx1_ASAP7_75t_R wc_10y CLK->QN: 40 reference edges, 0 whose output edge is not the one the file claims | met |
| pin | DFFHQNx1_ASAP7_75t_R CLK rise_capacitance wc_10y: 20 reference runs, worst 0.245 % (Liberty 0.4524 fF, reference 0.4513 fF) | met |
| pin | DFFHQNx1_ASAP7_75t_R CLK fall_capacitance wc_10y: 20 reference runs, worst 0.235 % (Liberty 0.4524 fF, reference 0.4513 fF) | met |
| pin | DFFHQNx1_ASAP7_75t_R D rise_capacitance wc_10y: 20 reference runs, worst 1.36 % (Liberty 0.5172 fF, reference 0.5103 fF) | met |
| pin | DFFHQNx1_ASAP7_75t_R D fall_capacitance wc_10y: 20 reference runs, worst 0.841 % (Liberty 0.5142 fF, reference 0.5099 fF) | met |
| c-constraint | DFFHQNx1_ASAP7_75t_R D setup_rising rise_constraint fresh: 20 points (20 required), +1 ps passes at 20, -1 ps fails at 20 | met |
| c-constraint | DFFHQNx1_ASAP7_75t_R D setup_rising fall_constraint fresh: 20 points (20 required), +1 ps passes at 20, -1 ps fails at 20 | met |
| c-constraint | DFFHQNx1_ASAP7_75t_R D hold_rising rise_constraint fresh: 20 points (20 required), +1 ps passes at 20, -1 ps fails at 20 | met |
| c-constraint | DFFHQNx1_ASAP7_75t_R D hold_rising fall_constraint fresh: 20 points (20 required), +1 ps passes at 20, -1 ps fails at 20 | met |
| c-constraint | DFFHQNx1_ASAP7_75t_R CLK min_pulse_width rise_constraint fresh: 7 points (7 required), +1 ps passes at 7, -1 ps fails at 7 | met |
| c-constraint | DFFHQNx1_ASAP7_75t_R CLK min_pulse_width fall_constraint fresh: 7 points (7 required), +1 ps passes at 7, -1 ps fails at 7 | met |
| c-constraint | DFFHQNx1_ASAP7_75t_R D setup_rising rise_constraint wc_1mo: 20 points (20 required), +1 ps passes at 20, -1 ps fails at 20 | met |
| c-constraint | DFFHQNx1_ASAP7_75t_R D setup_rising fall_constraint wc_1mo: 20 points (20 required), +1 ps passes at 20, -1 ps fails at 20 | met |
| c-constraint | DFFHQNx1_ASAP7_75t_R D hold_rising rise_constraint wc_1mo: 20 points (20 required), +1 ps passes at 20, -1 ps fails at 20 | met |
| c-constraint | DFFHQNx1_ASAP7_75t_R D hold_rising fall_constraint wc_1mo: 20 points (20 required), +1 ps passes at 20, -1 ps fails at 20 | met |
| c-constraint | DFFHQNx1_ASAP7_75t_R CLK min_pulse_width rise_constraint wc_1mo: 7 points (7 required), +1 ps passes at 7, -1 ps fails at 7 | met |
| c-constraint | DFFHQNx1_ASAP7_75t_R CLK min_pulse_width fall_constraint wc_1mo: 7 points (7 required), +1 ps passes at 7, -1 ps fails at 7 | met |
| c-constraint | DFFHQNx1_ASAP7_75t_R D setup_rising rise_constraint wc_1y: 20 points (20 required), +1 ps passes at 20, -1 ps fails at 20 | met |
| c-constraint | DFFHQNx1_ASAP7_75t_R D setup_rising fall_constraint wc_1y: 20 points (20 required), +1 ps passes at 20, -1 ps fails at 20 | met |
| c-constraint | DFFHQNx1_ASAP7_75t_R D hold_rising rise_constraint wc_1y: 20 points (20 required), +1 ps passes at 20, -1 ps fails at 20 | met |
| c-constraint | DFFHQNx1_ASAP7_75t_R D hold_rising fall_constraint wc_1y: 20 points (20 required), +1 ps passes at 20, -1 ps fails at 20 | met |
| c-constraint | DFFHQNx1_ASAP7_75t_R CLK min_pulse_width rise_constraint wc_1y: 7 points (7 required), +1 ps passes at 7, -1 ps fails at 7 | met |
| c-constraint | DFFHQNx1_ASAP7_75t_R CLK min_pulse_width fall_constraint wc_1y: 7 points (7 required), +1 ps passes at 7, -1 ps fails at 7 | met |
| c-constraint | DFFHQNx1_ASAP7_75t_R D setup_rising rise_constraint wc_10y: 20 points (20 required), +1 ps passes at 20, -1 ps fails at 20 | met |
| c-constraint | DFFHQNx1_ASAP7_75t_R D setup_rising fall_constraint wc_10y: 20 points (20 required), +1 ps passes at 20, -1 ps fails at 20 | met |
| c-constraint | DFFHQNx1_ASAP7_75t_R D hold_rising rise_constraint wc_10y: 20 points (20 required), +1 ps passes at 20, -1 ps fails at 20 | met |
| c-constraint | DFFHQNx1_ASAP7_75t_R D hold_rising fall_constraint wc_10y: 20 points (20 required), +1 ps passes at 20, -1 ps fails at 20 | met |
| c-constraint | DFFHQNx1_ASAP7_75t_R CLK min_pulse_width rise_constraint wc_10y: 7 points (7 required), +1 ps passes at 7, -1 ps fails at 7 | met |
| c-constraint | DFFHQNx1_ASAP7_75t_R CLK min_pulse_width fall_constraint wc_10y: 7 points (7 required), +1 ps passes at 7, -1 ps fails at 7 | met |
| d | INVx1_ASAP7_75t_R A->Y cell_rise vs shipped NLDM (49 values): median |err| 2.35 %, max 5.4 % | met |
| d | INVx1_ASAP7_75t_R A->Y cell_fall vs shipped NLDM (49 values): median |err| 2.98 %, max 23.4 % | met |
| d | INVx1_ASAP7_75t_R A->Y rise_transition vs shipped NLDM (49 values): median |err| 2.16 %, max 10.2 % | met |
| d | INVx1_ASAP7_75t_R A->Y fall_transition vs shipped NLDM (49 values): median |err| 3.99 %, max 8.63 % | met |
| d | BUFx2_ASAP7_75t_R A->Y cell_rise vs shipped NLDM (49 values): median |err| 2.97 %, max 13.9 % | met |
| d | BUFx2_ASAP7_75t_R A->Y cell_fall vs shipped NLDM (49 values): median |err| 3.33 %, max 4.94 % | met |
| d | BUFx2_ASAP7_75t_R A->Y rise_transition vs shipped NLDM (49 values): median |err| 2.07 %, max 2.98 % | met |
| d | BUFx2_ASAP7_75t_R A->Y fall_transition vs shipped NLDM (49 values): median |err| 3.69 %, max 4.27 % | met |
| d | NAND2xp33_ASAP7_75t_R A->Y cell_rise vs shipped NLDM (49 values): median |err| 2.16 %, max 5.67 % | met |
| d | NAND2xp33_ASAP7_75t_R A->Y cell_fall vs shipped NLDM (49 values): median |err| 5.12 %, max 29.4 % | met |
| d | NAND2xp33_ASAP7_75t_R A->Y rise_transition vs shipped NLDM (49 values): median |err| 2.17 %, max 9.68 % | met |
| d | NAND2xp33_ASAP7_75t_R A->Y fall_transition vs shipped NLDM (49 values): median |err| 3.43 %, max 4.6 % | met |
| d | NAND2xp33_ASAP7_75t_R B->Y cell_rise vs shipped NLDM (49 values): median |err| 2.19 %, max 5.46 % | met |
| d | NAND2xp33_ASAP7_75t_R B->Y cell_fall vs shipped NLDM (49 values): median |err| 4.31 %, max 24.1 % | met |
| d | NAND2xp33_ASAP7_75t_R B->Y rise_transition vs shipped NLDM (49 values): median |err| 2.24 %, max 10.8 % | met |
| d | NAND2xp33_ASAP7_75t_R B->Y fall_transition vs shipped NLDM (49 values): median |err| 4.05 %, max 7.54 % | met |
| d | NOR2xp33_ASAP7_75t_R A->Y cell_rise vs shipped NLDM (49 values): median |err| 1.73 %, max 5.56 % | met |
| d | NOR2xp33_ASAP7_75t_R A->Y cell_fall vs shipped NLDM (49 values): median |err| 2.97 %, max 13.8 % | met |
| d | NOR2xp33_ASAP7_75t_R A->Y rise_transition vs shipped NLDM (49 values): median |err| 2.33 %, max 5.74 % | met |
| d | NOR2xp33_ASAP7_75t_R A->Y fall_transition vs shipped NLDM (49 values): median |err| 4.08 %, max 8.25 % | met |
| d | NOR2xp33_ASAP7_75t_R B->Y cell_rise vs shipped NLDM (49 values): median |err| 2.31 %, max 4.67 % | met |
| d | NOR2xp33_ASAP7_75t_R B->Y cell_fall vs shipped NLDM (49 values): median |err| 3.7 %, max 16.4 % | met |
| d | NOR2xp33_ASAP7_75t_R B->Y rise_transition vs shipped NLDM (49 values): median |err| 2.36 %, max 7.65 % | met |
| d | NOR2xp33_ASAP7_75t_R B->Y fall_transition vs shipped NLDM (49 values): median |err| 4.08 %, max 8.33 % | met |
| d | DFFHQNx1_ASAP7_75t_R CLK->QN cell_rise vs shipped NLDM (49 values): median |err| 3.66 %, max 10.5 % | met |
| d | DFFHQNx1_ASAP7_75t_R CLK->QN cell_fall vs shipped NLDM (49 values): median |err| 5.38 %, max 11 % | met |
| d | DFFHQNx1_ASAP7_75t_R CLK->QN rise_transition vs shipped NLDM (49 values): median |err| 2.38 %, max 3.2 % | met |
| d | DFFHQNx1_ASAP7_75t_R CLK->QN fall_transition vs shipped NLDM (49 values): median |err| 4 %, max 5.06 % | met |
| tables | DFFHQNx1_ASAP7_75t_R D setup_rising rise_constraint fresh: 7x7 values on the shipped index (7x7) | met |
| tables | DFFHQNx1_ASAP7_75t_R D setup_rising fall_constraint fresh: 7x7 values on the shipped index (7x7) | met |
| tables | DFFHQNx1_ASAP7_75t_R D hold_rising rise_constraint fresh: 7x7 values on the shipped index (7x7) | met |
| tables | DFFHQNx1_ASAP7_75t_R D hold_rising fall_constraint fresh: 7x7 values on the shipped index (7x7) | met |
| tables | DFFHQNx1_ASAP7_75t_R CLK min_pulse_width rise_constraint fresh: 7x1 values on the shipped index (7) | met |
| tables | DFFHQNx1_ASAP7_75t_R CLK min_pulse_width fall_constraint fresh: 7x1 values on the shipped index (7) | met |
| d | DFFHQNx1_ASAP7_75t_R D setup_rising rise_constraint vs shipped (49 values): median |diff| / shipped CLK->Q 4.11 %, max 12.6 %; median |diff| 2.22 ps, max 9.83 ps | met |
| d | DFFHQNx1_ASAP7_75t_R D setup_rising fall_constraint vs shipped (49 values): median |diff| / shipped CLK->Q 3.26 %, max 11.2 %; median |diff| 1.69 ps, max 9.91 ps | met |
| d | DFFHQNx1_ASAP7_75t_R D hold_rising rise_constraint vs shipped (49 values): median |diff| / shipped CLK->Q 3.77 %, max 18.2 %; median |diff| 1.94 ps, max 8.39 ps | met |
| d | DFFHQNx1_ASAP7_75t_R D hold_rising fall_constraint vs shipped (49 values): median |diff| / shipped CLK->Q 1.52 %, max 8.83 %; median |diff| 0.824 ps, max 7.78 ps | met |
| d | DFFHQNx1_ASAP7_75t_R CLK min_pulse_width rise_constraint vs shipped (7 values, the larger of the kit's when-groups): median |diff| / shipped CLK->Q 2.52 %, max 4.11 %; median |diff| 1.16 ps, max 2.1 ps | met |
| d | DFFHQNx1_ASAP7_75t_R CLK min_pulse_width fall_constraint vs shipped (7 values, the larger of the kit's when-groups): median |diff| / shipped CLK->Q 1.11 %, max 1.52 %; median |diff| 0.566 ps, max 1.13 ps | met |
| tables | DFFHQNx1_ASAP7_75t_R D setup_rising rise_constraint wc_1mo: 7x7 values on the shipped index (7x7) | met |
| tables | DFFHQNx1_ASAP7_75t_R D setup_rising fall_constraint wc_1mo: 7x7 values on the shipped index (7x7) | met |
| tables | DFFHQNx1_ASAP7_75t_R D hold_rising rise_constraint wc_1mo: 7x7 values on the shipped index (7x7) | met |
| tables | DFFHQNx1_ASAP7_75t_R D hold_rising fall_constraint wc_1mo: 7x7 values on the shipped index (7x7) | met |
| tables | DFFHQNx1_ASAP7_75t_R CLK min_pulse_width rise_constraint wc_1mo: 7x1 values on the shipped index (7) | met |
| tables | DFFHQNx1_ASAP7_75t_R CLK min_pulse_width fall_constraint wc_1mo: 7x1 values on the shipped index (7) | met |
| tables | DFFHQNx1_ASAP7_75t_R D setup_rising rise_constraint wc_1y: 7x7 values on the shipped index (7x7) | met |
| tables | DFFHQNx1_ASAP7_75t_R D setup_rising fall_constraint wc_1y: 7x7 values on the shipped index (7x7) | met |
| tables | DFFHQNx1_ASAP7_75t_R D hold_rising rise_constraint wc_1y: 7x7 values on the shipped index (7x7) | met |
| tables | DFFHQNx1_ASAP7_75t_R D hold_rising fall_constraint wc_1y: 7x7 values on the shipped index (7x7) | met |
| tables | DFFHQNx1_ASAP7_75t_R CLK min_pulse_width rise_constraint wc_1y: 7x1 values on the shipped index (7) | met |
| tables | DFFHQNx1_ASAP7_75t_R CLK min_pulse_width fall_constraint wc_1y: 7x1 values on the shipped index (7) | met |
| tables | DFFHQNx1_ASAP7_75t_R D setup_rising rise_constraint wc_10y: 7x7 values on the shipped index (7x7) | met |
| tables | DFFHQNx1_ASAP7_75t_R D setup_rising fall_constraint wc_10y: 7x7 values on the shipped index (7x7) | met |
| tables | DFFHQNx1_ASAP7_75t_R D hold_rising rise_constraint wc_10y: 7x7 values on the shipped index (7x7) | met |
| tables | DFFHQNx1_ASAP7_75t_R D hold_rising fall_constraint wc_10y: 7x7 values on the shipped index (7x7) | met |
| tables | DFFHQNx1_ASAP7_75t_R CLK min_pulse_width rise_constraint wc_10y: 7x1 values on the shipped index (7) | met |
| tables | DFFHQNx1_ASAP7_75t_R CLK min_pulse_width fall_constraint wc_10y: 7x1 values on the shipped index (7) | met |
| c-path | pipeline r1/CLK->r2/D fresh (rise): OpenSTA 161.517 ps, ngspice 158.04 ps, 2.2 % | met |
| c-path | pipeline r1/CLK->r2/D wc_10y (rise): OpenSTA 237.413 ps, ngspice 232.736 ps, 2.01 % | met |
| c-period | pipeline r1->r2 failing period fresh, OpenSTA's end edge: ngspice 167.613 ps (data rise at r2/D) against OpenSTA arrival + setup 161.517 + 10.001 = 171.518 ps (rise), 2.33 % | met |
| c-period | pipeline r1->r2 failing period fresh, worst of both edges: ngspice 167.613 ps (data rise at r2/D) against OpenSTA arrival + setup 161.517 + 10.001 = 171.518 ps (rise), 2.33 % | met |
| c-period | pipeline r1->r2 failing period wc_10y, OpenSTA's end edge: ngspice 248.656 ps (data rise at r2/D) against OpenSTA arrival + setup 237.413 + 15.542 = 252.954 ps (rise), 1.73 % | met |
| c-period | pipeline r1->r2 failing period wc_10y, worst of both edges: ngspice 248.656 ps (data rise at r2/D) against OpenSTA arrival + setup 237.413 + 15.542 = 252.954 ps (rise), 1.73 % | met |
| e | l2-output on DFFHQNx1_ASAP7_75t_R fresh (values): 41 of 160 values outside, worst 41.4096 % / 153.406 ps | met |
| e | ramp-0-100 on INVx1_ASAP7_75t_R fresh (values): 27 of 120 values outside, worst -13.5838 % / -3.37126 ps | met |
| e | transition-x1.12 on INVx1_ASAP7_75t_R fresh (values): 37 of 120 values outside, worst 13.3645 % / 1.23801 ps | met |
| e | rise-fall-swapped on INVx1_ASAP7_75t_R wc_10y (values): 80 of 120 values outside, worst 130.759 % / 29.0482 ps | met |
| e | timing-sense-positive on INVx1_ASAP7_75t_R fresh (sense): 40 of 40 values outside, worst 100 % / 0 ps | met |
| e | time-unit-1ns on DFFHQNx1_ASAP7_75t_R fresh (values): 80 of 160 values outside, worst 100145 % / 137187 ps | met |
| e | cap-unit-1pf on NAND2xp33_ASAP7_75t_R fresh (values): 240 of 240 values outside, worst 100613 % / 327.2 ps | met |
| e | setup-rise-fall-swapped on DFFHQNx1_ASAP7_75t_R fresh (constraint values): 34 of 40 values outside, worst 85 % / 0 ps | met |
| e | control INVx1_ASAP7_75t_R on INVx1_ASAP7_75t_R fresh (values+sense): 0 of 160 values outside, worst -2.83992 % / -1.13337 ps | met |
| e | control BUFx2_ASAP7_75t_R on BUFx2_ASAP7_75t_R fresh (values+sense): 0 of 160 values outside, worst -1.68201 % / -1.07006 ps | met |
| e | control NAND2xp33_ASAP7_75t_R on NAND2xp33_ASAP7_75t_R fresh (values+sense): 0 of 320 values outside, worst -2.65276 % / -0.892786 ps | met |
| e | control NOR2xp33_ASAP7_75t_R on NOR2xp33_ASAP7_75t_R fresh (values+sense): 0 of 320 values outside, worst -2.97124 % / -2.39961 ps | met |
| e | control DFFHQNx1_ASAP7_75t_R on DFFHQNx1_ASAP7_75t_R fresh (values+sense): 0 of 200 values outside, worst 1.22431 % / 0.00669198 ps | met |
| m1-sweep | TT nmos_rvt: 7 of 7 curves with 141 points each (0..0.700000 V) | met |
| m1-sweep | TT nmos_lvt: 7 of 7 curves with 141 points each (0..0.700000 V) | met |
| m1-sweep | TT nmos_slvt: 7 of 7 curves with 141 points each (0..0.700000 V) | met |
| m1-sweep | TT pmos_rvt: 7 of 7 curves with 141 points each (0..0.700000 V) | met |
| m1-sweep | TT pmos_lvt: 7 of 7 curves with 141 points each (0..0.700000 V) | met |
| m1-sweep | TT pmos_slvt: 7 of 7 curves with 141 points each (0..0.700000 V) | met |
| m1-sweep | TT: one worker parsed the corner's circuit (and card) 0 time(s), loaded the OSDI 1 time(s); cache 42 hits, 0 misses | met |
| m1-sweep | TT rerun: cache 42 hits, 0 misses of 42 jobs, 0 parses, results identical: yes | met |
| m1-sweep | FF nmos_rvt: 7 of 7 curves with 155 points each (0..0.770000 V) | met |
| m1-sweep | FF nmos_lvt: 7 of 7 curves with 155 points each (0..0.770000 V) | met |
| m1-sweep | FF nmos_slvt: 7 of 7 curves with 155 points each (0..0.770000 V) | met |
| m1-sweep | FF pmos_rvt: 7 of 7 curves with 155 points each (0..0.770000 V) | met |
| m1-sweep | FF pmos_lvt: 7 of 7 curves with 155 points each (0..0.770000 V) | met |
| m1-sweep | FF pmos_slvt: 7 of 7 curves with 155 points each (0..0.770000 V) | met |
| m1-sweep | FF: one worker parsed the corner's circuit (and card) 0 time(s), loaded the OSDI 1 time(s); cache 42 hits, 0 misses | met |
| m1-sweep | FF rerun: cache 42 hits, 0 misses of 42 jobs, 0 parses, results identical: yes | met |
| m1-sweep | SS nmos_rvt: 7 of 7 curves with 127 points each (0..0.630000 V) | met |
| m1-sweep | SS nmos_lvt: 7 of 7 curves with 127 points each (0..0.630000 V) | met |
| m1-sweep | SS nmos_slvt: 7 of 7 curves with 127 points each (0..0.630000 V) | met |
| m1-sweep | SS pmos_rvt: 7 of 7 curves with 127 points each (0..0.630000 V) | met |
| m1-sweep | SS pmos_lvt: 7 of 7 curves with 127 points each (0..0.630000 V) | met |
| m1-sweep | SS pmos_slvt: 7 of 7 curves with 127 points each (0..0.630000 V) | met |
| m1-sweep | SS: one worker parsed the corner's circuit (and card) 0 time(s), loaded the OSDI 1 time(s); cache 42 hits, 0 misses | met |
| m1-sweep | SS rerun: cache 42 hits, 0 misses of 42 jobs, 0 parses, results identical: yes | met |
| m1-ionoff | nmos_rvt TT: Ion 35.39 uA, Ioff 0.01546 nA, SwE 2.289e+06; against the .op deck 0.00441 %, 6.42e-05 % | met |
| m1-ionoff | nmos_lvt TT: Ion 42.84 uA, Ioff 0.1236 nA, SwE 3.466e+05; against the .op deck 0.00504 %, 0.00033 % | met |
| m1-ionoff | nmos_slvt TT: Ion 48.58 uA, Ioff 1.232 nA, SwE 3.943e+04; against the .op deck 0.00517 %, 0.000346 % | met |
| m1-ionoff | pmos_rvt TT: Ion 31.06 uA, Ioff 0.01626 nA, SwE 1.91e+06; against the .op deck 0.00544 %, 1.36e-05 % | met |
| m1-ionoff | pmos_lvt TT: Ion 38.05 uA, Ioff 0.1634 nA, SwE 2.329e+05; against the .op deck 0.00658 %, 8.69e-06 % | met |
| m1-ionoff | pmos_slvt TT: Ion 43.82 uA, Ioff 1.719 nA, SwE 2.549e+04; against the .op deck 0.00638 %, 0.00663 % | met |
| m1-ionoff | nmos_rvt FF: Ion 56.15 uA, Ioff 0.01523 nA, SwE 3.686e+06; against the .op deck 0.00584 %, 0.000238 % | met |
| m1-ionoff | nmos_lvt FF: Ion 64.77 uA, Ioff 0.0714 nA, SwE 9.072e+05; against the .op deck 0.00582 %, 4.77e-05 % | met |
| m1-ionoff | nmos_slvt FF: Ion 71.06 uA, Ioff 0.7868 nA, SwE 9.031e+04; against the .op deck 0.00555 %, 5.04e-05 % | met |
| m1-ionoff | pmos_rvt FF: Ion 52.73 uA, Ioff 0.004889 nA, SwE 1.079e+07; against the .op deck 0.00694 %, 4.51e-07 % | met |
| m1-ionoff | pmos_lvt FF: Ion 61.43 uA, Ioff 0.06105 nA, SwE 1.006e+06; against the .op deck 0.00673 %, 3.04e-06 % | met |
| m1-ionoff | pmos_slvt FF: Ion 68.22 uA, Ioff 0.7982 nA, SwE 8.546e+04; against the .op deck 0.00594 %, 1.55e-06 % | met |
| m1-ionoff | nmos_rvt SS: Ion 20.61 uA, Ioff 0.1282 nA, SwE 1.607e+05; against the .op deck 0.000537 %, 0.000193 % | met |
| m1-ionoff | nmos_lvt SS: Ion 26.56 uA, Ioff 1.001 nA, SwE 2.654e+04; against the .op deck 0.00276 %, 0.000214 % | met |
| m1-ionoff | nmos_slvt SS: Ion 31.43 uA, Ioff 6.591 nA, SwE 4769; against the .op deck 0.00363 %, 4.49e-05 % | met |
| m1-ionoff | pmos_rvt SS: Ion 16.85 uA, Ioff 0.3927 nA, SwE 4.292e+04; against the .op deck 0.000826 %, 9.55e-06 % | met |
| m1-ionoff | pmos_lvt SS: Ion 21.71 uA, Ioff 2.524 nA, SwE 8603; against the .op deck 0.00376 %, 4.38e-06 % | met |
| m1-ionoff | pmos_slvt SS: Ion 26.06 uA, Ioff 16.03 nA, SwE 1626; against the .op deck 0.00474 %, 1.21e-05 % | met |
| m1-order | nmos TT ion_a: SLVT 4.858e-05 > LVT 4.284e-05 > R 3.539e-05 A | met |
| m1-order | nmos TT ioff_a: SLVT 1.232e-09 > LVT 1.236e-10 > R 1.546e-11 A | met |
| m1-order | nmos FF ion_a: SLVT 7.106e-05 > LVT 6.477e-05 > R 5.615e-05 A | met |
| m1-order | nmos FF ioff_a: SLVT 7.868e-10 > LVT 7.14e-11 > R 1.523e-11 A | met |
| m1-order | nmos SS ion_a: SLVT 3.143e-05 > LVT 2.656e-05 > R 2.061e-05 A | met |
| m1-order | nmos SS ioff_a: SLVT 6.591e-09 > LVT 1.001e-09 > R 1.282e-10 A | met |
| m1-order | nmos_rvt Ion: FF 5.615e-05 > TT 3.539e-05 > SS 2.061e-05 A | met |
| m1-order | nmos_lvt Ion: FF 6.477e-05 > TT 4.284e-05 > SS 2.656e-05 A | met |
| m1-order | nmos_slvt Ion: FF 7.106e-05 > TT 4.858e-05 > SS 3.143e-05 A | met |
| m1-order | pmos TT ion_a: SLVT 4.382e-05 > LVT 3.805e-05 > R 3.106e-05 A | met |
| m1-order | pmos TT ioff_a: SLVT 1.719e-09 > LVT 1.634e-10 > R 1.626e-11 A | met |
| m1-order | pmos FF ion_a: SLVT 6.822e-05 > LVT 6.143e-05 > R 5.273e-05 A | met |
| m1-order | pmos FF ioff_a: SLVT 7.982e-10 > LVT 6.105e-11 > R 4.889e-12 A | met |
| m1-order | pmos SS ion_a: SLVT 2.606e-05 > LVT 2.171e-05 > R 1.685e-05 A | met |
| m1-order | pmos SS ioff_a: SLVT 1.603e-08 > LVT 2.524e-09 > R 3.927e-10 A | met |
| m1-order | pmos_rvt Ion: FF 5.273e-05 > TT 3.106e-05 > SS 1.685e-05 A | met |
| m1-order | pmos_lvt Ion: FF 6.143e-05 > TT 3.805e-05 > SS 2.171e-05 A | met |
| m1-order | pmos_slvt Ion: FF 6.822e-05 > TT 4.382e-05 > SS 2.606e-05 A | met |
| m1-fit | nmos_rvt TT: vth_lin 301.4 mV, SS 60.42 mV/dec, DIBL 26.48 mV/V; model Vth 319.7 mV, SS 58.72 mV/dec, alpha 1.423, K 0.0001243; 485 training points, worst 1.875 % | met |
| m1-playback | nmos_rvt TT: 1000 unseen points (1000 required), worst 1.74 %; sub 348 pts worst 1.74 % median 0.567 %; near 142 pts worst 1.59 % median 0.966 %; strong 510 pts worst 1.59 % median 0.304 % | met |
| m1-fit | nmos_lvt TT: vth_lin 233.2 mV, SS 60.57 mV/dec, DIBL 26.73 mV/V; model Vth 248.1 mV, SS 57.44 mV/dec, alpha 1.361, K 0.0001006; 485 training points, worst 1.005 % | met |
| m1-playback | nmos_lvt TT: 1000 unseen points (1000 required), worst 3.4 %; sub 266 pts worst 1.99 % median 0.433 %; near 112 pts worst 3.4 % median 0.281 %; strong 622 pts worst 1.14 % median 0.3 % | met |
| m1-fit | nmos_slvt TT: vth_lin 170.9 mV, SS 60.73 mV/dec, DIBL 26.8 mV/V; model Vth 188.3 mV, SS 56.91 mV/dec, alpha 1.413, K 0.0001299; 485 training points, worst 0.6629 % | met |
| m1-playback | nmos_slvt TT: 1000 unseen points (1000 required), worst 1.25 %; sub 178 pts worst 0.702 % median 0.288 %; near 154 pts worst 0.772 % median 0.194 %; strong 668 pts worst 1.25 % median 0.243 % | met |
| m1-fit | pmos_rvt TT: vth_lin 299.2 mV, SS 60.45 mV/dec, DIBL 40.02 mV/V; model Vth 284.6 mV, SS 58.62 mV/dec, alpha 1.554, K 6.72e-05; 485 training points, worst 1.366 % | met |
| m1-playback | pmos_rvt TT: 1000 unseen points (1000 required), worst 2.78 %; sub 334 pts worst 2.48 % median 0.625 %; near 160 pts worst 2.78 % median 1.01 %; strong 506 pts worst 1.35 % median 0.446 % | met |
| m1-fit | pmos_lvt TT: vth_lin 238.7 mV, SS 60.68 mV/dec, DIBL 40.12 mV/V; model Vth 229.4 mV, SS 60.27 mV/dec, alpha 1.363, K 4.201e-05; 485 training points, worst 2.016 % | met |
| m1-playback | pmos_lvt TT: 1000 unseen points (1000 required), worst 1.53 %; sub 280 pts worst 0.867 % median 0.307 %; near 140 pts worst 1.17 % median 0.609 %; strong 580 pts worst 1.53 % median 0.528 % | met |
| m1-fit | pmos_slvt TT: vth_lin 177.2 mV, SS 61.39 mV/dec, DIBL 40.18 mV/V; model Vth 172.6 mV, SS 60.83 mV/dec, alpha 1.423, K 5.611e-05; 485 training points, worst 2.509 % | met |
| m1-playback | pmos_slvt TT: 1000 unseen points (1000 required), worst 2.45 %; sub 173 pts worst 1.47 % median 0.809 %; near 145 pts worst 1.4 % median 0.287 %; strong 682 pts worst 2.45 % median 0.536 % | met |
| m1-fit | nmos_rvt FF: vth_lin 300.1 mV, SS 55.33 mV/dec, DIBL 23.37 mV/V; model Vth 318 mV, SS 54.68 mV/dec, alpha 1.322, K 0.000108; 534 training points, worst 2.373 % | met |
| m1-playback | nmos_rvt FF: 1000 unseen points (1000 required), worst 1.95 %; sub 348 pts worst 1.95 % median 0.515 %; near 134 pts worst 1.78 % median 0.57 %; strong 518 pts worst 1.75 % median 0.454 % | met |
| m1-fit | nmos_lvt FF: vth_lin 232.5 mV, SS 55.38 mV/dec, DIBL 23.89 mV/V; model Vth 252.9 mV, SS 53.85 mV/dec, alpha 1.37, K 0.000143; 534 training points, worst 1.331 % | met |
| m1-playback | nmos_lvt FF: 1000 unseen points (1000 required), worst 2.5 %; sub 226 pts worst 2.16 % median 0.454 %; near 117 pts worst 2.5 % median 0.323 %; strong 657 pts worst 1.65 % median 0.399 % | met |
| m1-fit | nmos_slvt FF: vth_lin 170.5 mV, SS 55.57 mV/dec, DIBL 24.05 mV/V; model Vth 192.5 mV, SS 52.97 mV/dec, alpha 1.399, K 0.0001665; 534 training points, worst 1.331 % | met |
| m1-playback | nmos_slvt FF: 1000 unseen points (1000 required), worst 2.24 %; sub 160 pts worst 1.34 % median 0.399 %; near 119 pts worst 1.16 % median 0.195 %; strong 721 pts worst 2.24 % median 0.329 % | met |
| m1-fit | pmos_rvt FF: vth_lin 307.1 mV, SS 55.3 mV/dec, DIBL 38.51 mV/V; model Vth 296.8 mV, SS 53.88 mV/dec, alpha 1.442, K 5.853e-05; 534 training points, worst 5.151 % | met |
| m1-playback | pmos_rvt FF: 1000 unseen points (1000 required), worst 3.95 %; sub 344 pts worst 3.95 % median 0.642 %; near 119 pts worst 3.06 % median 0.446 %; strong 537 pts worst 1.83 % median 0.785 % | met |
| m1-fit | pmos_lvt FF: vth_lin 247.2 mV, SS 55.35 mV/dec, DIBL 39 mV/V; model Vth 241.7 mV, SS 54.24 mV/dec, alpha 1.435, K 6.655e-05; 534 training points, worst 1.713 % | met |
| m1-playback | pmos_lvt FF: 1000 unseen points (1000 required), worst 2.67 %; sub 277 pts worst 2.4 % median 0.424 %; near 118 pts worst 2.11 % median 0.722 %; strong 605 pts worst 2.67 % median 0.636 % | met |
| m1-fit | pmos_slvt FF: vth_lin 185.9 mV, SS 55.84 mV/dec, DIBL 39.17 mV/V; model Vth 190.3 mV, SS 56.34 mV/dec, alpha 1.403, K 8.485e-05; 534 training points, worst 1.421 % | met |
| m1-playback | pmos_slvt FF: 1000 unseen points (1000 required), worst 4.89 %; sub 180 pts worst 1.3 % median 0.747 %; near 128 pts worst 3.94 % median 0.63 %; strong 692 pts worst 4.89 % median 0.822 % | met |
| m1-fit | nmos_rvt SS: vth_lin 286.9 mV, SS 75.72 mV/dec, DIBL 37.5 mV/V; model Vth 303.3 mV, SS 73.06 mV/dec, alpha 1.31, K 6.104e-05; 436 training points, worst 1.011 % | met |
| m1-playback | nmos_rvt SS: 1000 unseen points (1000 required), worst 1.96 %; sub 356 pts worst 1.96 % median 0.278 %; near 174 pts worst 0.776 % median 0.221 %; strong 470 pts worst 0.941 % median 0.194 % | met |
| m1-fit | nmos_lvt SS: vth_lin 217.5 mV, SS 75.95 mV/dec, DIBL 37.29 mV/V; model Vth 236.3 mV, SS 72 mV/dec, alpha 1.353, K 7.624e-05; 436 training points, worst 0.4125 % | met |
| m1-playback | nmos_lvt SS: 1000 unseen points (1000 required), worst 0.696 %; sub 262 pts worst 0.696 % median 0.227 %; near 162 pts worst 0.525 % median 0.293 %; strong 576 pts worst 0.382 % median 0.105 % | met |
| m1-fit | nmos_slvt SS: vth_lin 154.6 mV, SS 76.36 mV/dec, DIBL 37.14 mV/V; model Vth 173.4 mV, SS 70.27 mV/dec, alpha 1.401, K 8.993e-05; 436 training points, worst 0.4114 % | met |
| m1-playback | nmos_slvt SS: 1000 unseen points (1000 required), worst 0.64 %; sub 179 pts worst 0.402 % median 0.117 %; near 164 pts worst 0.45 % median 0.0872 %; strong 657 pts worst 0.64 % median 0.0855 % | met |
| m1-fit | pmos_rvt SS: vth_lin 266.5 mV, SS 76.46 mV/dec, DIBL 54.13 mV/V; model Vth 237.3 mV, SS 73.37 mV/dec, alpha 1.54, K 3.919e-05; 436 training points, worst 0.7862 % | met |
| m1-playback | pmos_rvt SS: 1000 unseen points (1000 required), worst 1.89 %; sub 370 pts worst 1.75 % median 0.288 %; near 137 pts worst 1.89 % median 0.819 %; strong 493 pts worst 0.935 % median 0.304 % | met |
| m1-fit | pmos_lvt SS: vth_lin 204.5 mV, SS 77.41 mV/dec, DIBL 53.27 mV/V; model Vth 181.8 mV, SS 77.06 mV/dec, alpha 1.287, K 2.136e-05; 436 training points, worst 1.145 % | met |
| m1-playback | pmos_lvt SS: 1000 unseen points (1000 required), worst 1.32 %; sub 232 pts worst 0.848 % median 0.335 %; near 167 pts worst 0.998 % median 0.261 %; strong 601 pts worst 1.32 % median 0.373 % | met |
| m1-fit | pmos_slvt SS: vth_lin 142.2 mV, SS 79.18 mV/dec, DIBL 52.95 mV/V; model Vth 134.1 mV, SS 80.95 mV/dec, alpha 1.351, K 3.375e-05; 436 training points, worst 0.9648 % | met |
| m1-playback | pmos_slvt SS: 1000 unseen points (1000 required), worst 1.39 %; sub 141 pts worst 1.26 % median 0.342 %; near 160 pts worst 1.17 % median 0.474 %; strong 699 pts worst 1.39 % median 0.39 % | met |
| m1-shift-a | TT pmos_rvt, 37 mV in series with the gate: extractor 37.0062765 mV (0.017 %), fitted model's Vth 37.5042516 mV (1.36 %) | met |
| m1-shift-b | TT pmos_rvt, phig 4.8108 -> 4.7738 moves vth_lin 37.0062778 mV; that gate source against the card: worst 0.0109 % over 126 strong-inversion points | met |
| m1-celsius | playback TT with the Celsius figure passed as kelvin: 2731 of 6000 points outside 5 %, worst 475 % (caught) | met |
| m1-celsius | control: Table V 100 h recomputed at 105 C as kelvin (378.15 K), relative error -0.0144776 against tolerance 0.03 (clean) | met |
| m1-celsius | celsius-for-kelvin: Table V 100 h recomputed with 105 passed as kelvin, relative error -0.999966 against tolerance 0.03 (caught) | met |
| sens | DFFHQNx1_ASAP7_75t_R cell_rise nom_1y: 20 points (20 required), 0 outside; worst -1.94 ps on 300 ps at 5 ps / 46.08 fF, 12.9 % of its bound | met |
| sens | DFFHQNx1_ASAP7_75t_R cell_rise bc_10y: 20 points (20 required), 0 outside; worst -1.52 ps on 295 ps at 5 ps / 46.08 fF, 10.3 % of its bound | met |
| sens | DFFHQNx1_ASAP7_75t_R cell_fall nom_1y: 20 points (20 required), 0 outside; worst -0.235 ps on 62 ps at 5 ps / 1.44 fF, 7.58 % of its bound | met |
| sens | DFFHQNx1_ASAP7_75t_R cell_fall bc_10y: 20 points (20 required), 0 outside; worst -0.185 ps on 61.4 ps at 5 ps / 1.44 fF, 6.03 % of its bound | met |
| sens | DFFHQNx1_ASAP7_75t_R rise_transition nom_1y: 20 points (20 required), 0 outside; worst -0.441 ps on 29.8 ps at 20 ps / 1.44 fF, 22 % of its bound | met |
| sens | DFFHQNx1_ASAP7_75t_R rise_transition bc_10y: 20 points (20 required), 0 outside; worst -0.369 ps on 29.5 ps at 20 ps / 1.44 fF, 18.5 % of its bound | met |
| sens | DFFHQNx1_ASAP7_75t_R fall_transition nom_1y: 20 points (20 required), 0 outside; worst -0.427 ps on 29.3 ps at 160 ps / 1.44 fF, 21.3 % of its bound | met |
| sens | DFFHQNx1_ASAP7_75t_R fall_transition bc_10y: 20 points (20 required), 0 outside; worst -0.364 ps on 29.1 ps at 160 ps / 1.44 fF, 18.2 % of its bound | met |
| sens | DFFHQNx1_ASAP7_75t_R setup_rising rise_constraint nom_1y: 20 points (20 required), 0 outside; worst -0.209 ps on 13.5 ps at D 20 ps / CLK 10 ps, 10.5 % of its bound | met |
| sens | DFFHQNx1_ASAP7_75t_R setup_rising rise_constraint bc_10y: 20 points (20 required), 0 outside; worst -0.176 ps on 13.4 ps at D 20 ps / CLK 10 ps, 8.79 % of its bound | met |
| sens | DFFHQNx1_ASAP7_75t_R setup_rising fall_constraint nom_1y: 20 points (20 required), 0 outside; worst -0.228 ps on 1.29 ps at D 5 ps / CLK 10 ps, 11.4 % of its bound | met |
| sens | DFFHQNx1_ASAP7_75t_R setup_rising fall_constraint bc_10y: 20 points (20 required), 0 outside; worst -0.187 ps on 1.22 ps at D 5 ps / CLK 10 ps, 9.35 % of its bound | met |
| sens | DFFHQNx1_ASAP7_75t_R hold_rising rise_constraint nom_1y: 20 points (20 required), 0 outside; worst -0.268 ps on 0 ps at D 10 ps / CLK 40 ps, 13.4 % of its bound | met |
| sens | DFFHQNx1_ASAP7_75t_R hold_rising rise_constraint bc_10y: 20 points (20 required), 0 outside; worst -0.253 ps on 0 ps at D 10 ps / CLK 40 ps, 12.7 % of its bound | met |
| sens | DFFHQNx1_ASAP7_75t_R hold_rising fall_constraint nom_1y: 20 points (20 required), 0 outside; worst 0.398 ps on -8.23 ps at D 320 ps / CLK 160 ps, 19.9 % of its bound | met |
| sens | DFFHQNx1_ASAP7_75t_R hold_rising fall_constraint bc_10y: 20 points (20 required), 0 outside; worst 0.353 ps on -6.04 ps at D 320 ps / CLK 160 ps, 17.7 % of its bound | met |

c-arc error histogram: |error| / max(5 %, 2 ps), 2240 values:

```
0-0.1	#################################################################################################### 1655
0.1-0.2	#################################################################################################### 344
0.2-0.3	#################################################################################################### 119
0.3-0.4	############################################################################### 79
0.4-0.5	################## 18
0.5-0.6	##################### 21
0.6-0.7	#### 4
```

sens: DFFHQNx1_ASAP7_75t_R, |predicted - direct| / max(5 %, 2 ps) per table, unseen scenarios pooled (320 values):

| table | <1/10 | <2/10 | <3/10 | <4/10 | <5/10 | <6/10 | <7/10 | <8/10 | <9/10 | <10/10 | >=1 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| cell_rise | 34 | 6 | . | . | . | . | . | . | . | . | . |
| cell_fall | 40 | . | . | . | . | . | . | . | . | . | . |
| rise_transition | 20 | 19 | 1 | . | . | . | . | . | . | . | . |
| fall_transition | 37 | 2 | 1 | . | . | . | . | . | . | . | . |
| setup_rising rise_constraint | 39 | 1 | . | . | . | . | . | . | . | . | . |
| setup_rising fall_constraint | 39 | 1 | . | . | . | . | . | . | . | . | . |
| hold_rising rise_constraint | 38 | 2 | . | . | . | . | . | . | . | . | . |
| hold_rising fall_constraint | 31 | 9 | . | . | . | . | . | . | . | . | . |

Pin capacitance, fresh, Mural / shipped NLDM:

| cell | pin | rise | fall |
|---|---|---|---|
| INVx1_ASAP7_75t_R | A | 0.9922 | 0.9927 |
| BUFx2_ASAP7_75t_R | A | 0.9947 | 0.9949 |
| NAND2xp33_ASAP7_75t_R | A | 0.9873 | 0.9975 |
| NAND2xp33_ASAP7_75t_R | B | 1.023 | 1.022 |
| NOR2xp33_ASAP7_75t_R | A | 0.9997 | 0.9753 |
| NOR2xp33_ASAP7_75t_R | B | 1.022 | 1.024 |
| DFFHQNx1_ASAP7_75t_R | CLK | 0.99 | 0.9895 |
| DFFHQNx1_ASAP7_75t_R | D | 0.9901 | 0.9902 |

OpenSTA lifetime report:

```
Mural NBTI lifetime of pipeline (OpenSTA, ideal clock, clock slew 20 ps)
setup arcs in library: yes
fresh worst path delay D = arrival + setup = 179.291 ps
clock period = 1.15 x D = 206.185 ps

setup (worst max-delay reg-to-reg path; setup = library setup time at its endpoint, slack = period - D):
corner        age_s  arrival_ps   arr_+%  setup_ps      D_ps     D_+%  slack_ps  path
fresh             0     164.833     0.00    14.458   179.291     0.00    26.894  r1/CLK -> r3/D
wc_1mo      2629800     192.394    16.72    16.986   209.381    16.78    -3.196  r1/CLK -> r3/D
wc_1y      31557600     212.606    28.98    18.997   231.603    29.18   -25.418  r1/CLK -> r3/D
wc_10y    315576000     251.498    52.58    23.086   274.584    53.15   -68.399  r1/CLK -> r3/D

hold (worst min-delay reg-to-reg path at every age; hold = library hold time at its endpoint, slack = arrival - hold):
corner        age_s  arrival_ps   hold_ps  slack_ps  status    path
fresh             0     117.687    10.506   107.180  met       r2/CLK -> r3/D (fall)
wc_1mo      2629800     134.446     6.809   127.637  met       r2/CLK -> r3/D (fall)
wc_1y      31557600     146.909     4.678   142.232  met       r2/CLK -> r3/D (fall)
wc_10y    315576000     171.413     1.354   170.059  met       r2/CLK -> r3/D (fall)

worst path (fresh): r1/CLK -> r1/QN -> x2_1/B -> x2_1/Y -> x2_2/B -> x2_2/Y -> x2_4/A -> x2_4/Y -> r3/D
transistor-level check path (fresh): r1/CLK -> r2/D, arrival 161.517 ps (rise)
  at r2/D, data rise: arrival 161.517 ps + setup 10.001 ps = 171.518 ps (slack 34.667 ps)
  at r2/D, data fall: arrival 152.906 ps + setup 1.027 ps = 153.933 ps (slack 52.252 ps)
transistor-level check path (wc_10y): r1/CLK -> r2/D, arrival 237.413 ps (rise)
  at r2/D, data rise: arrival 237.413 ps + setup 15.542 ps = 252.954 ps (slack -46.769 ps)
  at r2/D, data fall: arrival 226.764 ps + setup 8.976 ps = 235.740 ps (slack -29.555 ps)

lifetime: 1.341e+06 s = 0.042 years (D reaches 1.15 x fresh between fresh and wc_1mo, interpolated in t^(1/6))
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
