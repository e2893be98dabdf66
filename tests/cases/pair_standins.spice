* pair_standins.spice: ideal pairs whose B gate needs vos more than A's for equal currents
.subckt pair_nmos DA DB GA GB S SUB
Ga DA S GA S 1e-2
Vshift GB gbi {vos_n}
Gb DB S gbi S 1e-2
.ends
.subckt pair_nmos_small DA DB GA GB S SUB
Ga DA S GA S 1e-2
Vshift GB gbi {vos_s}
Gb DB S gbi S 1e-2
.ends
.subckt pair_pmos DA DB GA GB S WELL SUB
Ga S DA S GA 1e-2
Vshift GB gbi {vos_p}
Gb S DB S gbi 1e-2
.ends
