* ----------------------------------------------------------------------------
* agc_model.spice    Behavioural peak detector, PI control and shunt
* ----------------------------------------------------------------------------

* Shunt conductance from SHUNT to MID: kp (e + 2 pi zero \int e dt), held
* between 0 and gmax, with e the detected peak of SENSE less set_point / 2.
* The conductance node reads in mS. From tfreeze on, the proportional term
* and the integrator stop, so the shunt holds its last mean value.
.subckt agc_model SENSE MID SHUNT set_point=1.25 kp=2e-3 zero=15e3 ripple=400e3
+ gmax=1e-3 tfreeze=1

* Full-wave rectifier scaled by pi / 2 to read the peak of a sine, then the ripple pole
Brect      rect      0  V = 1.5707963267948966 * abs(v(SENSE) - v(MID))
Rdetect    rect      detected  1k
Cdetect    detected  0  {1 / (6.283185307179586 * ripple * 1k)}

* Error and freeze
Berror     error     0  V = v(detected) - set_point / 2
Vfreeze    frozen    0  PWL(0 0 {tfreeze} 0 {tfreeze + 10n} 1)

* Integrator, stopped while the output is clamped and the error drives it further
Bintegral  0  integral  I = 1n * 6.283185307179586 * zero * v(error) * (1 - v(frozen)) * (1
+   - 0.25 * (1 - tanh(v(demand) / 1e-3)) * (1 - tanh(v(error) / 1e-3))
+   - 0.25 * (1 + tanh((v(demand) - gmax * 1e3) / 1e-3)) * (1 + tanh(v(error) / 1e-3)))
Cintegral  integral  0  1n
Rintegral  integral  0  1e15

* Demand and clamp, in mS
Bdemand       demand       0  V = kp * 1e3 * ((1 - v(frozen)) * v(error) + v(integral))
Bconductance  conductance  0  V = min(max(v(demand), 0), gmax * 1e3)

* Shunt
Bshunt     SHUNT  MID  I = 1e-3 * v(conductance) * (v(SHUNT) - v(MID))
.ends agc_model
