* ----------------------------------------------------------------------------
* otra_model.spice    Behavioural two-pole OTRA with output clip and limit
* ----------------------------------------------------------------------------

* 1 / Rm(s) = (1/r0 + s cp)(1 + s / (2 pi p2)), referred to MID
.subckt otra_model PLUS MINUS OUT MID VDD VSS r0=5e6 cp=0.8e-12 p2=16e6 rin=200
+ margin=0.35 ilim=1 knee=0.01 gclip=0.01 gout=0.1

* Input resistance to mid-rail, currents sensed
Rplus   PLUS         plus_sense   {rin}
Vplus   plus_sense   MID          0
Rminus  MINUS        minus_sense  {rin}
Vminus  minus_sense  MID          0

* Gain node, I+ - I- into r0 and cp
Fplus   MID   gain  Vplus   1
Fminus  gain  MID   Vminus  1
Rgain   gain  MID   {r0}
Cgain   gain  MID   {cp}

* Clip a margin from each rail. The gain node is clamped by a steep soft
* limit (knee volts wide) so that it does not wind up while the output is held.
Bclip   gain  MID   I = gclip * knee * (
+   max((v(gain) - v(VDD) + margin) / knee, 0) + ln(1 + exp(-abs((v(gain) - v(VDD) + margin) / knee)))
+ - max((v(VSS) + margin - v(gain)) / knee, 0) - ln(1 + exp(-abs((v(VSS) + margin - v(gain)) / knee))))

* Second pole
Epole   pole_in  MID  gain  MID  1
Rpole   pole_in  pole 1k
Cpole   pole     MID  {1 / (6.283185307179586 * p2 * 1k)}

* Output stage of gout, its current limited to ilim
Bout    MID  OUT  I = ilim * tanh(gout * (v(pole) - v(OUT)) / ilim)
.ends otra_model
