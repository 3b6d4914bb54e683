# NBTI per cell and condition (issue 14)

`mural ageing` on a `make` run of the pipeline's five cells at every TT scenario (20 reference points
per table; `run/ageing/report.md`), as written:

## NBTI ageing per cell and condition (TT)

Delta_wc = [tau_wc(age) - tau_wc(fresh)] / tau_wc(fresh), tau_wc the largest value of the cell's delay tables (Rossi et al., Table III); median: over every point of every delay table. Setup/hold: median change (aged - fresh) over every point of the setup and of the hold tables. Each pMOS shifted by its own stress ratio (alpha x stressed fraction, run/stress/).

| cell | condition | scenario | Delta_wc | median | setup | hold |
|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R | WC | wc_1mo | 19 % | 17.9 % | - | - |
| INVx1_ASAP7_75t_R | WC | wc_1y | 31.6 % | 29 % | - | - |
| INVx1_ASAP7_75t_R | WC | wc_10y | 54.4 % | 46.8 % | - | - |
| INVx1_ASAP7_75t_R | Nom | nom_1mo | 12.7 % | 12 % | - | - |
| INVx1_ASAP7_75t_R | Nom | nom_1y | 20.4 % | 19.2 % | - | - |
| INVx1_ASAP7_75t_R | Nom | nom_10y | 32.8 % | 30 % | - | - |
| INVx1_ASAP7_75t_R | BC | bc_1mo | 7.8 % | 7.34 % | - | - |
| INVx1_ASAP7_75t_R | BC | bc_1y | 12.2 % | 11.6 % | - | - |
| INVx1_ASAP7_75t_R | BC | bc_10y | 18.9 % | 17.8 % | - | - |
| BUFx2_ASAP7_75t_R | WC | wc_1mo | 15.6 % | 11.7 % | - | - |
| BUFx2_ASAP7_75t_R | WC | wc_1y | 27.5 % | 19.2 % | - | - |
| BUFx2_ASAP7_75t_R | WC | wc_10y | 50.6 % | 33.3 % | - | - |
| BUFx2_ASAP7_75t_R | Nom | nom_1mo | 10 % | 7.75 % | - | - |
| BUFx2_ASAP7_75t_R | Nom | nom_1y | 16.8 % | 12.6 % | - | - |
| BUFx2_ASAP7_75t_R | Nom | nom_10y | 28.7 % | 20 % | - | - |
| BUFx2_ASAP7_75t_R | BC | bc_1mo | 5.94 % | 4.78 % | - | - |
| BUFx2_ASAP7_75t_R | BC | bc_1y | 9.61 % | 7.49 % | - | - |
| BUFx2_ASAP7_75t_R | BC | bc_10y | 15.5 % | 11.7 % | - | - |
| NAND2xp33_ASAP7_75t_R | WC | wc_1mo | 19.6 % | 17.5 % | - | - |
| NAND2xp33_ASAP7_75t_R | WC | wc_1y | 33.1 % | 28.6 % | - | - |
| NAND2xp33_ASAP7_75t_R | WC | wc_10y | 57.7 % | 47 % | - | - |
| NAND2xp33_ASAP7_75t_R | Nom | nom_1mo | 13 % | 11.8 % | - | - |
| NAND2xp33_ASAP7_75t_R | Nom | nom_1y | 21.1 % | 18.7 % | - | - |
| NAND2xp33_ASAP7_75t_R | Nom | nom_10y | 34.4 % | 29.6 % | - | - |
| NAND2xp33_ASAP7_75t_R | BC | bc_1mo | 7.95 % | 7.34 % | - | - |
| NAND2xp33_ASAP7_75t_R | BC | bc_1y | 12.5 % | 11.4 % | - | - |
| NAND2xp33_ASAP7_75t_R | BC | bc_10y | 19.5 % | 17.4 % | - | - |
| NOR2xp33_ASAP7_75t_R | WC | wc_1mo | 21.5 % | 18.8 % | - | - |
| NOR2xp33_ASAP7_75t_R | WC | wc_1y | 36 % | 30.6 % | - | - |
| NOR2xp33_ASAP7_75t_R | WC | wc_10y | 62.1 % | 50.9 % | - | - |
| NOR2xp33_ASAP7_75t_R | Nom | nom_1mo | 14.2 % | 12.6 % | - | - |
| NOR2xp33_ASAP7_75t_R | Nom | nom_1y | 23 % | 20.1 % | - | - |
| NOR2xp33_ASAP7_75t_R | Nom | nom_10y | 37.4 % | 31.7 % | - | - |
| NOR2xp33_ASAP7_75t_R | BC | bc_1mo | 8.71 % | 7.8 % | - | - |
| NOR2xp33_ASAP7_75t_R | BC | bc_1y | 13.7 % | 12.2 % | - | - |
| NOR2xp33_ASAP7_75t_R | BC | bc_10y | 21.3 % | 18.7 % | - | - |
| DFFHQNx1_ASAP7_75t_R | WC | wc_1mo | 15.4 % | 10.3 % | 1.6 ps | -0.445 ps |
| DFFHQNx1_ASAP7_75t_R | WC | wc_1y | 27 % | 17.4 % | 2.7 ps | -0.45 ps |
| DFFHQNx1_ASAP7_75t_R | WC | wc_10y | 49.1 % | 30.3 % | 4.92 ps | -0.406 ps |
| DFFHQNx1_ASAP7_75t_R | Nom | nom_1mo | 9.99 % | 6.82 % | 1.04 ps | -0.369 ps |
| DFFHQNx1_ASAP7_75t_R | Nom | nom_1y | 16.7 % | 11.1 % | 1.73 ps | -0.451 ps |
| DFFHQNx1_ASAP7_75t_R | Nom | nom_10y | 28.1 % | 18.2 % | 2.82 ps | -0.445 ps |
| DFFHQNx1_ASAP7_75t_R | BC | bc_1mo | 5.97 % | 4.16 % | 0.652 ps | -0.242 ps |
| DFFHQNx1_ASAP7_75t_R | BC | bc_1y | 9.6 % | 6.57 % | 0.992 ps | -0.363 ps |
| DFFHQNx1_ASAP7_75t_R | BC | bc_10y | 15.4 % | 10.3 % | 1.59 ps | -0.444 ps |

## dVth per pMOS class (mV, smallest..largest; count) at each condition's oldest age

| cell | scenario | fully stressed | per class |
|---|---|---|---|
| INVx1_ASAP7_75t_R | bc_10y | 64.5 | data (1): 57.5..57.5 |
| INVx1_ASAP7_75t_R | nom_10y | 101 | data (1): 89.9..89.9 |
| INVx1_ASAP7_75t_R | wc_10y | 144 | data (1): 128..128 |
| BUFx2_ASAP7_75t_R | bc_10y | 64.5 | data (3): 57.5..57.5 |
| BUFx2_ASAP7_75t_R | nom_10y | 101 | data (3): 89.9..89.9 |
| BUFx2_ASAP7_75t_R | wc_10y | 144 | data (3): 128..128 |
| NAND2xp33_ASAP7_75t_R | bc_10y | 64.5 | data (2): 57.5..57.5 |
| NAND2xp33_ASAP7_75t_R | nom_10y | 101 | data (2): 89.9..89.9 |
| NAND2xp33_ASAP7_75t_R | wc_10y | 144 | data (2): 128..128 |
| NOR2xp33_ASAP7_75t_R | bc_10y | 64.5 | data (2): 51.3..57.5 |
| NOR2xp33_ASAP7_75t_R | nom_10y | 101 | data (2): 80.2..89.9 |
| NOR2xp33_ASAP7_75t_R | wc_10y | 144 | data (2): 114..128 |
| DFFHQNx1_ASAP7_75t_R | bc_10y | 64.5 | clock (6): 51.3..57.5; data (6): 57.3..57.7 |
| DFFHQNx1_ASAP7_75t_R | nom_10y | 101 | clock (6): 80.3..90; data (6): 89.6..90.2 |
| DFFHQNx1_ASAP7_75t_R | wc_10y | 144 | clock (6): 115..128; data (6): 128..129 |

## Lifetime of the lab pipeline per condition (OpenSTA, setup-checked, 15 % guard band)

```
lifetime per ageing condition (fresh, then the condition's scenarios by age; clock period 206.185 ps):
lifetime WC: 3.253e+06 s = 0.103 years (D reaches 1.15 x fresh between wc_1mo and wc_1y, interpolated in t^(1/6))
lifetime Nom: 2.778e+07 s = 0.880 years (D reaches 1.15 x fresh between nom_1mo and nom_1y, interpolated in t^(1/6))
lifetime BC: beyond 10 years (D stays below 1.15 x fresh up to bc_10y: D +14.21 %)
```
