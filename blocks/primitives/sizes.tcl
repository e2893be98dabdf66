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

# Mirror benches: reference current in A
dict set sizes mirror_bench {
    iref      20e-6
}

# Capacitor bench: test frequency in Hz
dict set sizes capacitor_bench {
    frequency 1e6
}

# Accessors for the schematics and benches

proc size {cell key} {
    global sizes
    return [dict get $sizes $cell $key]
}

# Fingers of one letter of a mirror's pattern, D for its dummies
proc fingers {cell letter} {
    global sizes
    set size [dict get $sizes $cell]
    set pattern [primitives::pattern::mirror [dict get $size pattern] \
        [dict get $size fingers] [dict get $size ratio] [dict get $size dummies]]
    return [primitives::pattern::count [primitives::pattern::rows $pattern] $letter]
}

# Units of one letter of a capacitor array's pattern, D for its dummies
proc cap_units {cell letter} {
    global sizes
    set rows [primitives::pattern::rows [dict get $sizes $cell pattern]]
    return [primitives::pattern::count $rows $letter]
}
