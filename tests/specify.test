package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set work [file join $root build char tests specify]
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

# the case's data set, with Y_N timed by two rising_edge groups under
# conditions; the second group's middle cell_rise entry is given
proc lib_two_groups {name middle} {
    set channel [open [case char_small.dict] r]
    set library [read $channel]
    close $channel
    dict set library name specify_buf
    dict set library by tests/specify.test
    set cell [lindex [dict get $library cells] 0]
    dict set cell name sbl_buf_x2
    set pins [dict get $cell pins]
    set index [lsearch -index 1 $pins Y_N]
    set pin [lindex $pins $index]
    set timing [dict get $pin timing]
    set first [lindex $timing 0]
    dict set first when A_N
    set second $first
    dict set second when !A
    set rows [dict get $second tables cell_rise]
    lset rows 1 1 $middle
    dict set second tables cell_rise $rows
    dict set pin timing [concat [list $first $second] [lrange $timing 1 end]]
    dict set cell pins [lreplace $pins $index $index $pin]
    dict set library cells [list $cell]
    write_work $name [char::liberty::text $library]
}

# the entry a claim names, such as cell_rise[1,1] of PC rising_edge when !A
proc claimed {library cell output claim} {
    if {![regexp {^(\w+)\[(\d+),(\d+)\] of (\S+) (\S+)(?: when (.*))?$} $claim -> form row column related type when]} {
        error "unreadable claim '$claim'"
    }
    set pin [char::liberty::child [char::liberty::child $library cell $cell] pin $output]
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
proc claimed_limit {library cell data claim} {
    if {![regexp {^greatest of (\S+) (\S+)$} $claim -> related type]} {
        error "unreadable claim '$claim'"
    }
    set pin [char::liberty::child [char::liberty::child $library cell $cell] pin $data]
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
    if {[llength $values] == 0} {
        error "claim '$claim' names no table of $data"
    }
    tcl::mathfunc::max {*}$values
}

# every delay and limit of a written model against the entry its comment
# names; the edge must be the one the arc's type starts from
proc unsupported {model lib {cell sbl_buf_x2}} {
    set library [char::liberty::read_file $lib]
    set misses [list]
    set count 0
    set edges {rising_edge posedge clear negedge setup_rising posedge hold_falling negedge}
    foreach line [split [text_of $model] \n] {
        if {[regexp {^\s*\((posedge|negedge) (\w+) => \((\w+) [+-]: [^=]+\)\) = ([^;]+); // (.*)$} $line -> edge related output value claim]} {
            incr count
            if {$value != [claimed $library $cell $output $claim]} {
                lappend misses "$line: $value is not $claim"
            }
            if {![regexp { of \S+ (\S+)} $claim -> type] || ![dict exists $edges $type]
                    || [dict get $edges $type] ne $edge || ![string match "* of $related *" $claim]} {
                lappend misses "$line: $edge $related does not start $claim"
            }
        } elseif {[regexp {^\s*\$(setup|hold)\((.*)\); // (.*)$} $line -> kind arguments claim]} {
            incr count
            set words [lmap word [split $arguments ,] {string trim $word}]
            set data [expr {$kind eq "setup" ? [lindex $words 0] : [lindex $words 1]}]
            set event [expr {$kind eq "setup" ? [lindex $words 1] : [lindex $words 0]}]
            if {[lindex $words 2] != [claimed_limit $library $cell $data $claim]} {
                lappend misses "$line: [lindex $words 2] is not $claim"
            }
            if {![regexp {^greatest of (\S+) (\S+)$} $claim -> related type] || ![dict exists $edges $type]
                    || $event ne "[dict get $edges $type] $related" || ![string match ${kind}_* $type]} {
                lappend misses "$line: $event does not start $claim"
            }
        } elseif {[regexp {=>|\$setup|\$hold} $line]} {
            lappend misses "unread: $line"
        }
    }
    list $count $misses
}

# the case's data set as a two-input gate: B and B_N copy A and A_N, with
# constraints of their own, and the ff captures function
proc lib_gate {name cell function} {
    set channel [open [case char_small.dict] r]
    set library [read $channel]
    close $channel
    dict set library name specify_gate
    dict set library by tests/specify.test
    set gate [lindex [dict get $library cells] 0]
    dict set gate name $cell
    dict set gate storage attributes next_state $function
    set pins [list]
    set offset 0.01
    foreach pin [dict get $gate pins] {
        lappend pins $pin
        if {[dict get $pin name] in {A A_N}} {
            set copy $pin
            dict set copy name [string map {A B} [dict get $pin name]]
            dict set copy timing [lmap timing [dict get $pin timing] {
                dict replace $timing tables [dict map {form rows} [dict get $timing tables] {
                    list [list [format %.5g [expr {[lindex $rows 0 0] + $offset}]]]
                }]
            }]
            lappend pins $copy
            set offset [expr {$offset + 0.01}]
        }
    }
    dict set gate pins [lsort -command pin_order $pins]
    dict set library cells [list $gate]
    write_work $name [char::liberty::text $library]
}

proc pin_order {first second} {
    set order {A A_N B B_N PC PC_B Y Y_N}
    expr {[lsearch $order [dict get $first name]] - [lsearch $order [dict get $second name]]}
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
} -result {8 {}}

test specify-1.3 {delays are the middle entries, from the edge that starts each arc} -body {
    run_specify -lib [case specify_buf.lib] -models $models -out $out sbl_buf_x2
    lsearch -all -inline -regexp [split [text_of [file join $out sbl_buf_x2.v]] \n] {=>}
} -result {{        (posedge PC => (Y +: A)) = 0.30055; // cell_rise[1,1] of PC rising_edge} {        (negedge PC => (Y +: A)) = 0.078811; // cell_fall[1,1] of PC clear} {        (posedge PC => (Y_N -: A)) = 0.30172; // cell_rise[1,1] of PC rising_edge} {        (negedge PC => (Y_N -: A)) = 0.079533; // cell_fall[1,1] of PC clear}}

test specify-1.4 {the greater of two middle entries, the second group greater} -body {
    set lib [lib_two_groups second_greater.lib 0.41]
    run_specify -lib $lib -models $models -out $out sbl_buf_x2
    list [lsearch -inline -regexp [split [text_of [file join $out sbl_buf_x2.v]] \n] {posedge PC => \(Y_N}] \
        [unsupported [file join $out sbl_buf_x2.v] $lib]
} -result {{        (posedge PC => (Y_N -: A)) = 0.41; // cell_rise[1,1] of PC rising_edge when !A} {8 {}}}

test specify-1.5 {the greater of two middle entries, the first group greater} -body {
    set lib [lib_two_groups first_greater.lib 0.21]
    run_specify -lib $lib -models $models -out $out sbl_buf_x2
    list [lsearch -inline -regexp [split [text_of [file join $out sbl_buf_x2.v]] \n] {posedge PC => \(Y_N}] \
        [unsupported [file join $out sbl_buf_x2.v] $lib]
} -result {{        (posedge PC => (Y_N -: A)) = 0.30172; // cell_rise[1,1] of PC rising_edge when A_N} {8 {}}}

test specify-1.6 {setup and hold are the greatest entries, the fall table greater} -body {
    run_specify -lib [case specify_buf.lib] -models $models -out $out sbl_buf_x2
    lsearch -all -inline -regexp [split [text_of [file join $out sbl_buf_x2.v]] \n] {\$(setup|hold)}
} -result {{        $setup(A, posedge PC, 0.18601); // greatest of PC setup_rising} {        $hold(negedge PC, A, -0.36676); // greatest of PC hold_falling} {        $setup(A_N, posedge PC, 0.18601); // greatest of PC setup_rising} {        $hold(negedge PC, A_N, -0.36676); // greatest of PC hold_falling}}

test specify-1.7 {setup is the greatest entry when the rise table holds it} -body {
    set lib [lib_with rise_greater.lib {values \("0.18455"\)} {values ("0.19")}]
    run_specify -lib $lib -models $models -out $out sbl_buf_x2
    list [lsearch -all -inline -regexp [split [text_of [file join $out sbl_buf_x2.v]] \n] {\$setup}] \
        [unsupported [file join $out sbl_buf_x2.v] $lib]
} -result {{{        $setup(A, posedge PC, 0.19); // greatest of PC setup_rising} {        $setup(A_N, posedge PC, 0.19); // greatest of PC setup_rising}} {8 {}}}

test specify-1.8 {the twin's paths start from PC_B} -body {
    set lib [lib_with twin.lib {sbl_buf_x2\M} sbl_buf_x2_pcb]
    set lib [write_work twin.lib [string map {"\"PC\"" "\"PC_B\"" "\"!PC\"" "\"!PC_B\""} [text_of $lib]]]
    run_specify -lib $lib -models $models -out $out sbl_buf_x2_pcb
    list [lsearch -all -inline -regexp [split [text_of [file join $out sbl_buf_x2_pcb.v]] \n] {=>}] \
        [unsupported [file join $out sbl_buf_x2_pcb.v] $lib sbl_buf_x2_pcb]
} -result {{{        (posedge PC_B => (Y +: A)) = 0.30055; // cell_rise[1,1] of PC_B rising_edge} {        (negedge PC_B => (Y +: A)) = 0.078811; // cell_fall[1,1] of PC_B clear} {        (posedge PC_B => (Y_N -: A)) = 0.30172; // cell_rise[1,1] of PC_B rising_edge} {        (negedge PC_B => (Y_N -: A)) = 0.079533; // cell_fall[1,1] of PC_B clear}} {8 {}}}

test specify-1.9 {the check catches a delay that names the wrong edge} -body {
    run_specify -lib [case specify_buf.lib] -models $models -out $out sbl_buf_x2
    set swapped [write_work swapped/sbl_buf_x2.v [string map {"(negedge PC => (Y +: A))" "(posedge PC => (Y +: A))"} \
        [text_of [file join $out sbl_buf_x2.v]]]]
    lindex [unsupported $swapped [case specify_buf.lib]] 1
} -result {{        (posedge PC => (Y +: A)) = 0.078811; // cell_fall[1,1] of PC clear: posedge PC does not start cell_fall[1,1] of PC clear}}

test specify-1.10 {the check catches a delay that is not the entry it names} -body {
    run_specify -lib [case specify_buf.lib] -models $models -out $out sbl_buf_x2
    set changed [write_work changed/sbl_buf_x2.v [string map {"= 0.30055;" "= 0.31;"} \
        [text_of [file join $out sbl_buf_x2.v]]]]
    lindex [unsupported $changed [case specify_buf.lib]] 1
} -result {{        (posedge PC => (Y +: A)) = 0.31; // cell_rise[1,1] of PC rising_edge: 0.31 is not cell_rise[1,1] of PC rising_edge}}

test specify-2.1 {a Liberty without the arc's table fails} -body {
    set lib [lib_with noarc.lib {cell_fall \(phase_by_load\) \{\s*values \("0.011032[^;]*;\s*\}} {}]
    run_specify -lib $lib -models $models -out [file join $work noarc] sbl_buf_x2
} -result {1 {sbl_buf_x2: PC clear has no cell_fall}}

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

test specify-2.7 {an arc type with no edge to start from fails} -body {
    set lib [lib_with preset.lib {timing_type : clear ;} {timing_type : preset ;}]
    run_specify -lib $lib -models $models -out [file join $work preset] sbl_buf_x2
} -result {1 {sbl_buf_x2 PC preset: no specify path for a preset arc with sense 'positive_unate'}}

test specify-2.8 {an output that is no state of the ff fails} -body {
    set lib [lib_with nostate.lib {function : "IQN" ;} {function : "A_N" ;}]
    run_specify -lib $lib -models $models -out [file join $work nostate] sbl_buf_x2
} -result {1 {sbl_buf_x2: Y_N is not a state of the ff}}

test specify-2.9 {a cell without an ff fails} -body {
    set lib [lib_with noff.lib {ff \(IQ, IQN\)} {latch (IQ, IQN)}]
    run_specify -lib $lib -models $models -out [file join $work noff] sbl_buf_x2
} -result {1 {sbl_buf_x2: a specify path needs exactly one ff group}}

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

test specify-5.1 {a gate's paths take its next_state as their data, and each of its rails has setup and hold} -body {
    set lib [lib_gate and2.lib sbl_and2_x1 {A & B}]
    set status [run_specify -lib $lib -models $models -out $out sbl_and2_x1]
    set lines [split [text_of [file join $out sbl_and2_x1.v]] \n]
    list [lindex $status 0] [lsearch -all -inline -regexp $lines {=>}] [llength [lsearch -all -regexp $lines {\$(setup|hold)}]] \
        [unsupported [file join $out sbl_and2_x1.v] $lib sbl_and2_x1]
} -result {0 {{        (posedge PC => (Y +: A & B)) = 0.30055; // cell_rise[1,1] of PC rising_edge} {        (negedge PC => (Y +: A & B)) = 0.078811; // cell_fall[1,1] of PC clear} {        (posedge PC => (Y_N -: A & B)) = 0.30172; // cell_rise[1,1] of PC rising_edge} {        (negedge PC => (Y_N -: A & B)) = 0.079533; // cell_fall[1,1] of PC clear}} 8 {12 {}}}

test specify-5.2 {the setup of a second pair is the greatest of its own tables} -body {
    set lib [lib_gate xor2.lib sbl_xor2_x1 {A ^ B}]
    run_specify -lib $lib -models $models -out $out sbl_xor2_x1
    lsearch -all -inline -regexp [split [text_of [file join $out sbl_xor2_x1.v]] \n] {\$setup\(B}
} -result {{        $setup(B, posedge PC, 0.19601); // greatest of PC setup_rising} {        $setup(B_N, posedge PC, 0.20601); // greatest of PC setup_rising}}

test specify-5.3 {a function with operators of both kinds is bracketed as Verilog binds them} -body {
    set lib [lib_gate mixed.lib sbl_and2_x1 {A ^ B & A}]
    run_specify -lib $lib -models $models -out $out sbl_and2_x1
    lindex [lsearch -all -inline -regexp [split [text_of [file join $out sbl_and2_x1.v]] \n] {=>}] 0
} -result {        (posedge PC => (Y +: (A ^ B) & A)) = 0.30055; // cell_rise[1,1] of PC rising_edge}

test specify-5.4 {a next_state that is no function fails} -body {
    set lib [lib_gate garbled.lib sbl_and2_x1 {A ? B}]
    run_specify -lib $lib -models $models -out [file join $work garbled] sbl_and2_x1
} -result {1 {sbl_and2_x1: next_state: function 'A ? B': unexpected '?'}}

test specify-5.5 {the check catches a path whose delay is another table's entry} -body {
    set lib [lib_gate and2.lib sbl_and2_x1 {A & B}]
    run_specify -lib $lib -models $models -out $out sbl_and2_x1
    set changed [write_work changed/sbl_and2_x1.v [string map {"= 0.079533;" "= 0.078811;"} \
        [text_of [file join $out sbl_and2_x1.v]]]]
    lindex [unsupported $changed $lib sbl_and2_x1] 1
} -result {{        (negedge PC => (Y_N -: A & B)) = 0.078811; // cell_fall[1,1] of PC clear: 0.078811 is not cell_fall[1,1] of PC clear}}

foreach name {sbl_and2_x1 sbl_and2_x1_pcb sbl_xor2_x1 sbl_xor2_x1_pcb} {
    test specify-5.6.$name "$name: the written model compiles in Icarus Verilog" -body {
        set function [expr {[string match sbl_and2* $name] ? "A & B" : "A ^ B"}]
        set lib [lib_gate compile_$name.lib $name $function]
        if {[string match *_pcb $name]} {
            set lib [write_work compile_$name.lib [string map {"\"PC\"" "\"PC_B\"" "\"!PC\"" "\"!PC_B\""} [text_of $lib]]]
        }
        run_specify -lib $lib -models $models -out $out $name
        exec iverilog -g2012 -o [file join $work $name.vvp] [file join $out $name.v] 2>@1
    } -result {}
}

# the committed models against the committed tt Liberty

foreach {name count} {sbl_buf_x2 8 sbl_buf_x2_pcb 8 sbl_and2_x1 12 sbl_and2_x1_pcb 12 sbl_xor2_x1 12 sbl_xor2_x1_pcb 12} {
    test specify-4.1.$name "$name: the first line names the script and lib/sbl_tt.lib" -body {
        lindex [split [text_of [file join $root verilog $name.v]] \n] 0
    } -result {// specify block written by char/specify.tcl from lib/sbl_tt.lib}

    test specify-4.2.$name "$name: each delay and limit is the lib/sbl_tt.lib entry it names" -body {
        unsupported [file join $root verilog $name.v] [file join $root lib sbl_tt.lib] $name
    } -result [list $count {}]

    test specify-4.3.$name "$name: the committed model is what the writer gives" -body {
        run_specify -lib [file join $root lib sbl_tt.lib] -models $models -out [file join $work again] $name
        expr {[text_of [file join $root verilog $name.v]] eq [text_of [file join $work again $name.v]]}
    } -result 1
}

cleanupTests
