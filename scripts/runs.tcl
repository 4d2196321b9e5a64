# Parallel signoff runs

namespace eval runs {
    namespace export simulate revision last_line
}

# Run each command of a dict of key and command, a few at a time
#
# Returns a dict of key to a dict of command, code and text, where text is
# everything that the command printed.
proc runs::simulate {commands jobs} {
    variable queue [dict keys $commands]
    variable todo $commands
    variable results [dict create]
    variable pending 0
    variable limit $jobs
    variable finished 0
    launch
    vwait [namespace current]::finished
    return $results
}

proc runs::launch {} {
    variable queue
    variable todo
    variable pending
    variable limit
    while {$pending < $limit && [llength $queue]} {
        set queue [lassign $queue key]
        set command [dict get $todo $key]
        puts "running $key"
        set pipe [open |[concat $command [list 2>@1]] r]
        dict set [namespace current]::results $key [dict create command [join $command] code 0 text ""]
        fileevent $pipe readable [list [namespace current]::collect $pipe $key]
        incr pending
    }
    if {$pending == 0 && [llength $queue] == 0} {
        set [namespace current]::finished 1
    }
}

proc runs::collect {pipe key} {
    variable results
    variable pending
    if {[gets $pipe line] >= 0} {
        dict with results $key {
            append text $line \n
        }
        return
    }
    if {![eof $pipe]} {
        return
    }
    dict set results $key code [catch {close $pipe}]
    incr pending -1
    launch
}

# Name the commit that the runs were made from, for a generated record
proc runs::revision {} {
    set commit [exec git rev-parse --short HEAD]
    set changed [exec git status --porcelain --untracked-files=no -- . :!doc/crossings.md :!doc/conditions.md :!doc/records.md]
    return [expr {$changed eq "" ? $commit : "$commit with uncommitted changes"}]
}

# Take the last line that a run printed, for a failure message
proc runs::last_line {run} {
    return [lindex [split [string trim [dict get $run text]] \n] end]
}
