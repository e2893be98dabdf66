# ----------------------------------------------------------------------------
# sizes.tcl    Quadrature oscillator sizes, written by sizing/oscillator.py
# ----------------------------------------------------------------------------
# Generated file: edit sizing/oscillator.py and run make sizing.

# Network at the typical corner: ohm and farad
dict set sizes network {
    r1   2900.02
    r2   33085.7
    r3   33085.7
    r4   2900.02
    r5a  102600
    r5b  10260
    c1   4.14171e-12
    c4   4.14171e-12
}

# rppd units: width and unit length in um, units in series
dict set sizes rppd_r1 {
    w      1
    l      10.950
    units  1
}
dict set sizes rppd_r2 {
    w      0.5
    l      15.825
    units  4
}
dict set sizes rppd_r3 {
    w      0.5
    l      15.825
    units  4
}
dict set sizes rppd_r4 {
    w      1
    l      10.950
    units  1
}
dict set sizes rppd_r5a {
    w      0.5
    l      19.695
    units  10
}
dict set sizes rppd_r5b {
    w      0.5
    l      19.695
    units  1
}

# cap_cmim units: side in um, units in parallel
dict set sizes cmim_c1 {
    side   26.220
    units  4
}
dict set sizes cmim_c4 {
    side   26.220
    units  4
}

# OTRA figures the sizing assumed: ohm, farad, hertz
dict set sizes otra_model {
    r0_min   5e+06
    r0_max   7.4e+07
    cp       8e-13
    p2       1.6e+07
    rin_min  50
    rin_max  400
}

# Loads and set point: farad, volt peak-to-peak
dict set sizes operating {
    load       1e-11
    set_point  1.25
}

# High-frequency damping: the cap_cmim Miller capacitor sets Cp (farad),
# the output stage's transconductance (siemens) and the second poles (hertz)
dict set sizes damping {
    cp     8e-13
    gm2    0.0014
    p2a    2.228e+07
    p2b    1.569e+07
    least  0.3936
}

# Amplitude control: S/V, hertz, hertz, siemens
dict set sizes amplitude_control {
    kp      0.002
    zero    15000
    ripple  400000
    gmax    0.001
}

# Ideal-OTRA study bench: start-up margin, transresistance in ohm,
# Cp in farad, start disturbance in volt
dict set sizes ideal_bench {
    k     1.05
    rm    1e9
    cp    1e-18
    kick  0.01
}

# Figures of the sizing: hertz and siemens
dict set sizes budget {
    f_least     781344
    f_greatest  1.19937e+06
    g5_least    2.44761e-06
}

proc size {block key} {
    global sizes
    return [dict get $sizes $block $key]
}
