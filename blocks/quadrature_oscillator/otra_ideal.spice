* ----------------------------------------------------------------------------
* otra_ideal.spice    Behavioural OTRA for the ideal oscillator bench
* ----------------------------------------------------------------------------

* Rm(s) = 1 / (1/rm + s cp), referred to MID
.subckt otra_ideal PLUS MINUS OUT MID rm=1e9 cp=1e-18 rout=1

* Input terminals held at mid-rail, currents sensed
Vplus  PLUS  MID 0
Vminus MINUS MID 0

* Transresistance, rm (I+ - I-)
Hplus  gain  half Vplus  {rm}
Hminus half  MID  Vminus {-rm}

* Single pole at 1 / (2 pi rm cp), kept on a low-impedance node
Rpole  gain  pole 1k
Cpole  pole  MID  {rm * cp / 1k}

* Output
Eout   drive MID  pole MID 1
Rout   drive OUT  {rout}
.ends otra_ideal
