* capacitor_standins.spice: ideal capacitor arrays of set ratio for the capacitor bench tests
* Each B is gain times its A. The plate-to-substrate capacitors stand for
* the wiring and must not move the ratio.
.subckt capacitor_array TOPA BOTA TOPB BOTB SUB
Ca TOPA BOTA 40f
Cb TOPB BOTB {gain * 40f}
Ctopa TOPA SUB 20f
Cbota BOTA SUB 30f
Ctopb TOPB SUB 50f
Cbotb BOTB SUB 70f
.ends
.subckt capacitor_array_12 TOPA BOTA TOPB BOTB SUB
Ca TOPA BOTA 440f
Cb TOPB BOTB {gain_12 * 440f}
Ctopa TOPA SUB 60f
Cbota BOTA SUB 90f
Ctopb TOPB SUB 150f
Cbotb BOTB SUB 210f
.ends
.subckt capacitor_array_30 TOPA BOTA TOPB BOTB SUB
Ca TOPA BOTA 1.36p
Cb TOPB BOTB {gain_30 * 1.36p}
Ctopa TOPA SUB 100f
Cbota BOTA SUB 150f
Ctopb TOPB SUB 250f
Cbotb BOTB SUB 350f
.ends
