# ----------------------------------------------------------------------------
# pattern.test    Pattern strings of the primitives
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. primitives pattern.tcl]

# Rows

test pattern-rows-1 {rows split on slash and white space} -body {
    primitives::pattern::rows "DAB/DBA  ABD"
} -result {{D A B} {D B A} {A B D}}

test pattern-rows-2 {unequal rows fail} -body {
    primitives::pattern::rows "DABD/DBA"
} -returnCodes error -match glob -result "*unequal length*"

test pattern-rows-3 {a lower-case letter fails} -body {
    primitives::pattern::rows "DAbD"
} -returnCodes error -match glob -result "*other than A to Z*"

test pattern-rows-4 {an empty pattern fails} -body {
    primitives::pattern::rows " / "
} -returnCodes error -match glob -result "*holds no row*"

test pattern-rows-5 {a digit fails} -body {
    primitives::pattern::rows "DA2D"
} -returnCodes error -match glob -result "*other than A to Z*"

# Letters, counts and centroids

test pattern-letters-1 {letters leave out dummies and are sorted} -body {
    primitives::pattern::letters [primitives::pattern::rows "DCBAD/DABCD"]
} -result {A B C}

test pattern-count-1 {count over rows} -body {
    set rows [primitives::pattern::rows "DABBAD/DBAABD"]
    list [primitives::pattern::count $rows A] [primitives::pattern::count $rows B] \
        [primitives::pattern::count $rows D]
} -result {4 4 4}

test pattern-centroid-1 {centroid of letters placed in two rows} -body {
    primitives::pattern::centroid [primitives::pattern::rows "ADDD/DDDA"] A
} -result {1.5 0.5}

test pattern-centroid-2 {centroid of a missing letter fails} -body {
    primitives::pattern::centroid [primitives::pattern::rows "DABD"] C
} -returnCodes error -match glob -result "*not placed*"

# Mirrored rows

test pattern-mirrored-1 {1:2 with two reference fingers and one dummy} -body {
    primitives::pattern::mirrored {A 2 B 4} 1
} -result DBABBABD

test pattern-mirrored-2 {the letter order of the counts does not move a centroid} -body {
    set first [primitives::pattern::rows [primitives::pattern::mirrored {A 2 B 4} 0]]
    set second [primitives::pattern::rows [primitives::pattern::mirrored {B 4 A 2} 0]]
    list [primitives::pattern::centroid $first A] [primitives::pattern::centroid $second A] \
        [primitives::pattern::centroid $first B] [primitives::pattern::centroid $second B]
} -result {{2.5 0.0} {2.5 0.0} {2.5 0.0} {2.5 0.0}}

test pattern-mirrored-3 {three letters share one centroid} -body {
    set rows [primitives::pattern::rows [primitives::pattern::mirrored {A 2 B 2 C 4} 2]]
    lmap letter {A B C} {primitives::pattern::centroid $rows $letter}
} -result {{5.5 0.0} {5.5 0.0} {5.5 0.0}}

test pattern-mirrored-4 {two odd counts go to the middle in order} -body {
    primitives::pattern::mirrored {A 1 B 3} 1
} -result DBABBD

test pattern-mirrored-5 {a zero count fails} -body {
    primitives::pattern::mirrored {A 0 B 2} 1
} -returnCodes error -match glob -result "*positive integer*"

test pattern-mirrored-6 {no dummies} -body {
    primitives::pattern::mirrored {A 1 B 2} 0
} -result BAB

# Mirror pattern from fingers and ratio

test pattern-mirror-1 {given pattern is kept} -body {
    primitives::pattern::mirror "DABBAD/DBAABD" 4 1 1
} -result "DABBAD/DBAABD"

test pattern-mirror-2 {two outputs} -body {
    primitives::pattern::mirror "" 2 {1 2} 1
} -result DCABCCBACD

test pattern-mirror-3 {a fractional ratio fails} -body {
    primitives::pattern::mirror "" 2 1.5 1
} -returnCodes error -match glob -result "*positive integers*"

cleanupTests
