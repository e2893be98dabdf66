# ----------------------------------------------------------------------------
# sizes.tcl    Sizes of the primitive test cells
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. .. primitives pattern.tcl]

# Mirrors: finger width and length in um, reference fingers, output ratio
dict set sizes mirror_nmos {
    type     nmos
    w        2.0
    l        4.0
    fingers  2
    ratio    2
    dummies  1
    pattern  ""
}
dict set sizes mirror_pmos {
    type     pmos
    w        2.0
    l        4.0
    fingers  4
    ratio    1
    dummies  1
    pattern  "DABBAD/DBAABD"
}

dict set sizes mirror_nmos_short {
    type     nmos
    w        4.0
    l        1.0
    fingers  2
    ratio    4
    dummies  2
    pattern  ""
}
dict set sizes mirror_pmos_wide {
    type     pmos
    w        8.0
    l        2.0
    fingers  2
    ratio    {1 2}
    dummies  1
    pattern  ""
}

# Resistor arrays: unit width and length in um, units of each resistor, end
# dummies, and the pattern (empty for one interdigitated row)
dict set sizes resistor_array {
    w        1.0
    l        4.5
    units    {A 2 B 8}
    dummies  1
    pattern  ""
}
dict set sizes resistor_array_narrow {
    w        0.5
    l        16.0
    units    {A 4 B 16}
    dummies  1
    pattern  ""
}
dict set sizes resistor_array_wide {
    w        2.0
    l        25.0
    units    {A 3 B 12}
    dummies  1
    pattern  ""
}

# Capacitor arrays: unit side in um, units of A and B, placement
dict set sizes capacitor_array {
    w        5.0
    l        5.0
    units    {1 4}
    pattern  "DDDDD/DDBDD/DBABD/DDBDD/DDDDD"
}
dict set sizes capacitor_array_12 {
    w        12.0
    l        12.0
    units    {2 8}
    pattern  "DDDDDDD/DBBABBD/DBBABBD/DDDDDDD"
}
dict set sizes capacitor_array_30 {
    w        30.0
    l        30.0
    units    {1 4}
    pattern  "DDDDDDD/DBBABBD/DDDDDDD"
}

# Common-centroid pairs: finger width and length in um, fingers a side
dict set sizes pair_nmos {
    type     nmos
    w        4.0
    l        2.0
    fingers  4
    dummies  1
    pattern  "DABBAD/DBAABD"
}
dict set sizes pair_nmos_small {
    type     nmos
    w        1.0
    l        0.5
    fingers  2
    dummies  1
    pattern  ""
}
dict set sizes pair_pmos {
    type     pmos
    w        10.0
    l        4.0
    fingers  8
    dummies  1
    pattern  "DABBAABBAD/DBAABBAABD"
}

# Rings: loop width, contact pitch and clearance to the enclosed cell, in um
dict set sizes ring {
    width     0.50
    pitch     0.50
    clearance 0.80
}
dict set sizes ring_mirror_pmos_wide {
    width     1.00
    pitch     0.80
    clearance 1.00
}

# The PMOS pair's rings at their least width and pitch
dict set sizes ring_pair_pmos {
    width     0.30
    pitch     0.36
    clearance 0.80
}

# Mirror benches: reference current in A
dict set sizes mirror_bench {
    iref      20e-6
}

# Capacitor bench: test frequency in Hz
dict set sizes capacitor_bench {
    frequency 1e6
}

# Resistor bench: voltage across one unit at the nominal sheet resistance, in V,
# and that sheet resistance in ohm a square
dict set sizes resistor_bench {
    vunit     0.01
    sheet     260.0
}

# Pair benches: tail current in A, gate A voltage in V, the transresistance
# in Ohm that moves gate B with the drain current difference, and the most
# that gate B may move, in V. The limit keeps the operating point away from
# a false solution, seen in one mismatch sample, in which gate B stood at
# 1e5 V and carried the difference itself.
dict set sizes pair_bench {
    itail     20e-6
    vcm_nmos  1.5
    vcm_pmos  1.2
    gain      1e7
    swing     1.0
}

# Accessors for the schematics and benches

proc size {cell key} {
    global sizes
    return [dict get $sizes $cell $key]
}

# Fingers or units of one letter of a test cell's pattern, D for its
# dummies; without a pattern, the one that the primitive builds
proc letter_count {cell letter} {
    global sizes
    set size [dict get $sizes $cell]
    set pattern [dict get $size pattern]
    if {$pattern eq "" && [dict exists $size ratio]} {
        set pattern [primitives::pattern::mirror "" [dict get $size fingers] \
            [dict get $size ratio] [dict get $size dummies]]
    } elseif {$pattern eq "" && [dict exists $size fingers]} {
        set pattern [primitives::pattern::pair "" [dict get $size fingers] [dict get $size dummies]]
    } elseif {$pattern eq ""} {
        set pattern [primitives::pattern::mirrored [dict get $size units] [dict get $size dummies]]
    }
    return [primitives::pattern::count [primitives::pattern::rows $pattern] $letter]
}

# Bench current of a resistor array: vunit across each unit at the
# nominal sheet resistance
proc unit_current {cell} {
    set ohms [expr {[size resistor_bench sheet] * [size $cell l] / [size $cell w]}]
    return [format %.4g [expr {[size resistor_bench vunit] / $ohms}]]
}
