package require Tcl 8.6
package require inifile
package provide hoads::spec 0.1

# The procs are called by their full names. hoads::spec::read is not exported
# because an import would shadow the core read command.

namespace eval hoads::spec {
    # sections and keys of a spec file, in file order
    variable layout {
        band {low_ghz high_ghz}
        ports {source_ohm load_ohm}
        line {sections}
        supply {nominal_v tolerance_pct}
        temperature {low_c high_c}
    }

    variable corner_strings {name process hbt res cap}
    variable corner_numbers {vdd temp}

    variable kit_models {libs.tech ngspice models cornerHBT.lib}
}

proc hoads::spec::fail {code message} {
    return -level 2 -code error -errorcode [list HOADS SPEC $code] $message
}

# plain decimal, exponent allowed, no unit
proc hoads::spec::number {where name text} {
    set pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    if {![regexp $pattern $text]} {
        fail NUMBER "$where: $name \"$text\" is not a plain decimal number without unit"
    }
    set value [expr {double($text)}]
    if {abs($value) > 1e300} {
        fail NUMBER "$where: $name \"$text\" is out of range, its magnitude exceeds 1e300"
    }
    return $value
}

proc hoads::spec::lines_of {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail FILE "$path: no such file or not readable"
    }
    set channel [open $path]
    set lines [split [::read $channel] \n]
    close $channel
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    return $lines
}

proc hoads::spec::listing {words {prefix ""} {suffix ""}} {
    set list {}
    foreach word $words {
        lappend list $prefix$word$suffix
    }
    return [join $list {, }]
}

# Line index of a spec file. inifile silently merges repeated sections, keeps
# the last of repeated keys and skips lines it does not understand, so every
# line is classified here first and each fault reported with its line. Note
# that inifile takes a '#' comment holding '=' for a key, which does no harm
# because only the keys of the layout are looked up.
proc hoads::spec::index {path} {
    variable layout

    set lines [lines_of $path]
    set headers [dict create]
    set keys [dict create]
    set section {}
    set number 0
    foreach line $lines {
        incr number
        set where $path:$number
        set text [string trim $line]

        if {$text eq "" || [string index $text 0] in {; #}} {
            continue
        }

        if {[regexp {^\[([^][]*)\]$} $text -> name]} {
            if {![dict exists $layout $name]} {
                fail UNKNOWN "$where: unknown section \[$name\], expected one of\
                    [listing [dict keys $layout] \[ \]]"
            }
            if {[dict exists $headers $name]} {
                fail DUPLICATE "$where: section \[$name\] appears again, first on line\
                    [dict get $headers $name]"
            }
            dict set headers $name $number
            set section $name
            continue
        }

        if {[regexp {^([^=]*)=} $text -> name]} {
            set name [string trim $name]
            if {$name eq ""} {
                fail SYNTAX "$where: line not understood, the key before \"=\" is missing"
            }
            if {$section eq ""} {
                fail SYNTAX "$where: key $name stands before the first section"
            }
            if {$name ni [dict get $layout $section]} {
                fail UNKNOWN "$where: unknown key $name in section \[$section\],\
                    expected one of [listing [dict get $layout $section]]"
            }
            if {[dict exists $keys $name]} {
                fail DUPLICATE "$where: key $name appears again, first on line\
                    [dict get $keys $name]"
            }
            dict set keys $name $number
            continue
        }

        fail SYNTAX "$where: line not understood, expected \[section\], key = value\
            or a comment starting with ; or #"
    }

    # missing sections and keys
    set last [expr {max(1, [llength $lines])}]
    dict for {name names} $layout {
        if {![dict exists $headers $name]} {
            fail MISSING "$path:$last: section \[$name\] is missing"
        }
        foreach key $names {
            if {![dict exists $keys $key]} {
                fail MISSING "$path:[dict get $headers $name]: section \[$name\] has no key $key"
            }
        }
    }
    return $keys
}

# a value out of range, reported on its line as written
proc hoads::spec::refuse {code key message} {
    upvar 1 path path lines lines texts texts
    set text [dict get $texts $key]
    return -level 2 -code error -errorcode [list HOADS SPEC $code] \
        "$path:[dict get $lines $key]: [format $message $text]"
}

proc hoads::spec::read {path} {
    variable layout

    set lines [index $path]

    set handle [ini::open $path r]
    try {
        set texts [dict create]
        set values [dict create]
        dict for {section names} $layout {
            foreach key $names {
                set text [ini::value $handle $section $key]
                dict set texts $key $text
                dict set values $key [number $path:[dict get $lines $key] $key $text]
            }
        }
    } finally {
        ini::close $handle
    }
    dict with values {}

    # band
    if {$low_ghz <= 0} {
        refuse BAND low_ghz "lower band edge %s GHz must be positive"
    }
    if {$low_ghz >= $high_ghz} {
        refuse BAND low_ghz "lower band edge %s GHz is not below the upper edge\
            [dict get $texts high_ghz] GHz (line [dict get $lines high_ghz])"
    }

    # ports
    foreach key {source_ohm load_ohm} {
        if {[dict get $values $key] <= 0} {
            refuse IMPEDANCE $key "$key %s ohm must be positive"
        }
    }

    # line sections
    if {$sections != floor($sections) || $sections < 1} {
        refuse SECTIONS sections "sections %s is not a whole number of at least 1"
    }

    # supply
    if {$nominal_v <= 0} {
        refuse SUPPLY nominal_v "nominal_v %s V must be positive"
    }
    if {$tolerance_pct < 0 || $tolerance_pct >= 50} {
        refuse TOLERANCE tolerance_pct "tolerance_pct %s must be at least 0 and below 50 %%"
    }

    # temperature
    if {$low_c >= $high_c} {
        refuse TEMPERATURE low_c "low_c %s degC is not below high_c\
            [dict get $texts high_c] degC (line [dict get $lines high_c])"
    }

    set fraction [expr {$tolerance_pct / 100.0}]
    return [dict create \
        band_low_hz [expr {$low_ghz * 1e9}] \
        band_high_hz [expr {$high_ghz * 1e9}] \
        source_ohm $source_ohm \
        load_ohm $load_ohm \
        sections [expr {int($sections)}] \
        vdd_nominal $nominal_v \
        vdd_low [expr {$nominal_v * (1.0 - $fraction)}] \
        vdd_high [expr {$nominal_v * (1.0 + $fraction)}] \
        temp_low $low_c \
        temp_high $high_c \
        path $path \
        lines $lines]
}

proc hoads::spec::require_sections {spec count} {
    if {[dict get $spec sections] != $count} {
        set where [dict get $spec path]:[dict get $spec lines sections]
        fail UNSUPPORTED "$where: sections = [dict get $spec sections], but the generators\
            build only $count sections so far, other counts come with the next release"
    }
    return
}

# Array tables of one kind in a TOML file, as a list of the header line and a
# dict of key -> {line text}. This is no TOML parser, and it reads only values
# that fit on one line.
proc hoads::spec::tables {path kind} {
    set lines [lines_of $path]
    set tables {}
    set inside 0
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]

        if {[regexp {^\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]\s*(#.*)?$} $text -> name]} {
            if {$inside} {
                lappend tables $header $keys
            }
            set inside [expr {$name eq $kind}]
            set header $number
            set keys [dict create]
            continue
        }
        if {[string index $text 0] eq "\["} {
            if {$inside} {
                lappend tables $header $keys
            }
            set inside 0
            continue
        }

        if {$inside && [regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*)$} $text -> key value]} {
            if {[dict exists $keys $key]} {
                fail DUPLICATE "$path:$number: key $key appears again in the \[\[$kind\]\]\
                    table of line $header"
            }
            dict set keys $key [list $number $value]
        }
    }
    if {$inside} {
        lappend tables $header $keys
    }
    if {$tables eq ""} {
        fail MISSING "$path:[expr {max(1, [llength $lines])}]: no \[\[$kind\]\] table"
    }
    return $tables
}

proc hoads::spec::toml_string {path line key text} {
    if {![regexp {^"([^"\\]*)"\s*(#.*)?$} $text -> value]} {
        fail VALUE "$path:$line: $key $text is not a string in double quotes"
    }
    return $value
}

proc hoads::spec::toml_number {path line key text} {
    if {![regexp {^([^\s#]*)\s*(#.*)?$} $text -> value]} {
        set value $text
    }
    return [number $path:$line $key $value]
}

proc hoads::spec::corners {path} {
    variable corner_strings
    variable corner_numbers

    set corners {}
    set names [dict create]
    foreach {header keys} [tables $path corner] {
        set corner [dict create]
        foreach key [concat $corner_strings $corner_numbers] {
            if {![dict exists $keys $key]} {
                fail MISSING "$path:$header: \[\[corner\]\] table has no key $key"
            }
            lassign [dict get $keys $key] line text
            if {$key in $corner_strings} {
                dict set corner $key [toml_string $path $line $key $text]
            } else {
                dict set corner $key [toml_number $path $line $key $text]
            }
        }

        set name [dict get $corner name]
        if {[dict exists $names $name]} {
            fail DUPLICATE "$path:[lindex [dict get $keys name] 0]: corner $name appears\
                again, first in the table of line [dict get $names $name]"
        }
        dict set names $name $header
        lappend corners $corner
    }
    return $corners
}

proc hoads::spec::rows {path} {
    set rows [dict create]
    foreach {header keys} [tables $path spec] {
        set row [dict create]
        foreach key {name figure} {
            if {![dict exists $keys $key]} {
                fail MISSING "$path:$header: \[\[spec\]\] table has no key $key"
            }
            lassign [dict get $keys $key] line text
            dict set row $key [toml_string $path $line $key $text]
        }
        foreach key {min max} {
            if {[dict exists $keys $key]} {
                lassign [dict get $keys $key] line text
                dict set row $key [toml_number $path $line $key $text]
            }
        }
        if {[dict exists $keys stretch]} {
            lassign [dict get $keys stretch] line text
            if {$text ni {true false}} {
                fail VALUE "$path:$line: stretch \"$text\" is neither true nor false"
            }
            dict set row stretch [expr {$text eq "true"}]
        }

        set name [dict get $row name]
        if {[dict exists $rows $name]} {
            fail DUPLICATE "$path:[lindex [dict get $keys name] 0]: row $name appears again"
        }
        dict set rows $name [dict remove $row name]
    }
    return $rows
}

# names from the command line, separated by commas or blanks
proc hoads::spec::pick_corners {corners names} {
    set wanted [regexp -all -inline {[^\s,]+} $names]
    if {$wanted eq ""} {
        return $corners
    }

    set known {}
    foreach corner $corners {
        lappend known [dict get $corner name]
    }
    set picked {}
    set taken {}
    foreach name $wanted {
        set position [lsearch -exact $known $name]
        if {$position < 0} {
            fail CORNER "--corners: unknown corner \"$name\", known corners are [listing $known]"
        }
        if {$name in $taken} {
            fail CORNER "--corners: corner \"$name\" is named twice"
        }
        lappend taken $name
        lappend picked [lindex $corners $position]
    }
    return $picked
}

proc hoads::spec::kit {path} {
    variable kit_models
    set models [join $kit_models /]
    if {$path eq ""} {
        fail KIT "kit path is empty"
    }
    if {![file exists $path]} {
        fail KIT "kit path $path does not exist"
    }
    if {![file isdirectory $path]} {
        fail KIT "kit path $path is not a directory"
    }
    if {![file isfile [file join $path {*}$kit_models]]} {
        fail KIT "kit path $path holds no $models"
    }
    return [file normalize $path]
}
