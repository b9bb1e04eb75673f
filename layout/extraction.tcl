# Merged extraction reader

namespace eval extraction {}

# Lines of a merged extraction, continuation lines joined, with the indices
# of mahos_core's .subckt and .ends lines; WHO names the caller in errors
proc extraction::core_lines {netlist who} {
    if {![file readable $netlist]} { error "$who: no netlist $netlist (run make layout)" }
    set f [open $netlist]
    set text [read $f]
    close $f
    set lines [split [string map {"\n+" " "} $text] \n]
    set top [lsearch -regexp $lines {^\.subckt\s+mahos_core\s}]
    if {$top < 0} { error "$who: $netlist has no .subckt mahos_core" }
    set end [lsearch -start $top -regexp $lines {^\.ends}]
    if {$end < 0} { error "$who: $netlist has no .ends after .subckt mahos_core" }
    list $lines $top $end
}

# Write TEXT to PATH through a temporary name, so that a failed run leaves
# no half-written netlist; WHO names the caller in the message
proc extraction::write {path text who} {
    file mkdir [file dirname $path]
    set f [open $path.tmp w]
    puts $f $text
    close $f
    file rename -force $path.tmp $path
    puts "$who: wrote $path"
}
