package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root bench compare_post.tcl]
source [file join $root bench compare_data.tcl]

proc case {name} {
    return [file join $::here cases $name]
}

set work [file join $root build tests compare]
file delete -force $work
file mkdir $work

proc small {} {
    return [compare::read_file [case compare_buf.lib]]
}

# Liberty groups and tables

test liberty-cell {the named cell and no other} -body {
    set cell [compare::buffer [small] sky130_fd_sc_hd__buf_2 A X]
    dict get $cell capacitance
} -result {0.001}

test liberty-no-cell {a cell that is not there fails} -body {
    compare::buffer [small] sky130_fd_sc_hd__buf_4 A X
} -returnCodes error -result {no cell sky130_fd_sc_hd__buf_4 in the Liberty file}

test liberty-no-pin {a pin that is not there fails} -body {
    compare::buffer [small] sky130_fd_sc_hd__buf_2 A Y
} -returnCodes error -result {sky130_fd_sc_hd__buf_2: 0 groups pin (Y), expected 1}

test liberty-two-arcs {two internal power groups fail} -body {
    compare::buffer [compare::read_file [case compare_two_arcs.lib]] sky130_fd_sc_hd__buf_2 A X
} -returnCodes error -result {sky130_fd_sc_hd__buf_2 pin X: 2 groups internal_power (), expected 1}

test liberty-garbled {garbled table value fails} -body {
    compare::buffer [compare::read_file [case compare_garbled.lib]] sky130_fd_sc_hd__buf_2 A X
} -returnCodes error -match glob -result {*'0.1O00000000' is not a number}

test liberty-missing-file {missing Liberty file fails} -body {
    compare::read_file [case compare_absent.lib]
} -returnCodes error -match glob -result {*no Liberty file}

test liberty-short-row {a row of the wrong length fails} -body {
    compare::table {index_1("1, 2"); index_2("1, 2"); values("1, 2", "3");} short
} -returnCodes error -result {short: a row of 1 values, expected 2}

test liberty-missing-index {a table without index_2 fails} -body {
    compare::table {index_1("1, 2"); values("1, 2", "3, 4");} bare
} -returnCodes error -result {bare has no index_2}

# bilinear lookup

set plane [dict create index_1 {0.0 1.0 3.0} index_2 {0.0 2.0} values {{0.0 2.0} {1.0 3.0} {3.0 5.0}}]

test lookup-grid {a grid point reads its value} -body {
    compare::lookup $plane 1.0 2.0
} -result {3.0}

test lookup-between {a plane is read exactly between grid points} -body {
    compare::lookup $plane 2.0 0.5
} -result {2.5}

test lookup-edge {the last grid point of each index reads its value} -body {
    compare::lookup $plane 3.0 2.0
} -result {5.0}

test lookup-outside-load {a load past the table fails} -body {
    compare::lookup $plane 1.0 2.1
} -returnCodes error -result {load 2.1 lies outside the table (0.0 to 2.0)}

test lookup-outside-transition {a transition below the table fails} -body {
    compare::lookup $plane -0.1 1.0
} -returnCodes error -result {transition -0.1 lies outside the table (0.0 to 3.0)}

# energy of a toggle from the Liberty, by hand: the driver's rise transition
# is read between grid points, the load is 2 * 1 fF + 2 fF, and the internal
# energy is 10 + 2 fJ a rise and a fall
test toggle-energy {toggle energy of the small library} -body {
    set hand [compare::toggle_energy [compare::buffer [small] sky130_fd_sc_hd__buf_2 A X] 0.012 2 0.002 1.8]
    list [format %.6f [dict get $hand rise_transition]] [format %.4f [dict get $hand load]] \
        [format %.5f [dict get $hand toggle]]
} -result {0.015392 0.0040 0.01248}

# toggles

test toggles-window {toggles inside the window only} -body {
    set raw [energy::read_raw [case compare_toggles.raw]]
    compare::toggles [energy::vector $raw time] [energy::vector $raw v(by)] 0.9 2e-9 8e-9
} -result {4}

test toggles-empty {a window without samples fails} -body {
    compare::toggles {0 1 2} {0 1 0} 0.5 5 6
} -returnCodes error -result {no samples between 5 and 6}

# the kit check as the post makes it, against the small library

proc kit_folder {name buf2_fj {window "compare window kit from 2e-09 to 8e-09 cycles 8"}} {
    set folder [file join $::work $name]
    file mkdir $folder
    set channel [open [file join $folder run.log] w]
    puts $channel $window
    puts $channel "buf2_fj = $buf2_fj"
    close $channel
    file copy -force [case compare_toggles.raw] [file join $folder compare.raw]
    set liberty [file join $::work pdk $compare::liberty]
    file mkdir [file dirname $liberty]
    file copy -force [case compare_buf.lib] $liberty
    return $folder
}

# 4 toggles in 8 cycles, so a toggle is twice the figure a cycle, against 12.48 fJ
test kit-inside-above {19.9% above the Liberty passes} -body {
    compare::kit_check [kit_folder inside_above 7.48176] 1.8 [file join $work pdk]
} -output {*kit_liberty_pct = 19.9*} -match glob -result {}

test kit-past-above {20.1% above the Liberty fails} -body {
    llength [compare::kit_check [kit_folder past_above 7.49424] 1.8 [file join $work pdk]]
} -output {*kit_liberty_pct = 20.1*} -match glob -result {1}

test kit-inside-below {19.9% below the Liberty passes} -body {
    compare::kit_check [kit_folder inside_below 4.99824] 1.8 [file join $work pdk]
} -output {*kit_liberty_pct = -19.9*} -match glob -result {}

test kit-past-below {20.1% below the Liberty fails} -body {
    llength [compare::kit_check [kit_folder past_below 4.98576] 1.8 [file join $work pdk]]
} -output {*kit_liberty_pct = -20.1*} -match glob -result {1}

test kit-doubled {toggles counted twice fail} -body {
    llength [compare::kit_check [kit_folder doubled 3.12] 1.8 [file join $work pdk]]
} -output {*kit_liberty_pct = -50*} -match glob -result {1}

test kit-other-voltage {a run at another voltage than the Liberty fails} -body {
    compare::kit_check [kit_folder voltage 6.24] 1.62 [file join $work pdk]
} -returnCodes error -result {the Liberty file is at 1.8 V, the run at 1.62 V}

test kit-no-figure {a run that did not print buf2_fj fails} -body {
    set folder [kit_folder no_figure 6.24]
    set channel [open [file join $folder run.log] w]
    puts $channel "compare window kit from 2e-09 to 8e-09 cycles 8"
    close $channel
    compare::kit_check $folder 1.8 [file join $work pdk]
} -returnCodes error -result {compare: value buf2_fj was not printed}

test kit-garbled-window {a garbled window line fails} -body {
    compare::kit_check [kit_folder garbled 6.24 "compare window kit from 2e-09 to 8e-O9 cycles 8"] 1.8 \
        [file join $work pdk]
} -returnCodes error -match glob -result {*garbled window line*}

test kit-no-raw {a run without its raw file fails} -body {
    set folder [kit_folder no_raw 6.24]
    file delete [file join $folder compare.raw]
    compare::kit_check $folder 1.8 [file join $work pdk]
} -returnCodes error -match glob -result {*no raw file}

test post-other-corner {the post says that it checks at tt only} -body {
    exec env SIGNOFF_DIR=$work SIGNOFF_CORNER=ss SIGNOFF_VDD=1.62 PDK_ROOT=$work \
        tclsh [file join $root bench compare_post.tcl]
} -result {the kit check against the Liberty is made at tt only, not at ss}

test post-past {the post fails past the tolerance} -body {
    set folder [kit_folder post_past 7.49424]
    list [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_CORNER=tt SIGNOFF_VDD=1.8 PDK_ROOT=[file join $work pdk] \
                     tclsh [file join $root bench compare_post.tcl]} output] \
        [regexp -inline -line {^compare post: .*$} $output]
} -result {1 {{compare post: kit buffer energy per toggle 14.99 fJ is 20.1% off the Liberty's 12.48 fJ, more than 20%}}}

# the kit's own tt Liberty

test kit-liberty {buf_2 of the kit's tt Liberty at the bench point} -body {
    global env
    set text [compare::read_file [file join $env(PDK_ROOT) $compare::liberty]]
    set cell [compare::buffer $text sky130_fd_sc_hd__buf_2 A X]
    set hand [compare::toggle_energy $cell 0.012 2 0.002 1.8]
    list [dict get $cell capacitance] [compare::lookup [dict get $cell rise_power] 0.01 0.0005] \
        [format %.2f [expr {[dict get $hand toggle] * 1e3}]]
} -result {0.001727 0.0116392 22.32}

# random data

test data-deck {compare_data.sp is what compare_data.tcl writes} -body {
    set channel [open [file join $root bench compare_data.sp] r]
    set text [read $channel]
    close $channel
    expr {$text eq "[compare_data::deck]\n"}
} -result {1}

test data-toggles {the random bits toggle 16 times in the measured cycles} -body {
    set bits [compare_data::bits]
    set count 0
    for {set index 2} {$index < [llength $bits]} {incr index} {
        incr count [expr {[lindex $bits $index] != [lindex $bits $index-1]}]
    }
    list [llength $bits] $count
} -result {34 16}

cleanupTests
