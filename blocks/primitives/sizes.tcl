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

# Rings: loop width, contact pitch and clearance to the enclosed cell, in um
dict set sizes ring {
    width     0.50
    pitch     0.50
    clearance 0.80
}

# Mirror benches: reference current in A
dict set sizes mirror_bench {
    iref      20e-6
}

# Resistor bench: voltage across one unit at the nominal sheet resistance, in V,
# and that sheet resistance in ohm a square
dict set sizes resistor_bench {
    vunit     0.01
    sheet     260.0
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

# Units of one letter of a resistor array's pattern, D for its dummies
proc unit_count {cell letter} {
    global sizes
    set size [dict get $sizes $cell]
    set pattern [dict get $size pattern]
    if {$pattern eq ""} {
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
