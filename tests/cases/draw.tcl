# ----------------------------------------------------------------------------
# draw.tcl    Draws one primitive from the environment, for layout.test
# ----------------------------------------------------------------------------

lappend auto_path [file join $env(ROOT) primitives]
package require primitives

set code [catch {
    set result [primitives::$env(PRIMITIVE)::draw case {*}$env(OPTIONS)]
    puts "result value $result"
    load case
    save [file join [pwd] case.mag]
} message]
if {$code} {
    puts "result error $message"
}
exit 0
