# Liberty writer, and a reader for what it writes

namespace eval char::liberty {
    variable forms {
        cell_rise delay cell_fall delay rise_transition delay fall_transition delay
        rise_power energy fall_power energy
        rise_constraint constraint fall_constraint constraint
    }
    variable unquoted {clear_preset_var1 clear_preset_var2 timing_type timing_sense}
}

# numbers are written as %.5g, so that equal figures give equal text
proc char::liberty::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
        error "$what: '$value' is not a number"
    }
    set text [format %.5g $value]
    return [expr {$text eq "-0" ? "0" : $text}]
}

proc char::liberty::numbers {values what} {
    return [join [lmap value $values {number $value $what}] ", "]
}

proc char::liberty::quoted {key value} {
    variable unquoted
    return [expr {$key in $unquoted ? $value : "\"$value\""}]
}

proc char::liberty::template_of {library kind rows what} {
    switch -- $kind {
        delay - energy {
            set shape [list [llength [dict get $library slews]] [llength [dict get $library loads]]]
            set name [dict get $library ${kind}_template]
        }
        constraint {
            if {[llength $rows] == 1 && [llength [lindex $rows 0]] == 1} {
                return [list scalar {1 1}]
            }
            if {![dict exists $library constraint]} {
                error "$what: a constraint table other than a single value needs the library's constraint index"
            }
            set shape [list [llength [dict get $library constraint related]] \
                [llength [dict get $library constraint constrained]]]
            set name constraint_template
        }
    }
    return [list $name $shape]
}

proc char::liberty::table {library form rows indent what} {
    variable forms
    if {![dict exists $forms $form]} {
        error "$what: unknown table $form"
    }
    lassign [template_of $library [dict get $forms $form] $rows $what] template shape
    lassign $shape count width
    if {[llength $rows] != $count} {
        error "$what: $form has [llength $rows] rows, expected $count"
    }
    set lines [list "$indent$form ($template) \{"]
    set texts [list]
    set index 0
    foreach row $rows {
        if {[llength $row] != $width} {
            error "$what: $form row $index has [llength $row] values, expected $width"
        }
        lappend texts "\"[numbers $row "$what $form"]\""
        incr index
    }
    lappend lines "$indent    values ([join $texts ", \\\n$indent            "]) ;"
    lappend lines "$indent\}"
    return $lines
}

# energy tables, where any pin has one
proc char::liberty::has_power {library} {
    foreach cell [dict get $library cells] {
        foreach pin [dict get $cell pins] {
            if {[dict exists $pin power] && [llength [dict get $pin power]] > 0} {
                return 1
            }
        }
    }
    return 0
}

proc char::liberty::templates {library} {
    set lines [list]
    set slews [numbers [dict get $library slews] slews]
    set loads [numbers [dict get $library loads] loads]
    set groups [list lu_table_template [dict get $library delay_template] input_net_transition]
    if {[has_power $library]} {
        lappend groups power_lut_template [dict get $library energy_template] input_transition_time
    }
    foreach {group name variable} $groups {
        lappend lines "    $group ($name) \{" \
            "        variable_1 : $variable ;" \
            "        variable_2 : total_output_net_capacitance ;" \
            "        index_1 (\"$slews\") ;" \
            "        index_2 (\"$loads\") ;" \
            "    \}"
    }
    if {[dict exists $library constraint]} {
        lappend lines "    lu_table_template (constraint_template) \{" \
            "        variable_1 : related_pin_transition ;" \
            "        variable_2 : constrained_pin_transition ;" \
            "        index_1 (\"[numbers [dict get $library constraint related] {constraint index}]\") ;" \
            "        index_2 (\"[numbers [dict get $library constraint constrained] {constraint index}]\") ;" \
            "    \}"
    }
    return $lines
}

proc char::liberty::header {library} {
    set corner [dict get $library corner]
    set thresholds [dict get $library thresholds]
    set vdd [number [dict get $corner vdd] vdd]
    set temp [number [dict get $corner temp] temperature]
    set conditions [dict get $library conditions]
    set lines [list \
        "/* written by [dict get $library by] from [dict get $library source] */" \
        "library ([dict get $library name]) \{" \
        "    delay_model : table_lookup ;" \
        "    time_unit : \"1ns\" ;" \
        "    voltage_unit : \"1V\" ;" \
        "    current_unit : \"1uA\" ;" \
        "    pulling_resistance_unit : \"1kohm\" ;" \
        "    leakage_power_unit : \"1pW\" ;" \
        "    capacitive_load_unit (1, [dict get $library load_unit]) ;"]
    foreach {key name} {input input output output lower slew_lower upper slew_upper} {
        set percent [number [expr {100.0 * [dict get $thresholds $key]}] "$key threshold"]
        foreach edge {rise fall} {
            lappend lines "    ${name}_threshold_pct_$edge : $percent ;"
        }
    }
    lappend lines "    slew_derate_from_library : 1 ;" \
        "    nom_process : 1 ;" \
        "    nom_voltage : $vdd ;" \
        "    nom_temperature : $temp ;" \
        "    default_cell_leakage_power : 0 ;" \
        "    default_fanout_load : 1 ;" \
        "    default_inout_pin_cap : 0 ;" \
        "    default_input_pin_cap : 0 ;" \
        "    default_output_pin_cap : 0 ;" \
        "    default_leakage_power_density : 0 ;"
    dict for {supply volts} [dict get $library voltages] {
        lappend lines "    voltage_map ($supply, [number $volts "voltage of $supply"]) ;"
    }
    lappend lines "    operating_conditions ($conditions) \{" \
        "        process : 1 ;" \
        "        voltage : $vdd ;" \
        "        temperature : $temp ;" \
        "    \}" \
        "    default_operating_conditions : $conditions ;"
    return [concat $lines [templates $library]]
}

proc char::liberty::pin {library cell pin} {
    set name [dict get $pin name]
    set what "[dict get $cell name] pin $name"
    set lines [list "        pin ($name) \{" "            direction : [dict get $pin direction] ;" \
        "            related_power_pin : VPWR ;" "            related_ground_pin : VGND ;"]
    foreach key {capacitance rise_capacitance fall_capacitance} {
        if {[dict exists $pin $key]} {
            lappend lines "            $key : [number [dict get $pin $key] "$what $key"] ;"
        }
    }
    if {[dict exists $pin clock] && [dict get $pin clock]} {
        lappend lines "            clock : true ;"
    }
    if {[dict exists $pin max_capacitance]} {
        lappend lines "            max_capacitance : [number [dict get $pin max_capacitance] "$what max_capacitance"] ;"
    }
    if {[dict exists $pin function]} {
        lappend lines "            function : \"[dict get $pin function]\" ;"
    }
    foreach timing [expr {[dict exists $pin timing] ? [dict get $pin timing] : {}}] {
        lappend lines "            timing () \{" \
            "                related_pin : \"[dict get $timing related]\" ;" \
            "                timing_type : [dict get $timing type] ;"
        if {[dict exists $timing sense]} {
            lappend lines "                timing_sense : [dict get $timing sense] ;"
        }
        if {[dict exists $timing when]} {
            lappend lines "                when : \"[dict get $timing when]\" ;"
        }
        if {[dict size [dict get $timing tables]] == 0} {
            error "$what: a timing group from [dict get $timing related] holds no table"
        }
        dict for {form rows} [dict get $timing tables] {
            lappend lines {*}[table $library $form $rows "                " $what]
        }
        lappend lines "            \}"
    }
    foreach power [expr {[dict exists $pin power] ? [dict get $pin power] : {}}] {
        lappend lines "            internal_power () \{" \
            "                related_pin : \"[dict get $power related]\" ;"
        if {[dict exists $power when]} {
            lappend lines "                when : \"[dict get $power when]\" ;"
        }
        dict for {form rows} [dict get $power tables] {
            lappend lines {*}[table $library $form $rows "                " $what]
        }
        lappend lines "            \}"
    }
    lappend lines "        \}"
    return $lines
}

proc char::liberty::cell {library cell} {
    set name [dict get $cell name]
    set lines [list "    cell ($name) \{" "        area : [number [dict get $cell area] "$name area"] ;"]
    set leakage [dict get $cell leakage]
    if {[llength $leakage] > 0} {
        set sum 0.0
        foreach state $leakage {
            set sum [expr {$sum + [dict get $state value]}]
        }
        lappend lines "        cell_leakage_power : [number [expr {$sum / [llength $leakage]}] "$name leakage"] ;"
    }
    dict for {supply type} [dict get $cell pg_pins] {
        lappend lines "        pg_pin ($supply) \{" "            voltage_name : $supply ;" \
            "            pg_type : $type ;" "        \}"
    }
    foreach state $leakage {
        lappend lines "        leakage_power () \{" \
            "            when : \"[dict get $state when]\" ;" \
            "            value : [number [dict get $state value] "$name leakage"] ;" \
            "        \}"
    }
    set storage [dict get $cell storage]
    if {[llength $storage] > 0} {
        lappend lines "        [dict get $storage kind] ([join [dict get $storage names] {, }]) \{"
        dict for {key value} [dict get $storage attributes] {
            lappend lines "            $key : [quoted $key $value] ;"
        }
        lappend lines "        \}"
    }
    foreach pin [dict get $cell pins] {
        lappend lines {*}[pin $library $cell $pin]
    }
    lappend lines "    \}"
    return $lines
}

proc char::liberty::text {library} {
    set lines [header $library]
    foreach cell [dict get $library cells] {
        lappend lines {*}[cell $library $cell]
    }
    lappend lines "\}"
    return "[join $lines \n]\n"
}

# written through a temporary file, so that a failed run leaves no Liberty
proc char::liberty::write {library path} {
    set text [text $library]
    file mkdir [file dirname $path]
    set channel [open $path.part w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.part $path
    return $path
}

# reader: a group is a dict of kind, names, attributes (name to value, or
# to a list of values for a complex attribute) and groups

proc char::liberty::tokens {text} {
    set text [regsub -all {\\[ \t\r]*\n} $text " "]
    set pattern {/\*(?:[^*]|\*+[^*/])*\*+/|//[^\n]*|"[^"]*"|[(){}:;,]|[^\s(){}:;,"]+}
    return [lmap token [regexp -all -inline $pattern $text] {
        expr {[string match /* $token] ? [continue] : $token}
    }]
}

proc char::liberty::parse {text {where Liberty}} {
    set tokens [tokens $text]
    set stack [list [dict create kind file names {} attributes {} groups {}]]
    set at 0
    set count [llength $tokens]
    while {$at < $count} {
        set word [lindex $tokens $at]
        incr at
        if {$word eq ";"} {
            continue
        }
        if {$word eq "\}"} {
            if {[llength $stack] < 2} {
                error "$where: one \} too many"
            }
            set group [lindex $stack end]
            set stack [lrange $stack 0 end-1]
            set parent [lindex $stack end]
            dict lappend parent groups $group
            lset stack end $parent
            continue
        }
        set next [lindex $tokens $at]
        if {$next eq ":"} {
            incr at
            set value [list]
            while {$at < $count && [lindex $tokens $at] ni {; \}}} {
                lappend value [string trim [lindex $tokens $at] \"]
                incr at
            }
            set group [lindex $stack end]
            dict set group attributes $word [join $value " "]
            lset stack end $group
        } elseif {$next eq "("} {
            set end [lsearch -exact -start $at $tokens ")"]
            if {$end < 0} {
                error "$where: no ) after $word"
            }
            set values [lmap token [lrange $tokens [expr {$at + 1}] [expr {$end - 1}]] {
                expr {$token eq "," ? [continue] : [string trim $token \"]}
            }]
            set at [expr {$end + 1}]
            if {[lindex $tokens $at] eq "\{"} {
                incr at
                lappend stack [dict create kind $word names $values attributes {} groups {}]
            } else {
                set group [lindex $stack end]
                dict set group attributes $word $values
                lset stack end $group
            }
        } else {
            error "$where: unexpected '$word'"
        }
    }
    if {[llength $stack] != 1} {
        error "$where: cut off inside [dict get [lindex $stack end] kind]"
    }
    set libraries [lmap group [dict get [lindex $stack 0] groups] {
        expr {[dict get $group kind] eq "library" ? $group : [continue]}
    }]
    if {[llength $libraries] != 1} {
        error "$where: not exactly one library group"
    }
    return [lindex $libraries 0]
}

proc char::liberty::read_file {path} {
    if {![file isfile $path]} {
        error "missing Liberty $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [parse $text $path]
}

proc char::liberty::children {group kind} {
    return [lmap child [dict get $group groups] {
        expr {[dict get $child kind] eq $kind ? $child : [continue]}
    }]
}

proc char::liberty::child {group kind name} {
    foreach found [children $group $kind] {
        if {$name in [dict get $found names]} {
            return $found
        }
    }
    return {}
}

proc char::liberty::attribute {group name {default ""}} {
    if {[dict exists $group attributes $name]} {
        return [dict get $group attributes $name]
    }
    return $default
}

# a table's values as rows of numbers
proc char::liberty::rows {group} {
    return [lmap row [attribute $group values] {
        lmap value [split $row ,] {string trim $value}
    }]
}

# Boolean functions in Liberty's syntax, as trees: {pin NAME}, {const 0},
# {not X}, and {and X Y}, {xor X Y} or {or X Y}. Liberty binds ! and ' before
# ^, ^ before & (or * or a space), and & before | (or +).

proc char::liberty::function_tokens {text} {
    set tokens [list]
    foreach token [regexp -all -inline {[A-Za-z_][\w\[\]]*|[01]|[!'&*|+^()]|\S} $text] {
        if {![regexp {^([A-Za-z_][\w\[\]]*|[01]|[!'&*|+^()])$} $token]} {
            error "function '$text': unexpected '$token'"
        }
        lappend tokens $token
    }
    if {[llength $tokens] == 0} {
        error "function '$text' is empty"
    }
    return $tokens
}

proc char::liberty::expression {text} {
    variable function_text $text
    variable function_at 0
    variable function_list [function_tokens $text]
    set tree [parse_or]
    if {$function_at < [llength $function_list]} {
        error "function '$text': unexpected '[lindex $function_list $function_at]'"
    }
    return $tree
}

proc char::liberty::peek {} {
    variable function_list
    variable function_at
    return [lindex $function_list $function_at]
}

proc char::liberty::parse_or {} {
    variable function_at
    set tree [parse_and]
    while {[peek] in {| +}} {
        incr function_at
        set tree [list or $tree [parse_and]]
    }
    return $tree
}

# a factor that follows another with no operator between them is ANDed
proc char::liberty::parse_and {} {
    variable function_at
    set tree [parse_xor]
    while {[peek] in {& *} || [regexp {^([A-Za-z_]|[01!(])} [peek]]} {
        if {[peek] in {& *}} {
            incr function_at
        }
        set tree [list and $tree [parse_xor]]
    }
    return $tree
}

proc char::liberty::parse_xor {} {
    variable function_at
    set tree [parse_not]
    while {[peek] eq "^"} {
        incr function_at
        set tree [list xor $tree [parse_not]]
    }
    return $tree
}

proc char::liberty::parse_not {} {
    variable function_at
    variable function_text
    set token [peek]
    incr function_at
    if {$token eq "!"} {
        set tree [list not [parse_not]]
    } elseif {$token eq "("} {
        set tree [parse_or]
        if {[peek] ne ")"} {
            error "function '$function_text': no ) to close a ("
        }
        incr function_at
    } elseif {$token in {0 1}} {
        set tree [list const $token]
    } elseif {[regexp {^[A-Za-z_]} $token]} {
        set tree [list pin $token]
    } elseif {$token eq ""} {
        error "function '$function_text' ends too soon"
    } else {
        error "function '$function_text': unexpected '$token'"
    }
    while {[peek] eq "'"} {
        incr function_at
        set tree [list not $tree]
    }
    return $tree
}

proc char::liberty::function_pins {tree} {
    switch -- [lindex $tree 0] {
        pin {return [list [lindex $tree 1]]}
        const {return {}}
        not {return [function_pins [lindex $tree 1]]}
        default {
            return [lsort -unique [concat [function_pins [lindex $tree 1]] [function_pins [lindex $tree 2]]]]
        }
    }
}

# 0 or 1 for levels, a dict of pin to 0 or 1
proc char::liberty::evaluate {tree levels} {
    switch -- [lindex $tree 0] {
        pin {
            set pin [lindex $tree 1]
            if {![dict exists $levels $pin] || [dict get $levels $pin] ni {0 1}} {
                error "function needs a level of $pin"
            }
            return [dict get $levels $pin]
        }
        const {return [lindex $tree 1]}
        not {return [expr {![evaluate [lindex $tree 1] $levels]}]}
        and {return [expr {[evaluate [lindex $tree 1] $levels] && [evaluate [lindex $tree 2] $levels]}]}
        or {return [expr {[evaluate [lindex $tree 1] $levels] || [evaluate [lindex $tree 2] $levels]}]}
        xor {return [expr {[evaluate [lindex $tree 1] $levels] != [evaluate [lindex $tree 2] $levels]}]}
    }
    error "no function node [lindex $tree 0]"
}

# the same function as a Verilog expression; a binary operand of another
# operator is bracketed, since Verilog binds & before ^
proc char::liberty::verilog {tree} {
    set kind [lindex $tree 0]
    switch -- $kind {
        pin {return [lindex $tree 1]}
        const {return 1'b[lindex $tree 1]}
        not {
            set inner [lindex $tree 1]
            set text [verilog $inner]
            return [expr {[lindex $inner 0] in {and or xor} ? "~($text)" : "~$text"}]
        }
    }
    set operator [dict get {and & or | xor ^} $kind]
    set parts [list]
    foreach operand [lrange $tree 1 2] {
        set text [verilog $operand]
        if {[lindex $operand 0] in {and or xor} && [lindex $operand 0] ne $kind} {
            set text ($text)
        }
        lappend parts $text
    }
    return [join $parts " $operator "]
}
