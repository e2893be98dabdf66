.. ==========================================================================
   design_review.rst
   Design review findings, fixes and covering benches
   ==========================================================================

=============
Design Review
=============

1 Review
========

The quadrature oscillator is the two-OTRA circuit of the reference paper
"Realization of sinusoidal oscillators using operational Transresistance
Amplifier (OTRA)" (section 2.3, Fig. 5), built on the IHP SG13G2 open PDK
with a library of Magic Tcl layout primitives. Its plan was examined before
any design work, with only the requirements and the plan at hand. The review
looked for three kinds of failure: ordinary operation, limits and mode
changes, and budgets. Findings raised more than once were merged, and no
requirement was eased.

The reference values of f0, k, q and w0 C1 R1 were derived again, together
with eq. (12) from the OTRA matrix and the passive corner factors of 0.810
and 1.247, and all of them held. The area of the first reference sizing was
well under 0.1 mm2. As a result of the first review, every binding row of the
oscillator and the OTRA's stability row run each corner at both 2.7 V and
3.6 V, because the specification covers the whole supply range.

The plan was examined again after the OTRA feasibility sketch (findings 11 to
15). Finding 12 then led to a change of netlist (architecture section 3.1),
in which C1 and C4 are the feedback capacitors of the OTRAs and Cp adds to
them. With that netlist, findings 11 and 13 lose most of their force, finding
12 reduces to the damping margin at small Cp, and the OTRA's second pole must
sit near 16 MHz or above. The new netlist was examined once more (findings 16
to 20). Eq. (12), the relations of architecture section 3.2 and the DC
offsets held, and the DC point cannot latch because the loop determinant
G0 (G0 - G5) + G2 G3 stays positive. A second review of the plan added
findings 21 to 23, whose fixes are planned and not yet built. Building the
OTRA on its schematic added findings 30 to 33 (section 7).

2 Findings
==========

The findings, their failing cases and fixes, and the test or run that must
cover each one are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 16 30 8 24 18

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 1
     - Quadrature depends on which OTRA clips
     - With A linear, 7.3 to 8.3 deg. B has the larger load (57.8 against
       51.1 uA peak) and clips first. With A limiting, Rin and Cp still give
       4.35 deg against the 5 deg row.
     - high
     - Amplitude control on G5 as the baseline (architecture section 3.3),
       both OTRAs linear, w0 C1 (R1 + Rin) = 0.03, atan(w0 Cp R3) in the
       quadrature budget.
     - Amplitude-control study bench with the committed sizes and both
       OTRAs linear (quadrature 2.94 and 3.07 degrees at the typical and
       slow_hot RC products) and with B's output current limited above and
       below its peak (``tests/agc_bench.test`` agc-bench-3, -19 and -20, run
       in CI). B must deliver about 1.27 times its steady peak (79 against
       62 uA, read once outside CI), or the start-up overshoot locks the loop
       at its current limit. ``signoff run signoff/quadrature_oscillator.toml``, oscillation bench on the schematic at the nine corners at 2.7 V and 3.6 V (in ``make test``, run in CI): ``phase_error_deg`` from the
       fundamentals, 2.02 to 2.86 degrees with both OTRAs linear under the
       transistor-level control. The case with B's current limited is run on
       the study bench only.
   * - 2
     - Clipping moves the frequency out of the window
     - Clipped loop runs at up to sqrt(k) f0. The tanh model gave 1.086 MHz
       against f0 = 0.965 MHz. Cp of 20 fF gave 1.24 f0, which is 1.33 MHz
       with fast_cold passives.
     - high
     - Amplitude control keeps OTRA nodes clear of clipping, so the
       frequency returns to the project's eq. (23).
     - Amplitude-control study bench with the committed sizes: no node at
       its clip level (``tests/agc_bench.test`` agc-bench-4 and -10), and the
       frequency 0.76 % above the project's eq. (23) at the typical RC
       product (agc-bench-8) but 1.25 % above it at slow_hot's, past the 1 %
       bound (agc-bench-11, a listed miss). With the control frozen both lie
       within 0.42 % of it (agc-bench-22), so the excess comes with the
       control's ripple. All run in CI. ``signoff run signoff/quadrature_oscillator.toml``, oscillation bench on the schematic at the nine corners at 2.7 V and 3.6 V (in ``make test``, run in CI): ``frequency_mhz``
       0.789 to 1.208 MHz, 0.62 % to 1.08 % above the sizing model, with no
       OTRA node at its rail (amplitude 1.16 to 1.41 Vpp).
   * - 3
     - Start-up misses 50 us at the slow-passive corners
     - 44 us from a 10 mV disturbance became 53 to 54 us at slow_hot (RC
       times 1.235), 60 us after re-centring and 72 us from 1 mV.
     - high
     - q near 0.25 at start-up, brought back to k = 1 by the control.
       Start-up under 35 us at typical. A 100 us supply ramp at slow_hot
       outside CI, and a start-up aid if needed.
     - Amplitude-control study bench with the committed sizes: start-up
       11.0 us at the typical RC product and 15.1 us at slow_hot's, 14.8 us
       from 1 mV (``tests/agc_bench.test`` agc-bench-1, -9 and -18, run in
       CI). ``signoff run signoff/quadrature_oscillator.toml``, oscillation bench on the schematic at the nine corners at 2.7 V and 3.6 V (in ``make test``, run in CI): ``startup_us`` from the end of a 1 us supply ramp,
       6.8 to 17.5 us (slow_hot, 2.7 V). The crossings run and the 100 us
       ramp at slow_hot are pending.
   * - 4
     - Unstable high-frequency loop
     - Loop through Cp1 and Cp2 with a Q near 28 at 4.75 GHz (single pole).
       One OTRA pole at 318 MHz moves a pair to +686 +/- j868 MHz. No OTRA
       row at DC or 1 MHz sees it.
     - high
     - Binding OTRA phase margin row in both positions, binding oscillator
       damping row above 10 MHz, 0.5 ns step limit in the first
       microseconds.
     - Root analysis of the two-pole model in the sizing script: least
       damping above 10 MHz at every corner (``tests/sizing.test``
       sizing-18 to sizing-22, run in CI). ``signoff run signoff/quadrature_oscillator.toml``, oscillation bench on the schematic at the nine corners at 2.7 V and 3.6 V (in ``make test``, run in CI) holds R4 and regulates
       at every corner, so no high-frequency burst takes the amplitude, but
       it runs with a 2 ns step throughout and not the 0.5 ns step of the
       fix. The OTRA stability bench and the oscillator loop bench
       (``damping``) are pending.
   * - 5
     - No check of each OTRA's feedback loop
     - A through R2 crosses unity near 241 MHz. B through R3 with 10 pF
       crosses near 60 MHz, where an hv PMOS mirror pole may sit.
     - medium
     - Merged with finding 4 in the stability row.
     - OTRA stability bench. Pending.
   * - 6
     - Frequency budget left out R0
     - sqrt((1 + R2/R0)(1 + R3/R0)) is 4.1 % at R0 = 1 MOhm and
       R3 = 66 kOhm. R0 going from 3 to 1 MOhm over corners moves f by
       2.7 % of the 4 % left on each side.
     - medium
     - R0 of at least 5 MOhm at all corners as a design target,
       R2 = R3 = 33 kOhm, the term inside the sizing estimate.
     - Budget table of the sizing report, at R0 of 5 and 74 MOhm at every
       corner (``tests/sizing.test`` sizing-9, run in CI). The oscillation
       bench ``frequency_mhz`` is pending.
   * - 7
     - OTRA offset current sets the DC level of V02
     - 0.53 uA sigma through R3 = 66 kOhm put the worst of 40 samples near
       100 mV off mid-rail, and the clipped amplitude fell to 0.99 Vpp.
     - medium
     - R3 = 33 kOhm. Offset current becomes a measured OTRA row (three sigma
       within 0.5 uA).
     - OTRA transfer bench (``offset_current_ua``) and oscillator yield
       bench (``meets``). Pending.
   * - 8
     - Planted faults could pass, and a failed measure could read as a pass
     - A decaying run (k = 0.99) gave a start-up of 49.8 us. A fallback of 0
       passes a max-only row. The weak-tail catch needed an OTRA close to
       current starvation.
     - medium
     - Start-up measured only on a run that oscillates. Failed measures go
       into may_fail and print nothing, with no fallback values. The OTRA
       keeps 1.5 times current margin. An escaped weak tail is a listed
       miss.
     - The four fault entries (start-up margin, weak tail, open capacitor,
       missing ring) and the benches' tests. The open-capacitor entry is
       built and caught by lvs, and the missing-ring entry by the ring check, in
       the faults check of ``signoff run signoff/primitives.toml``; the
       start-up margin and weak-tail entries are pending.
   * - 9
     - Supply current had no room for the output stages
     - At fast_cold and 1.0 Vpp, two 180 uA OTRAs with class-AB drive
       reached 409 uA against 400 uA.
     - medium
     - One shared bias generator, a 160 uA OTRA target, C1 = C4 = 5 pF and
       an amplitude held by the control.
     - The fixed set point (1.25 Vpp) is held by the amplitude-control
       study bench at 2.7 V (``tests/agc_bench.test`` agc-bench-2, run in
       CI) and at 3.6 V (the same case once outside CI, 1.250 Vpp),
       and the sizing report gives B's input current at it (21.2 uA at
       fast_cold; the report is regenerated and compared in CI,
       ``tests/sizing.test`` sizing-6). The oscillation bench
       ``supply_current_ua`` is pending.
   * - 10
     - CI time budget had no margin
     - 71 transients of 64 to 75 us and about 20 min of extraction, DRC and
       LVS leave at most 34 s per transient on 2 cores.
     - medium
     - Benchmark the extracted transient before the corner benches are
       written. Yield row on its own bench, which may start from a small
       disturbance. Mismatch samples at the typical corner only.
     - CI wall time recorded at each landing, from the primitives landing
       on. The benchmark of one 60 us oscillation transient on the schematic
       and the CI time counted from it are in section 5. The benchmark of
       the extracted transient waits for the layout.
   * - 11
     - Self-compensation lowers the OTRA's second pole
     - p2 falls to p2 (Cc - Ccomp) / Cc. At Cc = 1 pF and Ccomp = 0.7 pF the
       phase margin was 14 to 17 deg against 45 deg.
     - high
     - Ccomp is no longer a lever, unless the stability bench sweeps
       Ccomp / Cc.
     - The sizing script's damping map over gm2 covers a lowered second
       pole, which is what self-compensation does (``tests/sizing.test``
       sizing-22). The design uses no self-compensation. The OTRA stability
       bench is pending.
   * - 12
     - High-frequency loop forms a second oscillator
     - Loop gain near C1 C4 / (Cp1 Cp2), 25 at 1 pF and 280 at 0.3 pF. The
       two-pole model gave a damping of -0.07 at Cc = 1 pF, and no plain Cc
       met both the damping and quadrature rows.
     - high
     - Damping element above 10 MHz found by the sizing study from the full
       model, with any remaining conflict recorded with its numbers. Reduced
       to the damping margin at small Cp by the new netlist.
     - Root analysis of the sizing script, which finds no conflict between
       the damping and quadrature rows at Cp of 0.5 to 0.8 pF and gm2 of
       1.4 mS (``tests/sizing.test`` sizing-18 to sizing-22, run in CI). The
       loop bench (``damping``) is pending.
   * - 13
     - Impedance table assumed a fixed Cp
     - The 45 deg condition sets Cp near G CL / (sqrt(2) gm2), so the Cp
       share of the quadrature error was 4.9, 9.6 and 18.8 deg at 5, 10 and
       20 pF.
     - high
     - Table removed. gm2 / CL is the trade variable, and about 830 uS at
       5 pF keeps the share under 1.5 deg.
     - The sizing report names gm2 / CL (140 /us into 10 pF, 1.4 mS) and
       the quadrature error at every corner with it (``tests/sizing.test``
       sizing-22, run in CI). The OTRA stability and impedance benches are
       pending.
   * - 14
     - Single-pole model misses a frequency shift of about 4 %
     - Second pole adds about w^2 Cc / p2 of negative conductance. The
       two-pole model gave f / f0 = 0.936 against 0.977. Centred by the
       single-pole model, slow_hot would run at 0.747 MHz.
     - medium
     - OTRA benches print the real and imaginary parts of 1 / Rm at f0, and
       both enter eq. (23) and the centring.
     - The sizing's full model takes 1 / Rm = (G0 + s Cp)(1 + s / p2), and
       the project's eqs. (23) and (24) take its real and imaginary parts at
       f0 (``tests/sizing.test`` sizing-3 and sizing-8, and the report's
       check of its G5 approximation against the full model, run in CI).
       The transistor-level comparison and the oscillation bench
       ``frequency_mhz`` are pending until the OTRA exists.
   * - 15
     - Integrating amplitude control cannot settle
     - The envelope is an integrator, so any detector lag gives
       tau s^3 + s^2 + K = 0, unstable for all gains.
     - medium
     - Proportional-integral control with anti-wind-up and a ripple pole of
       at least 160 kHz. An envelope model settled in 31 us at slow_hot.
     - Amplitude-control study bench with the PI control and its clamp:
       hunting under 2 % after the start-up budget at both RC products
       (``tests/agc_bench.test`` agc-bench-5 and -10, and ``tests/agc.test``
       for the hunting figure, run in CI). The oscillation bench
       ``startup_us`` is pending.
   * - 16
     - No control range at Cp = 1 pF with a 16 MHz second pole
     - w0^2 Cp / p2 in each OTRA drove the steady-state G5 below zero at
       fast_cold and at R0 of 10 MOhm or more with R1 = 790 Ohm.
     - high
     - R1 near 2.4 kOhm keeps the least steady-state G5 above 0.6 uS at all
       corners for R0 from 5 to 74 MOhm. The sizing checks that figure, not
       k.
     - Corner table of the sizing report: the least steady-state G5 is
       checked at R0 of 74 MOhm and every corner (``tests/sizing.test``
       sizing-10, with the bound tested just past and in both orders in
       sizing-15 and sizing-16, run in CI). The oscillation bench
       ``startup_us`` and ``phase_error_deg`` are pending.
   * - 17
     - Neither OTRA position has a DC operating point alone
     - A has no DC feedback (V01 = R0 Ios, 2.5 V at 0.5 uA and 5 MOhm). B
       has positive DC feedback through R5 (a pole at +1.5e6 /s).
     - medium
     - Stability bench measures both loop gains inside the closed oscillator
       network, with the control shunt at its steady-state value.
     - OTRA stability bench. Pending.
   * - 18
     - B's input current breaks the supply budget with a supply-following
       set point
     - B's plus input carries w0 (C4 + Cp) times the amplitude, 28.3 uA at
       fast_cold and 3.6 V, which costs about 46 uA more per OTRA.
     - medium
     - Fixed set point near 1.25 Vpp (at most 21 uA), and a lower input
       bias for A, whose inputs carry about 4 uA.
     - The fixed set point (1.25 Vpp) is held by the amplitude-control
       study bench at 2.7 V (``tests/agc_bench.test`` agc-bench-2, run in
       CI) and at 3.6 V (the same case once outside CI, 1.250 Vpp),
       and the sizing report gives B's input current at it (21.2 uA at
       fast_cold; the report is regenerated and compared in CI,
       ``tests/sizing.test`` sizing-6). The oscillation bench
       ``supply_current_ua`` is pending.
   * - 19
     - Weak-tail fault may escape the amplitude row
     - A halved tail moves the second pole to 8 to 11 MHz and the amplitude
       grows to about 1.3 Vpp. Frequency and quadrature fail, but the
       1.0 Vpp row passes.
     - low
     - None. The design is not weakened to catch the fault, and an escape is
       kept as a listed miss.
     - Weak-tail fault entry. Pending.
   * - 20
     - Pole placement cannot lift the damping at small Cp
     - A's loop is damped no better than 1 / sqrt(1 + C1 / Cp), which is
       0.26 at Cp = 0.3 pF for any second pole from 16 to 40 MHz.
     - low
     - Cp of at least 0.7 pF as a design rule. The OTRA's Cp stretch row is
       the window 0.7 to 1.5 pF instead of at most 40 fF.
     - The sizing script's damping map confirms the rule: damping of 0.37
       or more at every gm2 for Cp of 0.7 pF or more, within 5 % of
       1 / sqrt(1 + C1 / Cp) (``tests/sizing.test`` sizing-22, run in CI).
       It also finds an upper bound on Cp for each gm2. The loop bench
       (``damping``) and OTRA stability bench are pending.
   * - 21
     - Bias generator stuck at zero current on a slow cold supply ramp
     - At slow_cold (ss, -40 C, 2.7 V) with a weak start-up branch, the
       1 us ramp injects about 0.27 uA through 100 fF, but a 10 ms rise
       injects only 27 pA. The only slower run (100 us) is at slow_hot.
       OTRA benches that start from a DC solution find the wanted state.
     - high
     - Planned bias start-up bench. Supply ramped from zero over 10 ms at
       slow_cold and fast_cold, with no initial conditions or node sets,
       failing unless the bias current reaches its normal value.
     - ``bias_tb_startup`` (``signoff run signoff/otra.toml``, row
       ``bias_startup``): 1.0000 at slow_cold and fast_cold on the schematic,
       and the ``no_startup`` fault reads 2.30e-8 and 2.32e-8. Open after
       extraction until the bias layout exists.
   * - 22
     - Oscillator has no stated output load
     - With 10 pF on each output, a 16 MHz second pole into C4 falls to
       about 4.6 MHz (B) and 6 MHz (A). At Cp = 1 pF the negative
       conductance grows from about 0.7 to 2.25 uS against 1.4 (R1), 0.06
       (RinB) and 0.4 uS (R0 = 5 MOhm). Steady-state G5 is then about
       -0.4 uS, the shunt has no range and the outputs clip.
     - high
     - Planned. The oscillator specification states 10 pF on each output,
       the sizing script and the oscillation, loop, yield and stability
       benches carry it, and output buffers are added if the core cannot
       drive it.
     - The sizing report, section 4: the OTRA measured on the impedance
       bench with 10 pF (load A) and 10 pF plus C4 (load B) on OUT at every
       corner, least G5ss 0.646 uS with R1 raised to 2.90 kOhm. The OTRA's
       output stage is class AB (``make study``, output_stage: 161.6 uA
       against 219.9 uA for class A at fast_hot, 3.6 V). The oscillation,
       loop, yield and OTRA stability benches are pending.
   * - 23
     - Phase margin of a sustained oscillator is ill-defined
     - Loop gain is -1 at f0, so 0 dB is crossed at f0 (0 deg), near 1.3 f0
       (loop gain +1) and near 28 MHz (the real margin). Least margin or
       first crossing fails correct oscillators, and the first rising
       crossing prints about 180 deg.
     - medium
     - Planned. ``phase_margin_deg`` is the least margin over all 0 dB
       crossings above 2 f0 at both probes, and fails if either probe has no
       such crossing.
     - OTRA stability bench and its measurement tests. Pending.

3 Review of the Added Rules
===========================

The three rules of findings 21 to 23 were reviewed once more, by a reviewer
given only the requirements and the plan. Findings 24, 25 and 28 rest on
short ngspice runs with the kit models or behavioural elements, findings 26
and 29 on a nodal model of the circuit equations, and finding 27 on
reasoning only.
Each fix is now part of the rule in the project's description of the block
and in its pending row.

.. list-table::
   :header-rows: 1
   :widths: 4 16 30 8 24 18

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 24
     - The bias start-up bench passes a generator with no start-up circuit
     - A plain self-biased generator (PMOS 1:1 mirror, NMOS diode, four
       times wider NMOS with 10 kOhm) reached 8.45 uA at slow_cold and
       8.57 uA at fast_cold on a 10 ms ramp. Its broken-loop return ratio
       was 12.8 at 1 fA and 4.3 at 1 nA, so the kit models show no stable
       zero state and the ramp cannot tell start-up from none.
     - high
     - A planted fault removes the start-up device and must fail the bench.
       Where it cannot be made to fail, the bench becomes a DC broken-loop
       sweep from 1 fA to the normal current, whose return ratio must stay
       above 1.2 below the normal point at -40 C and 125 C.
     - ``bias_tb_startup`` and the ``no_startup`` fault, caught at
       slow_cold and fast_cold (2.30e-8 and 2.32e-8 in the faults check of
       ``signoff run signoff/otra.toml``). Without the start-up device the
       threshold-referenced bias still starts by leakage 10 to 40 ms after
       the ramp at fast_cold, and by itself at the hot corners, so the catch
       holds by a margin in time only. The broken-loop return-ratio bench is
       not built.
   * - 25
     - "Reaches its normal value" has no tolerance and no upper bound
     - A start-up path that never turns off (300 kOhm from VDD) raised the
       bias from 8.44 to 13.5 uA at slow_cold (+60 %) and from 8.57 to
       15.2 uA at fast_cold (+77 %), and still passed.
     - medium
     - The figure is the bias current 50 us after the ramp ends over the DC
       operating-point value at the same corner, within 0.95 to 1.05, on
       the bias cell with a model load, at the locked slow_cold and
       fast_cold corners with their passives.
     - ``bias_tb_startup``: ``current_ratio`` of the bias current 50 us
       after the 10 ms ramp over the DC operating-point value, within 0.95
       to 1.05 (own row ``bias_startup``), with ``tests/bias_bench.test``
       just inside and past both bounds.
   * - 26
     - The 10 pF load does nothing in an ideal-output OTRA model
     - With the ideal output of matrix (1), 10 pF leaves the least
       steady-state G5 at 1.166 uS. A two-stage model (Cc = 1 pF,
       Go = 10 uS, R0 = 5 MOhm) gave G5 of +1.69 uS without and -0.58 uS
       with the load at gm2 = 0.3 mS (p2 4.3 MHz), and moved the apparent
       Cp from 1.04 to 1.24 pF and f0 by -3.7 %.
     - high
     - The sizing script models the output stage (gm2, Co, Go), and p2 and
       Cp are measured with 10 pF and the oscillator network on the output,
       on the impedance bench too. The model needs gm2 near 0.6 mS for a
       least G5 of +1 uS and 1.1 mS for p2 of 16 MHz into 10 pF.
     - ``otra_tb_impedance`` measures Cp and p2 with R3 and load A or B on
       OUT at every corner (p2 9.8 to 19.3 MHz with load A, 6.9 to 13.3 MHz
       with load B), and the sizing script takes them as data (report,
       section 4). The stability bench is pending.
   * - 27
     - The buffer fallback, the load's return node and the current budget
       are open
     - 10 pF at 0.625 V peak and 1.2 MHz takes 47 uA peak. Two class-A
       buffers with 1.5 times margin and two 147 uA OTRAs come to 436 uA
       against 400 uA. The return node sets the power-up kick, and a
       factor of 100 in the kick moves the start-up by about 7 us at
       typical.
     - medium
     - The load returns to ground. The sizing report carries a current
       table with the load, and any buffer is measured at the loaded pins
       with rows of its own added through the pending list.
     - ``make study`` (output_stage): class AB chosen, 161.6 uA against
       219.9 uA per OTRA at fast_hot and 3.6 V. The sizing report's current
       table with the load (68.5 uA out of A at fast_cold). The OTRA's own
       supply is 136 to 185 uA on the schematic. The oscillation bench is
       pending.
   * - 28
     - The phase convention of the margin is unstated
     - With a three-pole behavioural OTRA at Cp = 0.3 pF, 180 + ph(T)
       wrapped read 354.8 deg while 180 - abs(ph(T)) read 5.2 deg, and the
       closed loop had a growing pair near 47 MHz. The continuous phase
       read 60.2 or 420.2 deg for the same loop at probe A.
     - high
     - The margin is 180 - abs(arg T), with arg T wrapped to (-180, 180]
       deg and T defined so that the closed loop goes as 1 / (1 + T), and
       it is compared with the damping of the loop bench.
     - OTRA stability bench and its measurement tests. Pending.
   * - 29
     - The sweep range is unstated, so a fast OTRA can fail with no
       crossing
     - Probe B's last crossing moved from 59 MHz (p2 16 MHz) to 121 MHz
       (32 MHz) and 230 MHz (64 MHz). A sweep that stops at 100 MHz finds
       no crossing for the better OTRAs.
     - medium
     - The sweep runs to 2 GHz at least, and the measure fails only where
       abs(T) is still above 0 dB at its end. The margin at the high
       crossing moved by 0.3 deg at most over the shunt's range in the
       review's model, so the bench states the shunt value it holds.
     - OTRA stability bench and its measurement tests. Pending.

4 Benches and Runs
==================

The benches, studies and runs named in the findings table, with their state,
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 30 36 12

   * - Bench or run
     - Configuration or location
     - File or figures
     - State
   * - oscillation
     - ``signoff/quadrature_oscillator.toml``
     - ``blocks/quadrature_oscillator/quadrature_oscillator_tb_oscillation.sch``
       (``frequency_mhz``, ``startup_us``, ``phase_error_deg``,
       ``amplitude_vpp``, ``supply_current_ua``, ``thd_percent``)
     - built, judged on the schematic
   * - loop
     - ``signoff/quadrature_oscillator.toml``
     - ``quadrature_oscillator_tb_loop.sch`` (``damping``)
     - pending
   * - yield
     - ``signoff/quadrature_oscillator.toml``
     - ``quadrature_oscillator_tb_yield.sch`` (``meets``)
     - pending
   * - start-up margin and weak tail faults
     - ``signoff/quadrature_oscillator.toml``
     - fault entries
     - pending
   * - transfer, impedance, swing
     - ``signoff/otra.toml``
     - ``blocks/otra/otra_tb_NAME.sch``
     - built, judged on the schematic
   * - stability
     - ``signoff/otra.toml``
     - ``blocks/otra/otra_tb_stability.sch`` with ``blocks/otra/stability.tcl``
     - built, judged on the schematic
   * - bias_startup and the no-start-up fault
     - ``signoff/otra.toml``
     - ``blocks/otra/bias_tb_startup.sch``
     - built, judged on the schematic
   * - OTRA studies: output stage class, own loops in both positions
     - ``make study``
     - ``blocks/otra/otra_study_output_stage.spice``,
       ``blocks/otra/otra_study_positions.spice``
     - built
   * - mirror
     - ``signoff/primitives.toml``
     - mirror bench
     - built
   * - pair, resistor, capacitor
     - ``signoff/primitives.toml``
     - ``primitives_tb_pair.sch``, ``primitives_tb_resistor.sch``,
       ``primitives_tb_capacitor.sch``
     - built
   * - open capacitor fault
     - ``signoff/primitives.toml``
     - caught by lvs on capacitor_array
     - built
   * - missing ring fault
     - ``signoff/primitives.toml``
     - caught by the ring check on pair_nmos
     - built
   * - sizing script and report
     - ``sizing/``
     - ``sizing/oscillator.py``, generated ``sizing/report.txt`` and
       ``blocks/quadrature_oscillator/sizes.tcl``
     - built
   * - ideal-OTRA study bench and waveform measurements
     - ``blocks/quadrature_oscillator/``
     - ``quadrature_oscillator_tb_ideal.sch``, ``waveform.tcl``
     - built
   * - amplitude-control and high-frequency damping studies
     - ``sizing/``, ``blocks/quadrature_oscillator/``
     - damping study in ``sizing/oscillator.py``,
       ``quadrature_oscillator_tb_agc.sch`` and ``agc.tcl``
     - built
   * - crossings run (architecture section 7)
     - outside CI
     - shortest bench of each block at the extreme crossings
     - pending
   * - CI wall time
     - each landing
     - recorded from the primitives landing on
     - starts now

5 CI Time Record
================

The CI time of each landing is recorded in the table below, from a clean
clone with an empty HOME. The 2-core figures were run with the CI processes
bound to two cores (taskset), the smallest machine that CI may get. The host
ran slower at the last landing, where ``tests/checks.test`` alone took 250 s
against about 170 s at the landing before, and there 8 cores gained little
over 2.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Landing
     - Cores
     - .ci/run wall time
     - signoff run signoff/primitives.toml
   * - primitives I (hv mirror, rings)
     - 2
     - 24 s
     - 15 s
   * - primitives I (hv mirror, rings)
     - 8
     - 14 s
     - 6 s
   * - primitives II (pair, rppd and cap_cmim arrays, three sizes each)
     - 2
     - 103 s
     - 46 s
   * - primitives II (pair, rppd and cap_cmim arrays, three sizes each)
     - 8
     - 69 s
     - 15 s
   * - sizing script, waveform measurements and ideal-OTRA study bench
     - 2
     - 161 s (of which about 10 s set up the Python packages)
     - 49 s
   * - damping and amplitude-control studies
     - 2
     - 201 s
     - 49 s (the primitives sign-off is unchanged)
   * - own layout checks (ring, latch-up, wide metal) and missing-ring fault
     - 2
     - 484 s, of which the checks' own tests take about 140 s and make checks about 120 s
     - 60 s
   * - OTRA and bias generator on the schematic, their benches and studies
     - 2
     - 780 s
     - unchanged; signoff/otra.toml's spec rows take 169 s of their own
   * - repairs: errors on bad input, figures printed for every row, own
       check mends
     - 2
     - 921 s
     - checks drc 16 s, lvs 12 s, pex 15 s, spec 52 s, faults 10 s;
       signoff/otra.toml's spec rows take 182 s
   * - repairs: errors on bad input, figures printed for every row, own
       check mends
     - 8
     - 650 to 660 s, two runs at once
     - checks drc 8 s, lvs 2 s, pex 3 s, spec 13 s, faults 11 s;
       signoff/otra.toml's spec rows take 100 s
   * - repairs: size values judged, rows without a value, one error form
       for the own checks
     - 2
     - 1057 s, at 36b9d5e
     - checks drc 20 s, lvs 21 s, pex 22 s, spec 64 s, faults 13 s;
       signoff/otra.toml's spec rows take 234 s
   * - repairs: size values judged, rows without a value, one error form
       for the own checks
     - 8
     - 1016 s at 36b9d5e, and 847 s at c3de236, which changed only this
       section
     - checks drc 19 s, lvs 3 s, pex 5 s, spec 24 s, faults 12 s;
       signoff/otra.toml's spec rows take 100 s
   * - oscillator on the schematic: R4, transistor-level amplitude
       control, oscillation bench
     - 8
     - 1215 s at f95a0ad
     - checks drc 14 s, lvs 3 s, pex 5 s, spec 20 s, faults 12 s;
       signoff/otra.toml's spec rows take 96 s, and
       signoff/quadrature_oscillator.toml's 266 s (27 transients)
   * - oscillator on the schematic: R4, transistor-level amplitude
       control, oscillation bench
     - 2
     - 1743 s at 2a37251
     - checks drc 19 s, lvs 15 s, pex 19 s, spec 58 s, faults 12 s;
       signoff/otra.toml's spec rows take 208 s, and
       signoff/quadrature_oscillator.toml's 690 s (27 transients)
   * - OTRA by position, stability bench, oscillator under 360 uA
     - 8
     - 1169 s (make test) at 1b531fc
     - checks drc 9 s, lvs 2 s, pex 4 s, spec 14 s, faults 11 s;
       signoff/otra.toml's spec rows take 160 s (both positions and the
       stability bench), and signoff/quadrature_oscillator.toml's 223 s
   * - OTRA by position, stability bench, oscillator under 360 uA
     - 2
     - 2040 s (make test) at 0ae2124
     - checks drc 17 s, lvs 14 s, pex 19 s, spec 59 s, faults 14 s;
       signoff/otra.toml's spec rows take 446 s, and
       signoff/quadrature_oscillator.toml's 738 s (27 transients)

Oscillator transient benchmark
------------------------------

One 60 us oscillation transient of the oscillator on the schematic (two
transistor-level OTRAs, the bias generator, the transistor-level amplitude
control, kit rppd and cap_cmim, 10 pF loads, a 1 us supply ramp) took 52.6 s
of wall time at typical and 3.3 V, with a 2 ns maximum step, on one core
bound by taskset while other jobs ran on the remaining cores (the deck that
``signoff run signoff/quadrature_oscillator.toml`` wrote at 1f8deed's sizes,
run again alone; 30011 time points). In the sign-off itself a run takes 45 to
80 s, the fast corners being the slowest.

The oscillator's sign-off runs 27 transients, not 18: the binding rows run
every corner at 2.7 V and 3.6 V, and the stretch distortion row, which has no
supply list, runs each corner at its own supply as well. From the benchmark,
the CI time of the oscillator on 2 cores is counted as below, before
extraction.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Runs
     - Count
     - Window
     - Time on 2 cores
   * - corner runs of the oscillation rows (built)
     - 27
     - 60 us
     - 27 x 53 s / 2 = 12 min
   * - yield samples, from a disturbance near half the set point (pending)
     - 40
     - 35 us
     - 40 x 31 s / 2 = 10 min
   * - fault runs: startup_margin at every corner and both supplies,
       weak_tail at every corner at 2.7 V (pending)
     - 27
     - 60 us for the start-up fault, 35 us for the weak tail
     - 18 x 53 s / 2 + 9 x 31 s / 2 = 10.3 min
   * - whole oscillator
     - 94
     -
     - about 32 min, on top of the 17.6 min of the last landing on 2 cores

That is about 50 min of the 60 min budget on the schematic. The landing's own
run on 2 cores (below) took 690 s for the 27 corner transients, 51 s a
transient, as the benchmark predicted. A run on the
extracted netlists that costs 1.6 times as much would pass the budget, so the
step, the windows and the distortion row's extra runs are measured again on
the extracted transient before the layout's corner runs are added.

6 Coverage Now
==============

Findings 1 to 6, 8 to 18, 20 to 27, 30, 34 to 38, 44 to 50 and 52 to 57
have coverage that is built now, and only in part. The oscillation
bench on the schematic covers findings 1 to 3, 34 to 36, 44, 46, 47 and 49 at
every corner at 2.7 V and 3.6 V in ``signoff run
signoff/quadrature_oscillator.toml``, and the transient benchmark of finding
38 is recorded in section 5. The sizing script covers findings 4, 6, 11 to
14, 16 and 20 in its model and report, now with the OTRA measured on its
schematic, and the amplitude-control study bench covers findings 1 to 3, 15
and 18; ``tests/sizing.test``, ``tests/agc_bench.test`` and ``tests/agc.test``
hold the tests named in their rows. The OTRA benches and the bias start-up
bench cover findings 21, 22 and 24 to 27 on the schematic, as their rows say.
The OTRA stability bench covers findings 4, 5, 11, 17, 23 and 30 on the
schematic, and the supply row findings 9, 18 and 37 (section 11). The
oscillator's loop and yield benches are pending. Of finding 8's four fault
entries, the open capacitor and the missing ring are built and caught, and the OTRA's own ``no_startup`` fault is caught.
The CI wall time is recorded at each landing, starting with the primitives
landing, while the benchmark of the extracted oscillator transient is still
pending. Findings 7, 19, 28, 29, 45 and 51 are covered only by
benches, studies and runs that are not yet built, or by runs made once outside
CI, and each of them stays open until its covering bench lands and passes.
Findings 40 to 43 are covered by the tests named in their rows, which run in
CI, and finding 39 by four listed misses and one passing test.

7 Findings While Building the OTRA
==================================

The OTRA and its bias generator raised the findings below while they were
built on the schematic. Each was found by a run, named in its row.

.. list-table::
   :header-rows: 1
   :widths: 4 16 30 8 24 18

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 30
     - OTRA B's own loop through C4 has almost no phase margin
     - The regulated common-gate inputs are inductive above a few MHz, and
       C4 meets INN with no series resistance. The first schematic, without
       lead networks, oscillated with 4.2 pF from OUT to INN and 10 pF on
       OUT. With the lead networks and 40 uA inputs, the loop broken at C4
       has 3.2 degrees at 41.8 MHz at typical, while A's loop through R1 and
       C1 has 45.0 degrees at 23.4 MHz. The same deck at five more corners,
       run once outside ``make study`` with an ideal bias at the bias
       generator's current of each corner, gave 2.3 to 13.9 degrees for B and
       38.9 (fast_hot) to 49.8 degrees (slow_cold) for A.
     - high
     - No fix in the OTRA within this landing. With 2.9 kOhm in series with
       C4, B's loop has 45.0 degrees like A's. That resistor changes the
       oscillator's netlist, so it is left to the oscillator's design and a
       design review of it; the sizing model would carry it as B's input
       resistance. The stability row stays pending.
     - ``make study`` (positions); the OTRA stability bench, pending.
   * - 31
     - Cp from the difference of the input currents magnifies a path mismatch
     - With R3 returning most of the drive, I(INP) - I(INN) is about 14 % of
       either current, so a difference of a few percent between the inputs'
       paths read as 794 fF on an earlier version of the OTRA, against 665 fF
       for INN's own Cp and 648 fF from a current step.
     - medium
     - cp_ff reads INN's own transresistance, solved from two analyses, one
       driving each input. It meets the step within 4 % at typical.
     - ``tests/otra_bench.test`` (otra-impedance-1, -9, -10, otra-step-4).
   * - 32
     - A constant-gm bias breaks the supply budget at the hot, fast-passive
       corners
     - A beta multiplier gave 7.07 to 13.94 uA, 1.97 times, highest at
       slow_devices_fast_passives and fast_hot, and the OTRA's current follows
       it: about 205 uA an OTRA at fast_hot.
     - high
     - A threshold-referenced rppd loop: 4.39 to 5.65 uA (1.29 times) at 5 uA
       an output. The OTRA still reads 185 uA at fast_cold, over its 160 uA
       stretch row.
     - ``bias_tb_startup`` (``current_ua`` at nine corners, own stretch row
       ``bias_current``).
   * - 33
     - The OTRA's output THD, not its headroom, limited a THD-based swing
       figure
     - The largest 1 MHz swing with THD under 1 % read 0.95 Vpp at slow_hot,
       because the loop gain of about 5.6 that R3 and Cp leave at 1 MHz does
       not suppress the class AB output's crossover distortion.
     - low
     - output_vpp is the largest swing within 2 % of the small-signal gain,
       which is the headroom that the swing row asks for (2.35 Vpp at
       slow_hot), and the THD at it is printed (1.8 % to 3.7 %). The
       oscillator's distortion row judges the oscillator's own THD.
     - ``otra_tb_swing`` and ``tests/otra_bench.test`` (otra-swing-1 to -6).

8 Findings of the Repair Runs
=============================

The repairs of the own checks, the re-run of the studies at the committed
sizes and the runs on a clean clone of main raised the findings below. Each
was found by a run or a layout case, named in its row.

.. list-table::
   :header-rows: 1
   :widths: 4 16 30 8 24 18

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 39
     - The amplitude-control study's ripple moves the frequency at the
       sizing of the measured OTRA
     - At the committed sizes the study bench runs 1.2 % (typical RC) and
       1.7 % (slow_hot RC) faster than with the control frozen, against
       0.37 % and 0.6 % at the first sizing. slow_hot lands 1.25 % above the
       project's eq. (23) and its ripple's share of THD is 1.26 %, both past
       the study's 1 % bounds. With the control frozen both RC products lie
       within 0.42 % of eq. (23).
     - medium
     - None in the study, whose control values were chosen at the first
       sizing. The transistor-level control's detector must keep the ripple
       small, or the shift is measured at every corner and carried in the
       frequency budget.
     - ``tests/agc_bench.test`` agc-bench-11 and -21 (listed misses) and
       agc-bench-22, run in CI.
   * - 40
     - Three own layout checks passed layouts that break their rules
     - An L-shaped ring with no contact on its inner east side passed the
       ring check, which counted that side with the outer east side. A tie
       whose only contact touched its diffusion from outside read 1.50 um
       to the farthest N+ instead of 25.00 um. An empty cell passed the
       latch-up and wide-metal checks with exit 0.
     - medium
     - Contacts count per edge of the ring's hole, a tie needs a contact
       inside its diffusion, and every check refuses a cell with no MOS
       gate, rppd body or MIM plate. All three exit 0 on a pass, 1 on a
       violation and 2 when they cannot run.
     - ``tests/checks.test`` and ``tests/wide_metal.test``, run in CI, each
       case written first and seen failing on the old checks.
   * - 41
     - A size value that Tcl reads but that is no number reached the
       netlist
     - With ``nmos_l 4.O`` in the bias block, ``make
       build/netlist/bias.spice`` exited 0 and wrote ``l=4.Ou``, which
       ngspice reads as l = 4 m (run on a clean clone of main at 678dfef).
       A width of -5.0 went through as well.
     - high
     - ``blocks/check_sizes.tcl`` judges every value before xschem, and
       before Magic for the layouts: a number above zero, a whole count of
       1 or more, whole dummies of 0 or more, and names the file, block,
       key and value.
     - ``tests/inputs.test`` inputs-7 to inputs-13, run in CI.
   * - 42
     - A stretch row without a value at one corner left CI green
     - signoff fails a binding row without a value at a run but only notes
       a stretch row. A copy of the primitives configuration whose capacitor
       deck printed one figure at 6 of 9 corners ended with the stretch
       row's note alone.
     - medium
     - After each ``signoff run``, ``blocks/check_report.tcl`` reads the
       report and fails on any row without a value at a run, naming the row
       and the first such run.
     - ``tests/report.test``, on the cases in ``tests/cases/reports`` and
       on the report that signoff wrote for that copy
       (``tests/fixtures/signoff_values``), run in CI.
   * - 43
     - The ring and latch-up checks printed the same word for a violation
       and for an input they could not run on
     - A missing GDS gave ``check ring CELL: fail (no input ...)`` with exit
       2, as a violation gives ``fail`` with exit 1, while the wide-metal
       check printed ``error,``.
     - low
     - All three print ``check NAME CELL: error, REASON`` with exit 2 when
       they cannot run, and ``fail`` only for a violation.
     - ``tests/checks.test`` and ``tests/wide_metal.test``, run in CI.

9 Findings of the Review of R4 and the Current Budget
=====================================================

The review of R4, the control's return and the current budget (the design
review, section 8) raised the findings below. Their covering runs are those
of the oscillator on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 16 30 8 24 18

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 34
     - R4 cut the start-up margin
     - R4 adds about w0^2 C4^2 R4 (2 uS at typical) to the steady-state G5,
       so G5 with the control off over the largest G5ss fell to 2.0 at
       slow_hot, and the growth rate to 0.065 w0.
     - medium
     - R5a + R5b sized with R4 for a growth rate of 0.1 w0 with the control
       off (112.9 kOhm), and the sizing report checks G5 with the control off
       against the largest G5ss (ratio 2.40, bound 2.0).
     - Sizing report (``tests/sizing.test``, run in CI), and the startup row
       of ``signoff run signoff/quadrature_oscillator.toml`` on the schematic,
       6.8 to 17.5 us at every corner and both supplies (in ``make test``,
       run in CI).
   * - 35
     - With R4 and an equal split of R5, node T swings and the shunt
       distorts
     - T swung 141 mV peak, and the kit NMOS's second harmonic put an
       estimated 2.2 to 2.5 % on V02.
     - medium
     - R5 split unequally, R5a 102.6 kOhm and R5b 10.26 kOhm (18.6 mV peak
       at T in the sizing), and the shunt returned to B's minus input
       (section 10).
     - The distortion row of ``signoff run signoff/quadrature_oscillator.toml``
       on the schematic, 0.55 % to 2.09 % at every corner (in ``make test``,
       run in CI).
   * - 36
     - Zero crossings misread the quadrature error, and raising R1 costs it
     - A true 2.8 degrees read 0.9 to 4.9 degrees from crossings with 3 %
       second harmonic.
     - high
     - phase_error_deg from the outputs' fundamentals, R1 kept at 2.9 kOhm.
     - ``tests/waveform.test`` (2.80 degrees read on the synthetic pair with
       3 % second harmonic, where crossings read 0.63) and
       ``tests/oscillator_bench.test`` (a stand-in pair 86 degrees apart
       reads 4.0 degrees through the bench and its post step), run in CI; the quadrature row of
       ``signoff run signoff/quadrature_oscillator.toml``, 2.02 to 2.86
       degrees. The OTRA stability row is pending.
   * - 37
     - Biasing the inputs by position would also starve A's output stage
     - Cutting A's input feeds to about 10 uA with the output tied to them
       would leave A's output near 10 uA against 72 uA of peak drive.
     - medium
     - The output stage keeps its own bias leg, and only the input feeds
       scale.
     - Pending with the supply row: the OTRA by position is not built yet.
       ``make current`` gives the split at fast_cold and 3.6 V (OTRA A
       194.7 uA, OTRA B 195.7 uA, bias 11.8 uA, control 18.1 uA).
   * - 38
     - The CI time budget does not close as planned
     - 85 transients of about 80 us at 18 to 39 s a 60 us take 17 to 37 min
       on 2 cores before extraction.
     - medium
     - A recorded benchmark sets the step and windows; yield and fault runs
       start from a disturbance with a 30 to 40 us window.
     - The benchmark and the count in section 5 (52.6 s a 60 us run at
       typical, about 32 min on 2 cores for 94 runs once the yield and fault
       runs exist), and the CI time of each landing.

10 Review of the Transistor-Level Amplitude Control
===================================================

The amplitude control at transistor level returns its shunt to B's minus
input instead of a buffered mid-rail, detects the troughs of both outputs,
takes its set point from the bias current across an rppd resistor, and drives
the shunt through a replica diode (README, section 7.2). One reviewer, given
the specification, the plan and a description of the change, ran the
oscillation bench on the schematic at 15 corner and supply points, 8 mismatch
samples at typical and 2.7 V, DC mismatch runs of the control alone, two
100 us supply ramps and a linearised shunt, and found the control regulating
at every point run, with no latch, hunting or clipping. The findings are
listed below, numbered after the project's own.

.. list-table::
   :header-rows: 1
   :widths: 4 16 30 8 24 18

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 44
     - The supply row fails on the schematic
     - 420.3 uA at fast_cold and 3.6 V, 417.4 and 402.9 uA at
       slow_devices_fast_passives at 3.6 and 2.7 V, against 400 uA. Without
       the control's 18.1 uA the total would still be 402.2 uA.
     - high
     - The OTRA's input feeds biased by position (architecture section 3.9),
       in the issue that brings the oscillator to 360 uA. The row stands in
       ``signoff/pending`` with its figures.
     - ``signoff run signoff/quadrature_oscillator.toml`` (supply row on the
       schematic, open) and ``make current``; ``tests/oscillator_current.test``
       checks the split against the total, in CI.
   * - 45
     - A 3 sigma mismatch shift of the set point takes the amplitude under
       1.0 Vpp at fast_hot and 2.7 V
     - 8 mismatch samples at typical and 2.7 V gave 1.154 to 1.361 Vpp,
       sigma 72 mV, most of it from S (sigma 24.8 mV, of which 14.8 mV with
       an ideal bias) and the PI amplifier's offset (11.3 mV). At fast_hot
       and 2.7 V (1.160 Vpp nominal) an added 92 mV on S, 3 sigma of P,
       gave 0.941 Vpp.
     - medium
     - None yet. The yield row runs at typical, where the margin is about 4
       sigma. The set point is to be taken from a current that does not
       follow the bias spread, or its devices enlarged, with the yield bench.
     - Reviewer's runs, once outside CI. The yield bench is pending; the
       case is named in the closing note of this landing.
   * - 46
     - Node T swings about twice the plan's figure, and the shunt makes half
       of the THD
     - T swings 55 to 80 mV peak-to-peak (the plan gave about 21 mV peak),
       because the return to B's minus input needs only about 72 uS of
       shunt. A linear conductance in place of the NMOS shunt at typical
       and 2.7 V gave 0.61 % THD against 1.32 %, and moved V01's mean by
       16.3 mV (the shunt's rectified current, 0.25 uA).
     - medium
     - None yet: the distortion row (3 %) is met at every corner, 2.09 % at
       most. A larger overdrive of the shunt (a narrower shunt and replica),
       a lower R5b, or half of Vds coupled onto the gate would lower it.
     - The distortion row of ``signoff run
       signoff/quadrature_oscillator.toml`` on the schematic (in CI).
   * - 47
     - The frequency margin to the window is under 10 %
     - 1.2081 MHz at fast_cold and 3.6 V, 3.4 % under 1.25 MHz, and
       0.7888 MHz at slow_hot and 2.7 V, 5.2 % above 0.75 MHz. The control's
       share, with the shunt's gate held from 40 us, is +0.12 % at typical
       and +0.16 % at fast_cold.
     - medium
     - Re-centring by about 1 % in the issue that centres the sizing on the
       bench. The corner ratio of 1.531 leaves about 4.3 % a side.
     - The frequency row of ``signoff run signoff/quadrature_oscillator.toml``
       (in CI) and the frozen-shunt runs of README, section 7.3 (once
       outside CI).
   * - 48
     - The detector's ripple lies at f0, not at 2 f0
     - The troughs are a quarter period apart, so P carries 101 mV peak at
       f0 and 20 mV at 2 f0 at typical, and the ripple pole attenuates it
       about half as much as planned.
     - low
     - The README text was corrected. THD was 1.37 % with the control
       against 1.33 % with its gate held, so no row moves.
     - Reviewer's DFT of P, once outside CI.
   * - 49
     - The control winds up during power-up
     - The hold capacitor starts at 0 V, so P is below S for about 5 us and
       the shunt's gate rises to 1.14 V above its source at typical.
     - low
     - None: the start-up was 7.3 us there and 6.8 to 17.5 us at every
       corner. The README states that the clamp guards the low side only.
     - The startup row of ``signoff run signoff/quadrature_oscillator.toml``
       (in CI).
   * - 50
     - The shunt's conductance does not follow the square root of the drive
       current
     - g went from 26 to 148 uS for 0.42 to 4.23 uA, about the 0.75 power.
     - low
     - The README text was corrected; the loop settles at every corner.
     - Reviewer's runs, once outside CI.

The reviewer found sound: the shunt's gate headroom at 2.7 V (0.29 V at
slow_cold in oscillation, and the return's current error under 40 nA up to
142 uS in a DC sweep), the DC error from MBALANCE (sigma 25.6 nA over 300
samples, 0.85 mV on V01), the clamp's level at rest over five processes and
three temperatures (drive current at most 0.15 nA), a 100 us supply ramp at
slow_hot and slow_cold at 2.7 V (start-up under 1 us after the ramp), and the
G5 relation and the values of the change. Not checked: the OTRA stability and
loop damping rows with the shunt on B's minus input, 3.6 V at four corners,
extracted netlists, a 40-sample yield run, the planted faults and a 10 ms
ramp.

11 OTRA by Position and the Stability Bench
===========================================

The OTRA's input feeds now take their current from a pin of their own,
IFEED, which the bias generator feeds from an output for each position (10 uA
a feed in A, 32 uA in B), while the input amplifiers and the class AB output
keep the IBIAS leg in both positions. The oscillator's network is a cell of
its own, ``oscillator_network``, which the OTRA stability bench places around
both OTRAs. A's own loop is damped by a 2.5 kOhm rppd in series with A's minus
input and R1 of 4.5 kOhm, B's by R4 of 3.6 kOhm, and the Miller capacitors
grew from 16 to 17 um square (README, sections 6.2, 7.2 and 8). The runs that
now cover the findings named by the OTRA and current issue are listed below.
The figures come from ``signoff sim`` runs on the schematic at b6de4fc, over
the nine corners at 2.7 V and 3.6 V, which ``make test`` repeats in CI.

.. list-table::
   :header-rows: 1
   :widths: 8 40 52

   * - Finding
     - Covering run
     - Result
   * - 4
     - Stability bench: Tian probes at both OTRA outputs inside the closed
       network, 10 kHz to 3 GHz, every 0 dB crossing above 2.5 MHz
     - least margin 48.2 degrees (A, fast_hot, 2.7 V); at every corner the
       crossings near f0 end at 1.55 MHz and each probe has one crossing
       above, at 9.2 MHz or higher (the same runs read with the measure's
       own procedures, once outside CI). The loop bench (damping) and the
       0.5 ns step limit in the first microseconds are still open.
   * - 5
     - Stability bench, both probes
     - A 48.2 to 64.7 degrees, B 50.8 to 59.1 degrees; the crossings lie at
       9.2 to 16.9 MHz (A) and 12.9 to 25.2 MHz (B)
   * - 9
     - Oscillation bench, supply row
     - 340.4 uA at fast_cold and 3.6 V, 294.2 uA at fast_hot and 3.6 V, 248.7
       uA least; ``make current`` gives the split by cell (README, section 7.3)
   * - 11
     - Stability bench; the OTRA has no self-compensation capacitor
     - as finding 5
   * - 17
     - Stability bench in the closed network, the shunt's gate held 1.04 V
       above B's REF, 1 GH inductors and node sets holding the DC point at
       mid-rail
     - every run's operating point within 2 mV of mid-rail (reviewer's runs);
       holding the gate at 0 to 1.4 V moved A by 0.25 and B by 3.8 degrees
   * - 18
     - Oscillation bench, supply row at 3.6 V, and the sizing report's
       input currents
     - B's inputs carry 21.1 uA peak at fast_cold (sizing report); the
       reviewer found B's feeds at 1.56 to 1.58 times their peak signal in
       oscillation. The supply row as for finding 9.
   * - 23
     - ``blocks/otra/stability.tcl`` and ``tests/stability.test``,
       ``tests/stability_bench.test``
     - crossings at and near f0 are left out; a probe whose gain is above
       0 dB at the sweep's end, or which crosses nowhere above 2 f0, fails
   * - 30
     - Stability bench, probe B, with R4 in series with C4
     - B 50.8 degrees least (slow_devices_fast_passives, 3.6 V); the study
       deck gives 6.1 degrees for C4 alone and 50.0 with R4 at typical
   * - 36
     - Oscillation bench, quadrature row, with the series resistor at A's
       minus input
     - 3.60 degrees at most (slow_cold, 3.6 V) with R1 = 4.5 kOhm
   * - 37
     - OTRA benches in both positions (transfer, impedance, swing), the
       supply row at every corner and both supplies, the stability row
     - the output stage keeps its IBIAS leg; A's swing 1.89 Vpp least at
       2.7 V. The weak-tail fault on B's feeds is still to be built.

The change was reviewed once by a fresh reviewer, given the specification,
the plan and a description of the change, at the design of 4680cc6 (series
resistor 3.5 kOhm, R1 = R4 = 4.3 kOhm), who ran the stability and
oscillation benches at several corners, held output currents on the stability
bench, a current kick in the oscillation transient, the OTRA benches in
position A, the bias generator's outputs and a 10 ms ramp. The findings are
listed below, numbered after the project's own.

.. list-table::
   :header-rows: 1
   :widths: 4 16 30 8 24 18

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 51
     - The phase margin falls at the output current peaks, which the
       bench's operating point does not see
     - DC currents held on both outputs of the stability bench at mid-rail:
       at fast_hot and 2.7 V, 65 uA sourced gave A 35.5 and B 36.9 degrees
       (50.9 and 52.5 idle); 65 uA sunk gave 52.5 and 49.7. A 20 uA, 5 ns
       kick at A's sourcing peak in the oscillation transient rang at 12.5
       MHz with a damping near 0.19.
     - medium
     - None yet. The stability row is judged at the quiescent point, as
       specified, and is met there. The kick fails the damping row (0.3
       above 10 MHz), which is listed as missed on the schematic. A minimum
       current in the class AB output's starved device, or more margin from
       Cp, R1 and the series resistor against the sourcing case, is left to
       the loop bench's issue.
     - Reviewer's runs, once outside CI; named in the pending reasons of
       the damping and stability rows.
   * - 52
     - The OTRA benches ran in position B only, and A's swing failed
     - With IFEED on IFA, the swing bench read 0.577 Vpp at slow_hot and
       2.7 V, because its drive of Vout / (2 R3), 18 uA peak at 1.2 Vpp,
       exceeds A's 8.5 uA feed there.
     - medium
     - The benches hold both positions, each with its own load, and A's
       swing loop is four times R3, 4.6 uA peak at 1.2 Vpp.
     - ``signoff run signoff/otra.toml`` (in CI): swing 1.89 Vpp least.
   * - 53
     - The series resistor changes the quadrature error and the frequency
     - At typical and 2.7 V, shorting the 3.5 kOhm resistor raised the
       quadrature error from 2.59 to 3.74 degrees and the frequency by
       0.93 %.
     - low
     - The README and the sizing report no longer say that it costs no
       quadrature. The model holds it as input resistance of A's minus
       input and follows the frequency.
     - Oscillation bench (in CI).
   * - 54
     - slow_hot runs 1.01 % above the sizing model
     - 0.78953 MHz against 0.7816 MHz at 2.7 V; the plan asks for a
       difference over 1 % to be explained and carried.
     - low
     - Open: the issue that centres the sizing on the bench carries the
       measured difference.
     - Oscillation bench (in CI) against the sizing report.
   * - 55
     - IFA was 3.4 % under its drawn ratio
     - IFA / IBA of 0.2405 to 0.2415 against 0.25, from the 1.25 um device.
     - low
     - Widened to 1.3 um: 0.2503 at typical (operating point, once outside
       CI); IFB / IBA is 0.795.
     - Once outside CI.
   * - 56
     - The bias start-up bench left IFA and IFB unloaded
     - Their start-up was never seen; the reviewer's own 10 ms ramp with
       all four outputs loaded gave 1.000 at slow_cold, fast_cold and
       slow_hot.
     - low
     - Every output of the bench is loaded by a PMOS diode.
     - ``signoff run signoff/otra.toml``, startup row (in CI).
   * - 57
     - The start-up margin check passed narrowly, and the swing bench passed
       a 51 % THD point
     - Control-off G5 over the greatest steady-state G5 was 2.03 against 2.0;
       A's swing passed at 51 % THD with its inputs clipping.
     - low
     - R4 is 3.6 kOhm instead of R1's value, which gives 2.15. A's swing
       drive stays inside its feed (finding 52).
     - Sizing report (``tests/sizing.test``) and the swing row.

The reviewer found sound: the sense of T on a known loop, the absence of any
0 dB crossing between each corner's 2 f0 and 2.5 MHz, the hold inductors (1 GH
and 1 TH gave the same margins), the operating points at mid-rail, A's minus
input current in oscillation (5.1 to 15.1 uA against its feed), B's feeds at
1.56 to 1.58 times their peak signal, and a hand calculation of w0^2 Rs C1 Cp (0.52 uS).
Not checked: mismatch samples of the current row, the loop bench, the held
output currents at the other five corners, layout and extraction, and the
swing at 3.6 V.
