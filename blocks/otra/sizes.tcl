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

# The PMOS source unit carries 5 uA: IBIAS takes bias_units of them.
# The output devices copy the class AB replicas output_units times.
dict set sizes otra {
    source_w       16
    source_l       8
    sink_w         8
    sink_l         4
    half_source_w  8
    half_sink_w    4
    bias_units     2
    input_units    6
    gate_w         45
    gate_l         0.5
    copy_w         32
    copy_l         4
    cascode_w      24
    pair_w         20
    pair_l         1
    load_w         2
    load_l         2
    floating_n_w   2
    floating_p_w   4
    floating_l     1
    replica_n_w    4.25
    replica_p_w    2.5
    output_l       0.5
    output_units   16
    miller_side    14
    divider_w      0.5
    divider_l      768
}

# ============================================================================
# Benches
# ============================================================================

dict set sizes otra_bench {
}

dict set sizes bias_bench {
}

proc size {block key} {
    global sizes
    return [dict get $sizes $block $key]
}
