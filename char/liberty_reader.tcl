namespace eval newt::liberty {
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}

    # Tcl takes the greediness of a whole RE from its first quantifier, so
    # the comment pattern is written without a lazy quantifier. A bus index
    # such as A_ADDR[5:0] stays inside its word.
    variable token_pattern {\\[ \t]*\r?\n|/\*(?:[^*]|\*+[^*/])*\*+/|"(?:[^"\\\n]|\\\r?\n|\\[^\n])*"|[{}();:,]|(?:[^\s{}();:,"\\/\[]|/(?!\*)|\[[^\]\s]*\])+}

    # Parser state, for one text at a time
    variable kinds {}
    variable values {}
    variable lines {}
    variable position 0
    variable source ""

    # A group of these types found anywhere else means that a group above
    # it lost its closing brace.
    variable parents {
        cell {library}
        pin {cell bus bundle test_cell}
        timing {pin bus bundle}
    }
}

# Reading
proc newt::liberty::read {file} {
    if {![file exists $file]} {
        error "Liberty file $file is missing"
    }
    set fh [open $file]
    set text [::read $fh]
    close $fh
    return [parse $text $file]
}

proc newt::liberty::parse {text {name "Liberty text"}} {
    variable kinds
    variable values
    variable lines
    variable position
    variable source

    set source $name
    tokenize $text
    set position 0
    try {
        if {[llength $kinds] == 0} {
            error "$source holds no Liberty group"
        }
        set group [statement {}]
        if {[dict get $group kind] ne "group"} {
            error "$source line [dict get $group line]: the file does not begin with a group"
        }
        if {$position < [llength $kinds]} {
            set line [lindex $lines $position]
            if {[lindex $values $position] eq "\}"} {
                error "$source line $line: a '\}' closes no group"
            }
            error "$source line $line: text follows the end of [describe $group]"
        }
    } finally {
        set kinds {}
        set values {}
        set lines {}
    }
    return [dict remove $group kind]
}

# Tokens
#
# Each token is a kind (word, string or punct), its text and its line.
# Comments and backslash continuations are dropped here.
proc newt::liberty::tokenize {text} {
    variable token_pattern
    variable kinds
    variable values
    variable lines

    set kinds {}
    set values {}
    set lines {}
    set breaks [lmap pair [regexp -all -inline -indices \n $text] {lindex $pair 0}]
    set next_break 0
    set line 1
    set previous 0
    foreach pair [regexp -all -inline -indices $token_pattern $text] {
        lassign $pair first last
        check_gap $text $previous $first $breaks
        set previous [expr {$last + 1}]

        while {$next_break < [llength $breaks] && [lindex $breaks $next_break] < $first} {
            incr next_break
            incr line
        }
        set token [string range $text $first $last]
        set lead [string index $token 0]
        if {$lead eq "\\" || [string match {/\**} $token]} {
            continue
        }
        if {$lead eq "\""} {
            lappend kinds string
            lappend values [regsub -all {\\\r?\n} [string range $token 1 end-1] ""]
        } elseif {[string length $token] == 1 && [string first $lead "\{\}();:,"] >= 0} {
            lappend kinds punct
            lappend values $token
        } else {
            lappend kinds word
            lappend values $token
        }
        lappend lines $line
    }
    check_gap $text $previous [string length $text] $breaks
}

# Text between two tokens may only be white space
proc newt::liberty::check_gap {text from to breaks} {
    variable source
    if {$to <= $from} {
        return
    }
    if {![regexp -indices {\S} [string range $text $from [expr {$to - 1}]] where]} {
        return
    }
    set offset [expr {$from + [lindex $where 0]}]
    set line 1
    foreach break $breaks {
        if {$break >= $offset} {
            break
        }
        incr line
    }
    set character [string index $text $offset]
    if {$character eq "\""} {
        error "$source line $line: unbalanced quote, the string is not closed on its line"
    }
    if {[string range $text $offset [expr {$offset + 1}]] eq "/*"} {
        error "$source line $line: the comment is not closed"
    }
    if {$character eq "\\"} {
        error "$source line $line: a backslash that does not end its line"
    }
    error "$source line $line: unexpected character \"$character\""
}

# Statements
#
# A statement is a simple attribute (name : value ;), a complex attribute
# (name (args) ;) or a group (name (args) { statements }).
proc newt::liberty::statement {enclosing} {
    variable kinds
    variable values
    variable lines
    variable position
    variable source
    variable parents

    set count [llength $kinds]
    set name [lindex $values $position]
    set line [lindex $lines $position]
    if {[lindex $kinds $position] ne "word"} {
        error "$source line $line: expected an attribute or a group, found \"$name\""
    }
    incr position
    if {$position >= $count} {
        error "$source line $line: $name ends the file without ':' or '('"
    }
    set mark [lindex $values $position]
    set mark_kind [lindex $kinds $position]

    # Simple attribute
    if {$mark eq ":" && $mark_kind eq "punct"} {
        incr position
        if {$position >= $count || [lindex $kinds $position] eq "punct"} {
            error "$source line $line: attribute $name has no value"
        }
        set value [lindex $values $position]
        incr position
        if {[lindex $values $position] ne ";" || [lindex $kinds $position] ne "punct"} {
            error "$source line $line: attribute $name has no semicolon"
        }
        incr position
        return [dict create kind simple name $name value $value line $line]
    }
    if {$mark ne "(" || $mark_kind ne "punct"} {
        error "$source line $line: $name is followed by \"$mark\", not by ':' or '('"
    }

    # Arguments
    incr position
    set arguments {}
    set argument_lines {}
    set expect_argument 1
    while 1 {
        if {$position >= $count} {
            error "$source line $line: unbalanced parenthesis, the '(' after $name is not closed"
        }
        set kind [lindex $kinds $position]
        set token [lindex $values $position]
        if {$kind eq "punct"} {
            if {$token eq ")"} {
                break
            }
            if {$token eq "," && !$expect_argument} {
                set expect_argument 1
                incr position
                continue
            }
            if {$token in {";" "\{" "\}" ":"}} {
                error "$source line $line: unbalanced parenthesis, the '(' after $name is not closed"
            }
            error "$source line [lindex $lines $position]: unexpected \"$token\" in the arguments of $name"
        }
        lappend arguments $token
        lappend argument_lines [lindex $lines $position]
        set expect_argument 0
        incr position
    }
    incr position
    set mark [lindex $values $position]
    set mark_kind [lindex $kinds $position]

    # Complex attribute
    if {$mark eq ";" && $mark_kind eq "punct"} {
        incr position
        return [dict create kind complex name $name value $arguments line $line lines $argument_lines]
    }
    if {$mark eq ")" && $mark_kind eq "punct"} {
        error "$source line [lindex $lines $position]: unbalanced parenthesis, a ')' after $name closes nothing"
    }
    if {$mark ne "\{" || $mark_kind ne "punct"} {
        error "$source line $line: attribute $name has no semicolon"
    }

    # Group
    incr position
    set group [dict create kind group type $name names $arguments line $line source $source attributes {} groups {}]
    if {[dict size $enclosing] && [dict exists $parents $name] && [dict get $enclosing type] ni [dict get $parents $name]} {
        error "$source line $line: [describe $group] begins inside [describe $enclosing], which opens on line [dict get $enclosing line] and is not closed"
    }
    while 1 {
        if {$position >= $count} {
            error "$source line $line: [describe $group] is not closed"
        }
        if {[lindex $values $position] eq "\}" && [lindex $kinds $position] eq "punct"} {
            incr position
            break
        }
        set item [statement $group]
        if {[dict get $item kind] eq "group"} {
            dict lappend group groups [dict remove $item kind]
        } else {
            dict lappend group attributes $item
        }
    }
    return $group
}

# Groups and attributes
proc newt::liberty::describe {group} {
    return "[dict get $group type] ([join [dict get $group names] {, }])"
}

proc newt::liberty::where {group} {
    return "[dict get $group source] line [dict get $group line]"
}

proc newt::liberty::groups {group {type ""}} {
    if {$type eq ""} {
        return [dict get $group groups]
    }
    set found {}
    foreach child [dict get $group groups] {
        if {[dict get $child type] eq $type} {
            lappend found $child
        }
    }
    return $found
}

proc newt::liberty::group {group type {name ""}} {
    foreach child [groups $group $type] {
        if {$name eq "" || $name in [dict get $child names]} {
            return $child
        }
    }
    set wanted [expr {$name eq "" ? "$type group" : "$type $name"}]
    error "[where $group]: [describe $group] has no $wanted"
}

proc newt::liberty::attribute_entry {group name} {
    foreach attribute [dict get $group attributes] {
        if {[dict get $attribute name] eq $name} {
            return $attribute
        }
    }
    return {}
}

proc newt::liberty::has_attribute {group name} {
    return [expr {[dict size [attribute_entry $group $name]] > 0}]
}

# The value of the first attribute called name: a string for a simple
# attribute, a list of arguments for a complex one
proc newt::liberty::attribute {group name args} {
    if {[llength $args] > 1} {
        error "wrong # args: should be \"newt::liberty::attribute group name ?default?\""
    }
    set attribute [attribute_entry $group $name]
    if {[dict size $attribute]} {
        return [dict get $attribute value]
    }
    if {[llength $args]} {
        return [lindex $args 0]
    }
    error "[where $group]: [describe $group] has no attribute $name"
}

# Cells and pins
proc newt::liberty::cells {library} {
    return [lmap cell [groups $library cell] {lindex [dict get $cell names] 0}]
}

proc newt::liberty::cell {library name} {
    return [group $library cell $name]
}

proc newt::liberty::pins {cell} {
    set names {}
    foreach pin [groups $cell pin] {
        lappend names {*}[dict get $pin names]
    }
    return $names
}

proc newt::liberty::pin {cell name} {
    return [group $cell pin $name]
}

proc newt::liberty::related_pins {timing} {
    return [regexp -all -inline {[^\s,]+} [attribute $timing related_pin ""]]
}

proc newt::liberty::timings {pin {related ""}} {
    set found {}
    foreach timing [groups $pin timing] {
        if {$related eq "" || $related in [related_pins $timing]} {
            lappend found $timing
        }
    }
    return $found
}

# Tables
#
# Returns a dict of index_1, index_2 and values, with values a list of rows.
# A table with one index has one row, a scalar table one row of one value.
proc newt::liberty::table {group type} {
    variable number

    set table [group $group $type]
    set place [where $table]
    set source [dict get $table source]
    if {[has_attribute $table index_3]} {
        error "$place: $type has an index_3, and tables of three dimensions are not read"
    }

    # Indices
    set index {}
    foreach name {index_1 index_2} {
        set entries [split_numbers [join [attribute $table $name {}] ,]]
        foreach entry $entries {
            if {![regexp $number $entry]} {
                error "$place: $name of $type holds \"$entry\", which is not a number"
            }
        }
        dict set index $name $entries
    }
    set index_1 [dict get $index index_1]
    set index_2 [dict get $index index_2]
    if {[llength $index_2] && ![llength $index_1]} {
        error "$place: $type has an index_2 but no index_1"
    }
    if {[llength $index_2]} {
        lassign [list [llength $index_1] [llength $index_2] index_2] rows width along
    } elseif {[llength $index_1]} {
        lassign [list 1 [llength $index_1] index_1] rows width along
    } else {
        lassign {1 1 "a scalar"} rows width along
    }

    # Rows
    set values [attribute_entry $table values]
    if {![dict size $values] || [dict get $values kind] ne "complex"} {
        error "$place: $type has no values attribute"
    }
    set texts [dict get $values value]
    if {$along eq "a scalar" && ([llength $texts] > 1 || [llength [split_numbers [lindex $texts 0]]] > 1)} {
        error "$place: $type has no index_1 of its own, and indices are not taken from templates"
    }
    if {[llength $texts] != $rows} {
        set needed [expr {$along eq "index_2" ? "index_1 has $rows" : "it needs one"}]
        error "$source line [dict get $values line]: $type has [llength $texts] rows of values where $needed"
    }
    set matrix {}
    set row 0
    foreach text $texts line [dict get $values lines] {
        incr row
        set entries [split_numbers $text]
        foreach entry $entries {
            if {![regexp $number $entry]} {
                error "$source line $line: $type value \"$entry\" in row $row is not a number"
            }
        }
        if {[llength $entries] != $width} {
            error "$source line $line: row $row of $type has length [llength $entries] where $along has length $width"
        }
        lappend matrix [lmap entry $entries {expr {double($entry)}}]
    }
    return [dict create index_1 $index_1 index_2 $index_2 values $matrix]
}

proc newt::liberty::split_numbers {text} {
    return [regexp -all -inline {[^\s,]+} $text]
}

# Boolean expressions of function and when
#
# The tree is {pin NAME}, {const 0|1}, {not TREE}, or {and|or|xor TREE TREE ...}.
# Precedence follows the Liberty Reference Manual, pin group, function
# attribute: inversion first, then XOR, then AND, then OR. XOR binds more
# tightly than AND there, unlike Verilog.
proc newt::liberty::expression {text} {
    set tokens {}
    foreach pair [regexp -all -inline -indices {\s+|[A-Za-z_][A-Za-z0-9_]*|[0-9]+|.} $text] {
        set token [string range $text {*}$pair]
        if {[string is space $token]} {
            continue
        }
        set at [lindex $pair 0]
        if {[regexp {^[0-9]+$} $token] && $token ni {0 1}} {
            error "Boolean expression \"$text\": \"$token\" at character [expr {$at + 1}] is neither a pin nor the constant 0 or 1"
        }
        if {[string length $token] == 1 && ![regexp {[A-Za-z_01!'^*&+|()]} $token]} {
            error "Boolean expression \"$text\": unknown operator \"$token\" at character [expr {$at + 1}]"
        }
        lappend tokens [list $token $at]
    }
    set state [dict create text $text tokens $tokens position 0]
    set tree [expression_or state]
    if {[dict get $state position] < [llength $tokens]} {
        lassign [lindex $tokens [dict get $state position]] token at
        error "Boolean expression \"$text\": unexpected \"$token\" at character [expr {$at + 1}]"
    }
    return $tree
}

proc newt::liberty::peek {stateName} {
    upvar 1 $stateName state
    return [lindex [dict get $state tokens] [dict get $state position] 0]
}

proc newt::liberty::expression_or {stateName} {
    upvar 1 $stateName state
    set terms [list [expression_and state]]
    while {[peek state] in {+ |}} {
        dict incr state position
        lappend terms [expression_and state]
    }
    return [chain or $terms]
}

# Juxtaposed operands are ANDed, so an operand that begins where an
# operator could stand continues the product.
proc newt::liberty::expression_and {stateName} {
    upvar 1 $stateName state
    set terms [list [expression_xor state]]
    while 1 {
        set token [peek state]
        if {$token in {* &}} {
            dict incr state position
        } elseif {$token eq "" || $token in {+ | ^ ) '}} {
            break
        }
        lappend terms [expression_xor state]
    }
    return [chain and $terms]
}

proc newt::liberty::expression_xor {stateName} {
    upvar 1 $stateName state
    set terms [list [expression_not state]]
    while {[peek state] eq "^"} {
        dict incr state position
        lappend terms [expression_not state]
    }
    return [chain xor $terms]
}

proc newt::liberty::expression_not {stateName} {
    upvar 1 $stateName state
    if {[peek state] eq "!"} {
        dict incr state position
        return [list not [expression_not state]]
    }
    set tree [expression_primary state]
    while {[peek state] eq "'"} {
        dict incr state position
        set tree [list not $tree]
    }
    return $tree
}

proc newt::liberty::expression_primary {stateName} {
    upvar 1 $stateName state
    set text [dict get $state text]
    set tokens [dict get $state tokens]
    set position [dict get $state position]
    if {$position >= [llength $tokens]} {
        error "Boolean expression \"$text\": an operand is missing at the end"
    }
    lassign [lindex $tokens $position] token at
    dict incr state position
    if {$token eq "("} {
        set tree [expression_or state]
        if {[peek state] ne ")"} {
            error "Boolean expression \"$text\": the '(' at character [expr {$at + 1}] is not closed"
        }
        dict incr state position
        return $tree
    }
    if {$token in {0 1}} {
        return [list const $token]
    }
    if {[regexp {^[A-Za-z_]} $token]} {
        return [list pin $token]
    }
    error "Boolean expression \"$text\": an operand is missing before \"$token\" at character [expr {$at + 1}]"
}

proc newt::liberty::chain {operator terms} {
    if {[llength $terms] == 1} {
        return [lindex $terms 0]
    }
    set flat [list $operator]
    foreach term $terms {
        if {[lindex $term 0] eq $operator} {
            lappend flat {*}[lrange $term 1 end]
        } else {
            lappend flat $term
        }
    }
    return $flat
}

proc newt::liberty::expression_pins {tree} {
    switch -- [lindex $tree 0] {
        pin {
            return [list [lindex $tree 1]]
        }
        const {
            return {}
        }
        default {
            set names {}
            foreach term [lrange $tree 1 end] {
                foreach name [expression_pins $term] {
                    if {$name ni $names} {
                        lappend names $name
                    }
                }
            }
            return $names
        }
    }
}
