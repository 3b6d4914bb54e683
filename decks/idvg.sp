* Id-Vgs sweep: {{model}}, nfin={{nfin}}, corner {{corner}}, |Vds|={{vds_abs}} V
* l = {{l}} m: the cells' L read from the kit's cell netlist (not the card's default l)
* gate shift source VSHIFT in series with the gate (Calimera method): V(gi)-V(g) = {{vshift}} V
{{models}}
.temp {{temp_c}}
VD d 0 DC {{vd}}
VG g 0 DC 0
VSHIFT gi g DC {{vshift}}
NM1 d gi 0 0 {{model}} l={{l}} nfin={{nfin}}
.save v(g) i(VD)
.dc VG {{vg_start}} {{vg_stop}} {{vg_step}}
.end
