# Run stamps of the recorded make targets
#
# A record names the run that made it: the date, the commit and the files
# with uncommitted changes when the run began. The target writes the stamp
# before its runs and reads it back when it writes the record.

namespace eval stamp {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Write the date, the commit and the changed files to FILE. UNTRACKED is
# git's --untracked-files mode (no or all); SKIP is a path left out, the
# record itself. WHO names the caller in the message.
proc stamp::write {file who untracked {skip ""}} {
    variable root
    set lines [list [clock format [clock seconds] -format %Y-%m-%d -gmt 1] [exec git -C $root rev-parse --short HEAD]]
    foreach line [split [exec git -C $root status --porcelain --untracked-files=$untracked] \n] {
        set path [string range $line 3 end]
        if {$line ne "" && $path ne $skip} { lappend lines $path }
    }
    file mkdir [file dirname $file]
    set f [open $file w]
    puts $f [join $lines \n]
    close $f
    puts "$who: wrote $file"
}

# Date, commit and the text " with uncommitted changes to ..." (empty for a
# clean checkout) of a stamp
proc stamp::read {file who} {
    set f [open $file]
    set lines [split [string trim [::read $f]] \n]
    close $f
    if {[llength $lines] < 2} { error "$who: $file holds no date and commit" }
    set changed [lassign $lines date commit]
    set dirty [expr {[llength $changed] ? " with uncommitted changes to [join $changed {, }]" : ""}]
    list $date $commit $dirty
}
