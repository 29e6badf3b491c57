# ngspice runs in parallel, longest first, one thread each

namespace eval char::runner {
    variable running 0
    variable finished 0
}

proc char::runner::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        error "nproc gave no core count"
    }
    return $count
}

# longest first; ties keep their order
proc char::runner::order {decks} {
    return [lsort -decreasing -real -index 1 \
        [lmap deck $decks {list [dict get $deck name] [dict get $deck cost]}]]
}

# decks: dicts with name, folder (holding deck.cir) and cost. Returns the
# order in which they started, each one's seconds, and the failures; a
# failure stops further starts, and the runs already going are waited for.
proc char::runner::run {decks jobs {report stdout}} {
    variable running 0
    variable finished 0
    variable state
    array unset state
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "jobs must be a whole number of at least 1, not '$jobs'"
    }
    foreach deck $decks {
        set state(folder,[dict get $deck name]) [dict get $deck folder]
    }
    set queue [order $decks]
    set state(started) [list]
    set state(failures) [list]
    set state(report) $report
    set begin [clock milliseconds]
    while {$running > 0 || ([llength $queue] > 0 && [llength $state(failures)] == 0)} {
        while {$running < $jobs && [llength $queue] > 0 && [llength $state(failures)] == 0} {
            set name [lindex $queue 0 0]
            set queue [lrange $queue 1 end]
            start $name
        }
        if {$running > 0} {
            vwait char::runner::finished
        }
    }
    set times [dict create]
    foreach name $state(started) {
        if {[info exists state(seconds,$name)]} {
            dict set times $name $state(seconds,$name)
        }
    }
    return [dict create started $state(started) times $times failures $state(failures) \
        total [expr {([clock milliseconds] - $begin) / 1000.0}] \
        skipped [lmap item $queue {lindex $item 0}]]
}

proc char::runner::start {name} {
    variable running
    variable state
    set folder $state(folder,$name)
    set here [pwd]
    cd $folder
    set status [catch {open |[list ngspice -b deck.cir 2>@1] r} channel]
    cd $here
    lappend state(started) $name
    if {$status} {
        lappend state(failures) "$name: ngspice did not start ($channel)"
        return
    }
    set log [open [file join $folder out.txt] w]
    fconfigure $channel -blocking 0
    set state(begin,$name) [clock milliseconds]
    fileevent $channel readable [list char::runner::drain $channel $log $name]
    incr running
    puts $state(report) "started $name"
}

proc char::runner::drain {channel log name} {
    variable running
    variable finished
    variable state
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend state(failures) "$name: ngspice failed ([string range $message 0 300])"
    }
    close $log
    set seconds [expr {([clock milliseconds] - $state(begin,$name)) / 1000.0}]
    set state(seconds,$name) $seconds
    puts $state(report) [format "finished %s in %.1f s" $name $seconds]
    incr running -1
    incr finished
}
