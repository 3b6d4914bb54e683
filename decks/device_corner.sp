* device_corner: the six devices of corner {{corner}}, one fin each, at {{temp_c}} C (the shipped header's nom_temperature)
* One circuit per corner, parsed once per worker: every curve is a job on it whose commands
* (decks/device_sweep.ctl) set every source below with `alter` and run one `dc`.
* Device X: drain source VD_X (node d_X), gate source VG_X (node g_X) and VSH_X, a DC source in
* series with the gate (Calimera's method): V(gi_X) - V(g_X) = VSH_X, 0 unless a job sets a
* shift (+ makes a pMOS weaker). Sources and bulks at 0; pMOS biased with negative voltages.
* Instances start with N (OSDI), take nfin and no W; l = {{l}} m is the cells' L, the one L every
* transistor of the kit's cell netlist carries (kit::Kit::device_length), not the card's default l
* (21 nm): the device that ages in a cell is the 20 nm one.
{{models}}
.temp {{temp_c}}
VD_nmos_rvt d_nmos_rvt 0 DC 0
VG_nmos_rvt g_nmos_rvt 0 DC 0
VSH_nmos_rvt gi_nmos_rvt g_nmos_rvt DC 0
N_nmos_rvt d_nmos_rvt gi_nmos_rvt 0 0 nmos_rvt l={{l}} nfin={{nfin}}
VD_nmos_lvt d_nmos_lvt 0 DC 0
VG_nmos_lvt g_nmos_lvt 0 DC 0
VSH_nmos_lvt gi_nmos_lvt g_nmos_lvt DC 0
N_nmos_lvt d_nmos_lvt gi_nmos_lvt 0 0 nmos_lvt l={{l}} nfin={{nfin}}
VD_nmos_slvt d_nmos_slvt 0 DC 0
VG_nmos_slvt g_nmos_slvt 0 DC 0
VSH_nmos_slvt gi_nmos_slvt g_nmos_slvt DC 0
N_nmos_slvt d_nmos_slvt gi_nmos_slvt 0 0 nmos_slvt l={{l}} nfin={{nfin}}
VD_pmos_rvt d_pmos_rvt 0 DC 0
VG_pmos_rvt g_pmos_rvt 0 DC 0
VSH_pmos_rvt gi_pmos_rvt g_pmos_rvt DC 0
N_pmos_rvt d_pmos_rvt gi_pmos_rvt 0 0 pmos_rvt l={{l}} nfin={{nfin}}
VD_pmos_lvt d_pmos_lvt 0 DC 0
VG_pmos_lvt g_pmos_lvt 0 DC 0
VSH_pmos_lvt gi_pmos_lvt g_pmos_lvt DC 0
N_pmos_lvt d_pmos_lvt gi_pmos_lvt 0 0 pmos_lvt l={{l}} nfin={{nfin}}
VD_pmos_slvt d_pmos_slvt 0 DC 0
VG_pmos_slvt g_pmos_slvt 0 DC 0
VSH_pmos_slvt gi_pmos_slvt g_pmos_slvt DC 0
N_pmos_slvt d_pmos_slvt gi_pmos_slvt 0 0 pmos_slvt l={{l}} nfin={{nfin}}
.end
