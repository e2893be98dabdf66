# ----------------------------------------------------------------------------
# sizes.tcl    OTRA and bias generator sizes, read by schematics and layout
# ----------------------------------------------------------------------------

# Widths and lengths in um, currents in ampere

# ============================================================================
# Bias generator
# ============================================================================

dict set sizes bias {
}

# ============================================================================
# OTRA
# ============================================================================

dict set sizes otra {
}

# ============================================================================
# Benches
# ============================================================================

# OTRA benches. IBB of the bias generator sinks from a fixed drop below
# VDD (V), as IBIAS does through the OTRA's PMOS diode. The servo that
# holds OUT at REF is a transconductance (S) behind a low pass (ohm, farad)
# of 1e9 s, open at every AC frequency of the benches. Frequencies in Hz,
# swing load in ohm and THD bound in %. The swing search takes coarse steps
# up to a rail-to-rail output, then bisects the step above the largest
# pass. Each transient runs a number of periods at a fixed step (s).
dict set sizes otra_bench {
    ibb_drop      1.0
    servo_gm      1e-3
    servo_r       1e6
    servo_c       1e3
    f_low         1
    f_test        1e6
    swing_load    20e3
    thd_limit     1.0
    coarse_steps  6
    bisect_steps  6
    periods       5
    tstep         1e-9
}

dict set sizes bias_bench {
}

proc size {block key} {
    global sizes
    return [dict get $sizes $block $key]
}
