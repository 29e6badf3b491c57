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

# decks: dicts with name, folder (holding deck.cir), cost and optionally
# then, a command that is given the deck when its run has ended cleanly and
# returns the decks that follow from it. Returns the order in which they
# started, each one's seconds and cost, and the failures; a failure stops
# further starts, and the runs already going are waited for.
proc char::runner::run {decks jobs {report stdout}} {
    variable running 0
    variable finished 0
    variable state
    array unset state
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "jobs must be a whole number of at least 1, not '$jobs'"
    }
    set state(waiting) [list]
    set state(started) [list]
    set state(failures) [list]
    set state(report) $report
    add $decks
    set begin [clock milliseconds]
    while {$running > 0 || ([llength $state(waiting)] > 0 && [llength $state(failures)] == 0)} {
        while {$running < $jobs && [llength $state(waiting)] > 0 && [llength $state(failures)] == 0} {
            set name [lindex $state(waiting) 0 0]
            set state(waiting) [lrange $state(waiting) 1 end]
            start $name
        }
        if {$running > 0} {
            vwait char::runner::finished
        }
    }
    set queue $state(waiting)
    set times [dict create]
    set costs [dict create]
    foreach name $state(started) {
        dict set costs $name [dict get $state(deck,$name) cost]
        if {[info exists state(seconds,$name)]} {
            dict set times $name $state(seconds,$name)
        }
    }
    return [dict create started $state(started) times $times costs $costs failures $state(failures) \
        total [expr {([clock milliseconds] - $begin) / 1000.0}] \
        skipped [lmap item $queue {lindex $item 0}]]
}

proc char::runner::add {decks} {
    variable state
    foreach deck $decks {
        set name [dict get $deck name]
        if {[info exists state(deck,$name)]} {
            error "two decks are named $name"
        }
        set state(deck,$name) $deck
        set state(folder,$name) [dict get $deck folder]
    }
    set state(waiting) [order [concat [lmap item $state(waiting) {
        set state(deck,[lindex $item 0])
    }] $decks]]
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
    close $log
    set seconds [expr {([clock milliseconds] - $state(begin,$name)) / 1000.0}]
    set state(seconds,$name) $seconds
    if {[catch {close $channel} message]} {
        lappend state(failures) "$name: ngspice failed ([string range $message 0 300])"
    } elseif {[dict exists $state(deck,$name) then]} {
        if {[catch {{*}[dict get $state(deck,$name) then] $state(deck,$name)} next]} {
            lappend state(failures) "$name: $next"
        } elseif {[catch {add $next} message]} {
            lappend state(failures) "$name: $message"
        }
    }
    puts $state(report) [format "finished %s in %.1f s" $name $seconds]
    incr running -1
    incr finished
}
