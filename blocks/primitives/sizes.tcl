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

# Fingers of one letter of a mirror's or a pair's pattern, D for its dummies
proc fingers {cell letter} {
    global sizes
    set size [dict get $sizes $cell]
    if {[dict exists $size ratio]} {
        set pattern [primitives::pattern::mirror [dict get $size pattern] \
            [dict get $size fingers] [dict get $size ratio] [dict get $size dummies]]
    } else {
        set pattern [primitives::pattern::pair [dict get $size pattern] \
            [dict get $size fingers] [dict get $size dummies]]
    }
    return [primitives::pattern::count [primitives::pattern::rows $pattern] $letter]
}
