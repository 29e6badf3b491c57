package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests lef]
set rc [file join $root tech magicrc]

proc magic_run {script args} {
    global root rc
    set status [catch {exec magic -dnull -noconsole -rcfile $rc [file join $root tech $script] {*}$args << "" 2>@1} output]
    list $status $output
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# a copy of the two-site fill under another name, edited by string map
proc variant {name edits} {
    global work
    set text [string map $edits [slurp [file join $work mag sbl_fill_x2.mag]]]
    set path [file join $work cases $name.mag]
    spit $path $text
    return $path
}

proc write_lef {layout} {
    global work
    magic_run lef.tcl [file join $work lef] $layout
}

file delete -force $work
file mkdir [file join $work cases]
lassign [magic_run physical.tcl [file join $work mag] sbl_fill_x2 sbl_tap] drawn drawing
testConstraint drawn [expr {$drawn == 0}]

test lef-0.1 {the physical cells for these tests are drawn} -body {
    set drawn
} -result 0

test lef-1.1 {a two-site fill gives site, spacer class, symmetry, size and the five pins} -constraints drawn -body {
    lassign [write_lef [file join $work mag sbl_fill_x2.mag]] status output
    set text [slurp [file join $work lef sbl_fill_x2.lef]]
    list $status \
        [string match "# written by tech/lef.tcl from build/tests/lef/mag/sbl_fill_x2.mag\n*" $text] \
        [regexp -all -line {^\s*(SITE sbl16t|CLASS CORE SPACER|SYMMETRY X Y|SIZE 0\.920 BY 5\.440) ;$} $text] \
        [regexp -all -inline -line {^  PIN \S+$} $text] \
        [string match *NOWIREEXTENSIONATPIN* $text]
} -result {0 1 4 {{  PIN PC} {  PIN PC_B} {  PIN VCC} {  PIN VGND} {  PIN VPWR}} 0}

test lef-1.2 {the tap's VPWR pin holds its n-well and li1, and no cut layer is written} -constraints drawn -body {
    lassign [write_lef [file join $work mag sbl_tap.mag]] status output
    set text [slurp [file join $work lef sbl_tap.lef]]
    regexp {PIN VPWR(.*)END VPWR} $text -> vpwr
    list $status [regexp -all -inline -line {LAYER \S+} $vpwr] \
        [regexp -line {LAYER (licon|mcon|via|via2|via3)\s} $text]
} -result {0 {{LAYER nwell} {LAYER li1} {LAYER met1}} 0}

test lef-1.5 {the tap is a well tap and a logic cell a plain core cell} -constraints drawn -body {
    write_lef [file join $work mag sbl_tap.mag]
    write_lef [file join $root cells sbl_buf_x2 sbl_buf_x2.mag]
    list [regexp -inline -line {^\s*CLASS .*$} [slurp [file join $work lef sbl_tap.lef]]] \
        [regexp -inline -line {^\s*CLASS .*$} [slurp [file join $work lef sbl_buf_x2.lef]]]
} -result {{{  CLASS CORE WELLTAP ;}} {{  CLASS CORE ;}}}

test lef-1.4 {a logic cell's own pins come first and the frame pins last} -body {
    lassign [write_lef [file join $root cells sbl_buf_x2 sbl_buf_x2.mag]] status output
    set text [slurp [file join $work lef sbl_buf_x2.lef]]
    list $status [regexp -all -inline -line {^  PIN \S+$} $text]
} -result {0 {{  PIN A} {  PIN A_N} {  PIN Y} {  PIN Y_N} {  PIN PC} {  PIN PC_B} {  PIN VCC} {  PIN VGND} {  PIN VPWR}}}

test lef-2.1 {a width one grid step past two sites fails} -constraints drawn -body {
    lassign [write_lef [variant wide {"FIXED_BBOX 0 0 184 1088" "FIXED_BBOX 0 0 185 1088"}]] status output
    list $status [string match "*not a whole number of sbl16t sites*" $output]
} -result {1 1}

test lef-2.2 {a height one grid step short of the row fails} -constraints drawn -body {
    lassign [write_lef [variant short {"FIXED_BBOX 0 0 184 1088" "FIXED_BBOX 0 0 184 1087"}]] status output
    list $status [string match "*not a whole number of sbl16t sites*" $output]
} -result {1 1}

test lef-2.3 {a missing FIXED_BBOX fails} -constraints drawn -body {
    lassign [write_lef [variant unboxed {"string FIXED_BBOX 0 0 184 1088\n" ""}]] status output
    list $status [string match "*has no FIXED_BBOX*" $output]
} -result {1 1}

test lef-2.4 {another site fails} -constraints drawn -body {
    lassign [write_lef [variant unithd {"LEFsite sbl16t" "LEFsite unithd"}]] status output
    list $status [string match "*LEFsite is \"unithd\"*" $output]
} -result {1 1}

test lef-2.9 {a class other than CORE, CORE WELLTAP or CORE SPACER fails} -constraints drawn -body {
    lassign [write_lef [variant block {"LEFclass CORE SPACER" "LEFclass BLOCK"}]] status output
    list $status [string match "*LEFclass is \"BLOCK\"*" $output]
} -result {1 1}

test lef-2.5 {PC and PC_B in the wrong port order fail} -constraints drawn -body {
    set edits {}
    foreach net {PC PC_B} index {1 2} other {2 1} {
        foreach layer {metal2 metal3} {
            set pattern [regexp -inline -line "^rlabel $layer s \[-0-9 \]+ 0 $net\\nport $index " \
                [slurp [file join $work mag sbl_fill_x2.mag]]]
            lappend edits [lindex $pattern 0] [string map [list "port $index " "port $other "] [lindex $pattern 0]]
        }
    }
    lassign [write_lef [variant swapped $edits]] status output
    list [llength $edits] $status [string match "*port PC is not port 1*" $output]
} -result {8 1 1}

test lef-2.8 {a logic cell whose frame pins are not last fails} -body {
    set text [slurp [file join $root cells sbl_buf_x2 sbl_buf_x2.mag]]
    set text [string map {"0 A\nport 1 " "0 A\nport 9 " "0 VPWR\nport 9 " "0 VPWR\nport 1 "} $text]
    set path [file join $work cases buf_misnumbered.mag]
    spit $path $text
    lassign [write_lef $path] status output
    list $status [string match "*port VPWR is not port 9*" $output]
} -result {1 1}

test lef-2.6 {a file that is not a layout fails} -body {
    set path [file join $work cases garbled.mag]
    spit $path "not a layout\n"
    lassign [write_lef $path] status output
    list $status [string match "*is not a magic layout*" $output]
} -result {1 1}

test lef-2.7 {a missing layout fails} -body {
    lassign [write_lef [file join $work cases absent.mag]] status output
    list $status [string match "*no layout*" $output]
} -result {1 1}

cleanupTests
