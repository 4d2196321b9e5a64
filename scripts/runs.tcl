# Parallel signoff runs

namespace eval runs {
    namespace export simulate finished revision last_line key command folders figures figure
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

# Stop on any run that ended before printing its rows
proc runs::finished {results} {
    dict for {key run} $results {
        if {![regexp -line {^(row|Not a sign-off)} [dict get $run text]]} {
            error "$key did not finish: [last_line $run]"
        }
    }
}

# Name the commit that the runs were made from, for a generated record
#
# The documents are left out, because no run reads them.
proc runs::revision {} {
    set commit [exec git rev-parse --short HEAD]
    set changed [exec git status --porcelain --untracked-files=no -- . :!doc :!README.md]
    return [expr {$changed eq "" ? $commit : "$commit with uncommitted changes"}]
}

# Take the last line that a run printed, for a failure message
proc runs::last_line {run} {
    return [lindex [split [string trim [dict get $run text]] \n] end]
}

# Name a run after its bench, corner and point, as a folder name
proc runs::key {bench corner point} {
    return [string map {= _ , _ " " _} [join [list $bench $corner {*}$point] _]]
}

# Build the command of one run, kept in a folder under root named by its key
proc runs::command {config root bench corner point} {
    set command [list signoff sim $config $bench --corner $corner --out [file join $root [key $bench $corner $point]]]
    foreach setting $point {
        lappend command --at $setting
    }
    return $command
}

# List the run folders that one run left, one for each point of its bench
proc runs::folders {root bench corner point} {
    set folders [lsort [glob -nocomplain -type d -directory [file join $root [key $bench $corner $point] spec $bench] *]]
    if {[llength $folders] == 0} {
        error "[key $bench $corner $point] left no run folder"
    }
    return $folders
}

# Read a printed figure from the logs of every run folder of a run
#
# The figures are taken whatever the run's rows say, since a point off the
# design can miss one.
proc runs::figures {root bench corner point name} {
    set label [key $bench $corner $point]
    return [lmap folder [folders $root $bench $corner $point] {printed_in $folder $name $label}]
}

# Read a printed figure from the logs of one run folder
proc runs::printed_in {folder name label} {
    foreach log {command.log post.log run.log} {
        set path [file join $folder $log]
        if {[file exists $path] && [regexp -line "^$name = " [measure::slurp $path]]} {
            return [measure::printed [measure::slurp $path] $name]
        }
    }
    error "$label printed no $name in $folder"
}

# Read the figure of a run of one point
#
# A row with points of its own adds folders named after the run's folder with
# those points appended, so the run's own folder sorts first and every other
# folder's name starts with it.
proc runs::figure {root bench corner point name} {
    set folders [folders $root $bench $corner $point]
    set own [lindex $folders 0]
    foreach folder $folders {
        if {[string first $own $folder] != 0} {
            error "[key $bench $corner $point] left folders with no common name: [lmap f $folders {file tail $f}]"
        }
    }
    return [printed_in $own $name [key $bench $corner $point]]
}
