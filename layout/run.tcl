# Magic script runner

# Source the script named in MAHOS_SCRIPT and exit 1 on a Tcl error. Magic
# itself exits 0 after an error in its script, and the next step would
# then read a file that was never written.
set script $::env(MAHOS_SCRIPT)
if {[catch {uplevel #0 [list source $script]} message options]} {
    set where ""
    regexp {\(file "[^"]*" line ([0-9]+)\)} [dict get $options -errorinfo] -> where
    if {$where ne ""} { set where " at line $where" }
    puts stderr "magic: $script failed$where: $message"
    exit 1
}
puts stderr "magic: $script ended without quitting"
exit 1
