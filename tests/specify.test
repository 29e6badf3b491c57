package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set work [file join $root build scratch_char tests specify]
source [file join $root char specify.tcl]
file delete -force $work
file mkdir $work

proc case {name} {
    return [file join $::cases $name]
}

proc text_of {path} {
    char::specify::read_text $path
}

proc write_work {name text} {
    set path [file join $::work $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# exit status and output of the writer
proc run_specify {args} {
    global root
    set status [catch {exec tclsh [file join $root char specify.tcl] {*}$args 2>@1} output]
    set lines [lsearch -all -inline -not -exact [split $output \n] "child process exited abnormally"]
    list $status [join $lines \n]
}

# the case Liberty with some of its text replaced
proc lib_with {name pattern replacement} {
    write_work $name [regsub -all -- $pattern [text_of [case specify_buf.lib]] $replacement]
}

# the entry a claim names, such as cell_rise[1,1] of PC rising_edge when !A
proc claimed {library output claim} {
    if {![regexp {^(\w+)\[(\d+),(\d+)\] of (\S+) (\S+)(?: when (.*))?$} $claim -> form row column related type when]} {
        error "unreadable claim '$claim'"
    }
    set pin [char::liberty::child [char::liberty::child $library cell sbl_buf_x2] pin $output]
    set found [list]
    foreach timing [char::liberty::children $pin timing] {
        if {[char::liberty::attribute $timing related_pin] eq $related
                && [char::liberty::attribute $timing timing_type] eq $type
                && [char::liberty::attribute $timing when] eq $when} {
            foreach table [char::liberty::children $timing $form] {
                lappend found [lindex [char::liberty::rows $table] $row $column]
            }
        }
    }
    if {[llength $found] != 1} {
        error "claim '$claim' names [llength $found] entries"
    }
    return [lindex $found 0]
}

# the greatest entry of the constraint tables a claim names
proc claimed_limit {library data claim} {
    if {![regexp {^greatest of (\S+) (\S+)$} $claim -> related type]} {
        error "unreadable claim '$claim'"
    }
    set pin [char::liberty::child [char::liberty::child $library cell sbl_buf_x2] pin $data]
    set values [list]
    foreach timing [char::liberty::children $pin timing] {
        if {[char::liberty::attribute $timing related_pin] eq $related
                && [char::liberty::attribute $timing timing_type] eq $type} {
            foreach form {rise_constraint fall_constraint} {
                foreach table [char::liberty::children $timing $form] {
                    foreach row [char::liberty::rows $table] {
                        lappend values {*}$row
                    }
                }
            }
        }
    }
    tcl::mathfunc::max {*}$values
}

# every delay and limit of a written model against the entry its comment names
proc unsupported {model lib} {
    set library [char::liberty::read_file $lib]
    set misses [list]
    set count 0
    foreach line [split [text_of $model] \n] {
        if {[regexp {^\s*\((\w+) => (\w+)\) = \(([^,]+), ([^)]+)\); // (.*); (.*)$} $line -> related output rise fall rise_claim fall_claim]} {
            foreach value [list $rise $fall] claim [list $rise_claim $fall_claim] {
                incr count
                if {$value != [claimed $library $output $claim]} {
                    lappend misses "$line: $value is not $claim"
                }
            }
        } elseif {[regexp {^\s*\$(setup|hold)\((.*)\); // (.*)$} $line -> kind arguments claim]} {
            incr count
            set words [lmap word [split $arguments ,] {string trim $word}]
            set data [expr {$kind eq "setup" ? [lindex $words 0] : [lindex $words 1]}]
            if {[lindex $words 2] != [claimed_limit $library $data $claim]} {
                lappend misses "$line: [lindex $words 2] is not $claim"
            }
        } elseif {[regexp {=>|\$setup|\$hold} $line]} {
            lappend misses "unread: $line"
        }
    }
    list $count $misses
}

set models [file join $root verilog]
set out [file join $work out]

test specify-1.1 {the first line names the script and the Liberty} -body {
    lassign [run_specify -lib [case specify_buf.lib] -models $models -out $out sbl_buf_x2] status output
    list $status [lindex [split [text_of [file join $out sbl_buf_x2.v]] \n] 0]
} -result {0 {// specify block written by char/specify.tcl from tests/cases/specify_buf.lib}}

test specify-1.2 {each delay and limit is the table entry it names} -body {
    run_specify -lib [case specify_buf.lib] -models $models -out $out sbl_buf_x2
    unsupported [file join $out sbl_buf_x2.v] [case specify_buf.lib]
} -result {6 {}}

test specify-1.3 {delays are the middle entries} -body {
    run_specify -lib [case specify_buf.lib] -models $models -out $out sbl_buf_x2
    lsearch -all -inline -regexp [split [text_of [file join $out sbl_buf_x2.v]] \n] {=>}
} -result {{        (PC => Y) = (0.30055, 0.078811); // cell_rise[1,1] of PC rising_edge; cell_fall[1,1] of PC clear} {        (PC => Y_N) = (0.41, 0.079533); // cell_rise[1,1] of PC rising_edge when !A; cell_fall[1,1] of PC clear}}

test specify-1.4 {the greater of two middle entries, the second group greater} -body {
    run_specify -lib [case specify_buf.lib] -models $models -out $out sbl_buf_x2
    regexp -inline {\(PC => Y_N\) = \(([^,]+),[^/]*// ([^;]*);} [text_of [file join $out sbl_buf_x2.v]]
} -result {{(PC => Y_N) = (0.41, 0.079533); // cell_rise[1,1] of PC rising_edge when !A;} 0.41 {cell_rise[1,1] of PC rising_edge when !A}}

test specify-1.5 {the greater of two middle entries, the first group greater} -body {
    set lib [lib_with swapped.lib {"0.27391, 0.30172, 0.3539"} {"0.27391, 0.52, 0.3539"}]
    run_specify -lib $lib -models $models -out $out sbl_buf_x2
    list [regexp -inline {\(PC => Y_N\) = \(([^,]+),[^/]*// ([^;]*);} [text_of [file join $out sbl_buf_x2.v]]] \
        [unsupported [file join $out sbl_buf_x2.v] $lib]
} -result {{{(PC => Y_N) = (0.52, 0.079533); // cell_rise[1,1] of PC rising_edge when A_N;} 0.52 {cell_rise[1,1] of PC rising_edge when A_N}} {6 {}}}

test specify-1.6 {setup and hold are the greatest entries} -body {
    run_specify -lib [case specify_buf.lib] -models $models -out $out sbl_buf_x2
    lsearch -all -inline -regexp [split [text_of [file join $out sbl_buf_x2.v]] \n] {\$(setup|hold)}
} -result {{        $setup(A, posedge PC, 0.066); // greatest of PC setup_rising} {        $hold(posedge PC, A, 0.015); // greatest of PC hold_rising}}

test specify-1.7 {setup is the greatest entry when the fall table holds it} -body {
    set lib [lib_with fall_greater.lib {"0.044, 0.061"} {"0.044, 0.071"}]
    run_specify -lib $lib -models $models -out $out sbl_buf_x2
    list [lsearch -inline -regexp [split [text_of [file join $out sbl_buf_x2.v]] \n] {\$setup}] \
        [unsupported [file join $out sbl_buf_x2.v] $lib]
} -result {{        $setup(A, posedge PC, 0.071); // greatest of PC setup_rising} {6 {}}}

test specify-2.1 {a Liberty without the arc fails} -body {
    set lib [lib_with noarc.lib {cell_fall \(delay_template\) \{\s*values \("0.011032[^;]*;\s*\}} {}]
    run_specify -lib $lib -models $models -out [file join $work noarc] sbl_buf_x2
} -result {1 {sbl_buf_x2: the Liberty has no cell_fall from PC to Y_N}}

test specify-2.2 {an output without any timing fails} -body {
    set lib [lib_with nopin.lib {pin \(Y_N\)} {pin (Z)}]
    run_specify -lib $lib -models $models -out [file join $work nopin] sbl_buf_x2
} -result {1 {sbl_buf_x2: the Liberty has no pin Y_N}}

test specify-2.3 {a Liberty without the cell fails and writes nothing} -body {
    set lib [lib_with nocell.lib {cell \(sbl_buf_x2\)} {cell (nokit_buf)}]
    list [run_specify -lib $lib -models $models -out [file join $work nocell] sbl_buf_x2] \
        [file exists [file join $work nocell sbl_buf_x2.v]]
} -result {{1 {sbl_buf_x2: no cell in the Liberty}} 0}

test specify-2.4 {a missing Liberty fails} -body {
    lindex [run_specify -lib [file join $work absent.lib] -models $models -out $out sbl_buf_x2] 0
} -result 1

test specify-2.5 {a Liberty in another time unit fails} -body {
    set lib [lib_with ps.lib {time_unit : "1ns"} {time_unit : "1ps"}]
    run_specify -lib $lib -models $models -out [file join $work ps] sbl_buf_x2
} -result {1 {sbl_buf_x2: the Liberty's time unit is not 1ns}}

test specify-2.6 {a middle entry that is not positive fails} -body {
    set lib [lib_with negative.lib {"0.020086, 0.078811, 0.34875"} {"0.020086, -0.078811, 0.34875"}]
    run_specify -lib $lib -models $models -out [file join $work negative] sbl_buf_x2
} -result {1 {sbl_buf_x2: cell_fall[1,1] of PC clear is -0.078811, and a path delay must be positive}}

test specify-3.1 {an old block and marker are replaced, and a second run changes nothing} -body {
    write_work old/sbl_buf_x2.v [text_of [case specify_old_block.v]]
    run_specify -lib [case specify_buf.lib] -models [file join $work old] -out [file join $work once] sbl_buf_x2
    run_specify -lib [case specify_buf.lib] -models [file join $work once] -out [file join $work twice] sbl_buf_x2
    set once [text_of [file join $work once sbl_buf_x2.v]]
    list [regexp -all {specify block written} $once] [llength [lsearch -all -regexp [split $once \n] {^\s*specify\s*$}]] \
        [string match *9.9* $once] [expr {$once eq [text_of [file join $work twice sbl_buf_x2.v]]}]
} -result {1 1 0 1}

test specify-3.2 {the written model compiles in Icarus Verilog} -body {
    run_specify -lib [case specify_buf.lib] -models $models -out $out sbl_buf_x2
    exec iverilog -g2012 -o [file join $work buf.vvp] [file join $out sbl_buf_x2.v] 2>@1
} -result {}

cleanupTests
