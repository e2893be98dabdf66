* ----------------------------------------------------------------------------
* oscillator_standins.spice    Known outputs in place of the oscillator cell
* ----------------------------------------------------------------------------

* V02 lags V01 by lag degrees, both rise from the end of the 1 us ramp as
* 1 - exp(-t / rise), V01 carries second of second harmonic, and load draws
* the supply current. The outputs are ideal sources, so the 10 pF loads
* take no supply current.
.subckt quadrature_oscillator V01 V02 VDD VSS freq=1e6 vpp=1.2 lag=86 rise=3e-6
+ second=0.02 load=33e3
.param envelope = {0.5 * vpp}
B01 V01 VSS V = v(VDD) / 2 + {envelope} * (1 - exp(-max(time - 1e-6, 0) / {rise}))
+ * (sin(6.283185307179586 * {freq} * time) + {second} * sin(12.566370614359172 * {freq} * time))
B02 V02 VSS V = v(VDD) / 2 + {envelope} * (1 - exp(-max(time - 1e-6, 0) / {rise}))
+ * sin(6.283185307179586 * {freq} * time - {lag} * 0.017453292519943295)
Rload VDD VSS {load}
.ends quadrature_oscillator
