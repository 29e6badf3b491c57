# LEF abstract of sbl16t cells with magic's lef write
# magic -dnull -noconsole -rcfile tech/magicrc tech/lef.tcl OUTDIR CELL|LAYOUT.mag ...

source [file join [file dirname [file normalize [info script]]] frame.tcl]

namespace eval lefout {
    variable required {LEFsite sbl16t LEFsymmetry {X Y}}
    variable classes {CORE {CORE WELLTAP} {CORE SPACER}}
}

proc lefout::check_cell {name} {
    variable required
    variable classes
    if {[property LEFclass] ni $classes} {
        error "$name: property LEFclass is \"[property LEFclass]\", not one of [join $classes {, }]"
    }
    dict for {key value} $required {
        set found [property $key]
        if {$found ne $value} {
            error "$name: property $key is \"$found\", not \"$value\""
        }
    }

    set box [property FIXED_BBOX]
    if {[llength $box] != 4} {
        error "$name has no FIXED_BBOX"
    }
    lassign $box x1 y1 x2 y2
    set site [frame::internal $::template::site_width]
    set height [frame::internal $::template::row_height]
    if {$x1 != 0 || $y1 != 0 || $y2 != $height || $x2 <= 0 || $x2 % $site != 0} {
        error "$name: FIXED_BBOX $box is not a whole number of sbl16t sites from the origin"
    }

    # frame ports come last, after a logic cell's own pins
    box values 0 0 0 0
    set index [expr {[port last] - [llength $::frame::port_order] + 1}]
    foreach port $::frame::port_order {
        if {[catch {port $port index} found] || $found != $index} {
            error "$name: port $port is not port $index"
        }
        incr index
    }
}

# the file that load would read, first match along the search path
proc lefout::find_layout {name} {
    foreach folder [path search] {
        set candidate [file join $folder $name.mag]
        if {[file isfile $candidate]} {
            return [file normalize $candidate]
        }
    }
    error "no layout of $name on the search path"
}

proc lefout::write {cell outdir} {
    if {[file extension $cell] eq ".mag"} {
        if {![file isfile $cell]} {
            error "no layout $cell"
        }
        set layout [file normalize $cell]
        set name [file rootname [file tail $cell]]
    } else {
        set name $cell
        set layout [find_layout $name]
    }
    set channel [open $layout r]
    set first [gets $channel]
    close $channel
    if {$first ne "magic"} {
        error "$layout is not a magic layout"
    }
    load $layout -silent
    if {[cellname list self] ne $name} {
        error "$layout loaded as [cellname list self]"
    }
    select top cell
    check_cell $name

    set path [file join $outdir $name.lef]
    lef write $path
    if {![file isfile $path]} {
        error "lef write gave no $path"
    }

    # LEF 5.7 readers reject NOWIREEXTENSIONATPIN with a warning, so it is dropped
    set channel [open $path r]
    set lines [split [string trimright [read $channel] "\n"] "\n"]
    close $channel
    set lines [lsearch -all -inline -not -regexp $lines {^\s*NOWIREEXTENSIONATPIN}]
    set source $layout
    set prefix $::sbl_root/
    if {[string first $prefix $layout] == 0} {
        set source [string range $layout [string length $prefix] end]
    }
    set channel [open $path w]
    puts $channel "# written by tech/lef.tcl from $source"
    puts $channel [join $lines "\n"]
    close $channel
}

proc lefout::main {arguments} {
    if {[llength $arguments] < 2} {
        error "usage: magic -dnull -noconsole -rcfile tech/magicrc tech/lef.tcl OUTDIR CELL|LAYOUT.mag ..."
    }
    set outdir [lindex $arguments 0]
    file mkdir $outdir
    foreach name [lrange $arguments 1 end] {
        write $name $outdir
    }
}

if {[catch {lefout::main [frame::script_args [info script]]} message]} {
    puts stderr "lef.tcl: $message"
    exit 1
}
quit -noprompt
