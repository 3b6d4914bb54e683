* ionoff_op: independent check of Ion and Ioff, corner {{corner}}, state {{state}} (Vdd {{vdd}} V, {{temp_c}} C)
* Its own netlist: not decks/device_corner.sp, not the sweep code. One ngspice -b process per
* corner and state; the drain currents come from ngspice's own .op printout (Source Current).
* on:  |Vgs| = |Vds| = Vdd (Ion);  off: Vgs = 0, |Vds| = Vdd (Ioff). One fin, source and bulk at 0;
* the pMOS drain and gate are taken below ground by the same magnitudes.
* l = {{l}} m: the cells' L read from the kit's cell netlist, as in the sweeps (not the card's default l).
.param vdd={{vdd}} on={{on}}
.param vgate={on*vdd}
{{models}}
.temp {{temp_c}}
VDRAIN_nmos_rvt dn1 0 DC {vdd}
VGATE_nmos_rvt gn1 0 DC {vgate}
Nop_nmos_rvt dn1 gn1 0 0 nmos_rvt l={{l}} nfin=1
VDRAIN_nmos_lvt dn2 0 DC {vdd}
VGATE_nmos_lvt gn2 0 DC {vgate}
Nop_nmos_lvt dn2 gn2 0 0 nmos_lvt l={{l}} nfin=1
VDRAIN_nmos_slvt dn3 0 DC {vdd}
VGATE_nmos_slvt gn3 0 DC {vgate}
Nop_nmos_slvt dn3 gn3 0 0 nmos_slvt l={{l}} nfin=1
VDRAIN_pmos_rvt dp1 0 DC {-vdd}
VGATE_pmos_rvt gp1 0 DC {-vgate}
Nop_pmos_rvt dp1 gp1 0 0 pmos_rvt l={{l}} nfin=1
VDRAIN_pmos_lvt dp2 0 DC {-vdd}
VGATE_pmos_lvt gp2 0 DC {-vgate}
Nop_pmos_lvt dp2 gp2 0 0 pmos_lvt l={{l}} nfin=1
VDRAIN_pmos_slvt dp3 0 DC {-vdd}
VGATE_pmos_slvt gp3 0 DC {-vgate}
Nop_pmos_slvt dp3 gp3 0 0 pmos_slvt l={{l}} nfin=1
.op
.end
