* mirror_standins.spice: ideal mirrors of set gain for the mirror bench tests
.subckt mirror_nmos IN OUT S SUB
Rin IN mid 10k
Vsense mid S 0
Fout OUT S Vsense {gain_n}
.ends
.subckt mirror_pmos IN OUT S WELL SUB
Vsense S mid 0
Rin mid IN 10k
Fout S OUT Vsense {gain_p}
.ends
.subckt mirror_nmos_short IN OUT S SUB
Rin IN mid 10k
Vsense mid S 0
Fout OUT S Vsense {gain_s}
.ends
.subckt mirror_pmos_wide IN OUT OUT2 S WELL SUB
Vsense S mid 0
Rin mid IN 10k
Fout S OUT Vsense {gain_w}
Fout2 S OUT2 Vsense {gain_w2}
.ends
