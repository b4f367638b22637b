package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set rundir [file join $root build tests schematic]
file mkdir $rundir
configure {*}$argv

foreach library {files spiral netlist measure schematic} {
    source [file join $root lib hoads $library.tcl]
}
source [file join $root tests cases schematic sizes.tcl]
set cells [hoads::netlist::cells $sizes]
set kit [file join $env(PDK_ROOT) ihp-sg13g2]
set env(PDK) ihp-sg13g2
set env(OMP_NUM_THREADS) 1
set env(OMP_WAIT_POLICY) PASSIVE

# Parameters of the descriptions that the kit symbols never write: le and we of npn13G2. The
# symbol fixes them in its lvs_format only, and the model uses them for nothing but El.
set ignored {npn13G2 {le we}}

# The inductor symbol always writes m, which the descriptions leave out, so m=1 is set.
set added {inductor2 {m 1}}

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error, returned $message"
    }
    return [list [dict get $options -errorcode] $message]
}

proc contents {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc cell_named {name} {
    global cells
    foreach cell $cells {
        if {[dict get $cell name] eq $name} {
            return $cell
        }
    }
    error "no cell $name"
}

# SPICE number with an optional scale suffix
proc spice_number {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?$} \
            $text -> mantissa suffix]} {
        return {}
    }
    set scale [expr {$suffix eq "" ? 1.0 : [dict get $scales [string tolower $suffix]]}]
    expr {$mantissa * $scale}
}

# numbers after their suffixes, so that 10u equals 1e-05; anything else as text
proc same_value {first second} {
    set one [spice_number $first]
    set other [spice_number $second]
    if {$one eq "" || $other eq ""} {
        return [string equal -nocase $first $second]
    }
    expr {abs($one - $other) <= 1e-12 * max(abs($one), abs($other))}
}

# cells of a SPICE text: name -> {ports {...} instances {{name nets model params} ...}}
proc spice_cells {text} {
    set found [dict create]
    set current {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index $line 0] eq "*"} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set current [lindex $words 1]
            dict set found $current [dict create ports [lrange $words 2 end] instances {}]
        } elseif {$first eq ".ends"} {
            set current {}
        } elseif {$current ne "" && [string index $first 0] ne "."} {
            set nets {}
            set params {}
            foreach word [lrange $words 1 end] {
                if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                    lappend params $key $value
                } else {
                    lappend nets $word
                }
            }
            dict with found $current {
                lappend instances [list [lindex $words 0] [lrange $nets 0 end-1] [lindex $nets end] $params]
            }
        }
    }
    return $found
}

# differences of one cell's instances, xschem against hoads::netlist::spice_cell
proc instance_differences {expected actual} {
    global ignored added
    set wrong {}
    if {[llength $expected] != [llength $actual]} {
        lappend wrong "[llength $actual] instances, expected [llength $expected]"
    }
    set byname [dict create]
    foreach instance $actual {
        dict set byname [string tolower [lindex $instance 0]] $instance
    }
    foreach instance $expected {
        lassign $instance name nets model params
        if {![dict exists $byname [string tolower $name]]} {
            lappend wrong "$name is missing"
            continue
        }
        lassign [dict get $byname [string tolower $name]] -> other_nets other_model other_params
        if {$other_model ne $model} {
            lappend wrong "$name has model $other_model, expected $model"
        }
        if {$other_nets ne $nets} {
            lappend wrong "$name has nets {$other_nets}, expected {$nets}"
        }
        set skip [expr {[dict exists $ignored $model] ? [dict get $ignored $model] : {}}]
        set extra [expr {[dict exists $added $model] ? [dict get $added $model] : {}}]
        foreach {key value} $params {
            if {$key in $skip} {
                continue
            }
            if {![dict exists $other_params $key]} {
                lappend wrong "$name has no $key"
            } elseif {![same_value [dict get $other_params $key] $value]} {
                lappend wrong "$name has $key=[dict get $other_params $key], expected $value"
            }
        }
        foreach {key value} $other_params {
            if {[dict exists $params $key]} {
                continue
            }
            if {![dict exists $extra $key] || ![same_value $value [dict get $extra $key]]} {
                lappend wrong "$name has $key=$value, which the description does not give"
            }
        }
    }
    return $wrong
}

# Only the last --tcl option of xschem takes effect, so every setting goes into one. The folder
# is appended to the library path, which lets the instances name the project symbols as
# MODEL.sym and xschem take MODEL.sch beside them. HOME points into the run folder, because
# xschem writes its recent_files to HOME/.xschem, which is made first.
proc xschem_netlist {folder top} {
    global kit rundir
    set home [file join $rundir home]
    set output [file join $folder netlist]
    file mkdir [file join $home .xschem] $output
    file delete -force [file join $output $top.spice]
    set settings "set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$folder"
    set here [pwd]
    cd $rundir
    set status [catch {exec env HOME=$home PWD=$rundir \
        xschem --rcfile [file join $kit libs.tech xschem xschemrc] -n -s -q -x --tcl $settings \
        -o $output -N $top.spice [file join $folder $top.sch] 2>@1} message]
    cd $here
    if {$status} {
        error "xschem failed on $top.sch: $message"
    }
    set path [file join $output $top.spice]
    if {![file exists $path]} {
        error "xschem wrote no $path: $message"
    }
    return $path
}

# every cell written and netlisted once for the netlist cases
proc generated {} {
    global rundir cells generated_netlist
    if {![info exists generated_netlist]} {
        set folder [file join $rundir xschem]
        file delete -force $folder
        hoads::schematic::write $folder $cells {}
        set generated_netlist [xschem_netlist $folder distributed_lna]
    }
    return $generated_netlist
}

# supply current, and real and imaginary part of S21 at 5 GHz
proc simulate {name netlist} {
    global kit rundir root
    set folder [file join $rundir simulation $name]
    set models [file join $kit libs.tech ngspice models]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $kit libs.tech ngspice .spiceinit] $folder
    hoads::write_file [file join $folder deck.sp] [join [list \
        "* distributed_lna from $name, 27 C and 2.0 V" \
        ".lib [file join $models cornerMOSlv.lib] mos_tt" \
        ".lib [file join $models cornerHBT.lib] hbt_typ" \
        ".lib [file join $models cornerRES.lib] res_typ" \
        ".lib [file join $models cornerCAP.lib] cap_typ" \
        ".include [file join $root models spiral.lib]" \
        ".include $netlist" \
        ".temp 27" \
        "Vcc vcc 0 2.0" \
        "Xdut in out vcc 0 distributed_lna" \
        "Vp1 in 0 dc 0 ac 1 portnum 1 z0 50" \
        "Vp2 out 0 dc 0 ac 0 portnum 2 z0 50" \
        ".control" \
        "set wr_singlescale" \
        "op" \
        "let supply = -i(Vcc)" \
        "wrdata supply.txt supply" \
        "sp lin 3 4g 6g" \
        "wrdata sp.txt real(s_2_1) imag(s_2_1)" \
        ".endc" \
        ".end" ""] \n]
    set here [pwd]
    cd $folder
    set status [catch {exec -ignorestderr -- ngspice -b -o run.log deck.sp} message]
    cd $here
    if {$status} {
        error "ngspice failed on $name: $message"
    }
    if {[regexp -line {^.*(Error|error:|Fatal|fatal).*$} [contents [file join $folder run.log]] line]} {
        error "ngspice reported on $name: $line"
    }
    set current [lindex [hoads::measure::table [file join $folder supply.txt] 2] 0 1]
    foreach row [hoads::measure::table [file join $folder sp.txt] 3] {
        lassign $row frequency real imaginary
        if {abs($frequency - 5e9) < 1.0} {
            return [list $current $real $imaginary]
        }
    }
    error "no 5 GHz point in the S-parameters of $name"
}

# symbols
test kit-symbols {pins, pin order and written keys of the kit symbols are as the table says} -body {
    set wrong {}
    dict for {model device} $hoads::schematic::devices {
        set text [contents [file join $kit libs.tech xschem [dict get $device symbol]]]
        set pins [hoads::schematic::pins $text]
        if {$pins ne [dict get $device pins]} {
            lappend wrong "$model: the kit has the pins {$pins}"
        }
        if {![regexp {(?:^|\n)format="([^"]*)"} $text -> format]} {
            lappend wrong "$model: no format"
            continue
        }
        foreach key [dict get $device written] {
            if {![string match "* $key=@$key*" $format]} {
                lappend wrong "$model: the format does not write $key"
            }
        }
        foreach key [expr {[dict exists $ignored $model] ? [dict get $ignored $model] : {}}] {
            if {[string match *@$key* $format]} {
                lappend wrong "$model: the format writes $key, which the tests ignore"
            }
        }
        if {[dict exists $device net_attributes]} {
            foreach key [dict get $device net_attributes] {
                if {![string match "*@pinlist @$key *" $format]} {
                    lappend wrong "$model: $key does not follow the pin list"
                }
            }
        }
    }
    return $wrong
} -result {}

test symbol-ports {every cell symbol has its pins in the order of the ports} -body {
    set wrong {}
    foreach cell $cells {
        set names {}
        foreach {name x y} [hoads::schematic::pins [hoads::schematic::symbol $cell]] {
            lappend names $name
        }
        if {$names ne [dict get $cell ports]} {
            lappend wrong "[dict get $cell name]: {$names}"
        }
    }
    return $wrong
} -result {}

test write-deterministic {two folders receive the same files, and no file names a folder} -body {
    set files {}
    foreach run {first second} {
        set folder [file join $rundir deterministic $run]
        file delete -force $folder
        set written [hoads::schematic::write $folder $cells {}]
        lappend files [lmap path $written {file tail $path}]
    }
    set differing {}
    foreach name [lindex $files 0] {
        set text [contents [file join $rundir deterministic first $name]]
        if {$text ne [contents [file join $rundir deterministic second $name]]
                || [string first $rundir $text] >= 0} {
            lappend differing $name
        }
    }
    list [expr {[lindex $files 0] eq [lindex $files 1]}] [llength [lindex $files 0]] $differing
} -result {1 12 {}}

# xschem netlist against the descriptions
test netlist-subckt {the xschem netlist holds every cell with the ports in order} -body {
    set text [contents [generated]]
    set found [spice_cells $text]
    set wrong {}
    foreach cell $cells {
        set name [dict get $cell name]
        if {![dict exists $found $name]} {
            lappend wrong "no .subckt $name"
        } elseif {[dict get $found $name ports] ne [dict get $cell ports]} {
            lappend wrong "$name has the ports {[dict get $found $name ports]}"
        }
    }
    list [regexp {IS MISSING} $text] [lsort [dict keys $found]] $wrong
} -result {0 {bias distributed_lna drain_termination gain_cell gate_termination pad_collector} {}}

test netlist-instances {every instance has the model, nets and values of the tool's own netlist} -body {
    set found [spice_cells [contents [generated]]]
    set wrong {}
    foreach cell $cells {
        set name [dict get $cell name]
        set expected [dict get [spice_cells [hoads::netlist::spice_cell $cell]] $name instances]
        foreach difference [instance_differences $expected [dict get $found $name instances]] {
            lappend wrong "$name: $difference"
        }
    }
    return $wrong
} -result {}

test netlist-simulation {both netlists agree in supply current and S21 at 5 GHz within 1e-6} -body {
    set block [file join $rundir block.spice]
    hoads::write_file $block [hoads::netlist::block $sizes]
    lassign [simulate xschem [generated]] current real imaginary
    lassign [simulate block $block] current_block real_block imaginary_block
    set current_error [expr {abs($current / $current_block - 1.0)}]
    set s21_error [expr {hypot($real - $real_block, $imaginary - $imaginary_block)
        / hypot($real_block, $imaginary_block)}]
    list [expr {$current_block > 0}] [expr {$current_error <= 1e-6}] [expr {$s21_error <= 1e-6}]
} -result {1 1 1}

# A skipped gain cell keeps the project's own symbol, whose pins sit elsewhere than on the
# generated box, so the block's labels must follow it.
test write-skip {the block connects to the project's gain cell symbol when that cell is skipped} -body {
    set folder [file join $rundir skip]
    file delete -force $folder
    file mkdir $folder
    foreach file {gain_cell.sch gain_cell.sym} {
        file copy [file join $root xschem $file] $folder
    }
    set before [contents [file join $folder gain_cell.sym]]
    set written [lmap path [hoads::schematic::write $folder $cells gain_cell] {file tail $path}]
    set found [spice_cells [contents [xschem_netlist $folder distributed_lna]]]
    set cell [cell_named distributed_lna]
    set expected [dict get [spice_cells [hoads::netlist::spice_cell $cell]] distributed_lna instances]
    list [expr {"gain_cell.sch" in $written || "gain_cell.sym" in $written}] \
        [expr {$before eq [contents [file join $folder gain_cell.sym]]}] \
        [dict get $found gain_cell ports] \
        [instance_differences $expected [dict get $found distributed_lna instances]]
} -result {0 1 {in out casc vss} {}}

# refusals
test unknown-model {a device model without a kit symbol is an error} -body {
    failure {hoads::schematic::schematic [dict create name odd ports {c b e vss} instances [list \
        [hoads::netlist::instance XQ1 npn13G2l {c b e vss} {Nx 1}]]]}
} -match glob -result {{HOADS SCHEMATIC} *no kit symbol is known for model npn13G2l*}

test device-pin-count {a device with fewer nets than its symbol has pins is an error} -body {
    failure {hoads::schematic::schematic [dict create name odd ports {c b e} instances [list \
        [hoads::netlist::instance XQ1 npn13G2 {c b e} {Nx 1}]]]}
} -match glob -result {{HOADS SCHEMATIC} *has 3 nets and the symbol sg13g2_pr/npn13G2.sym takes 4*}

test rppd-without-body {an rppd given only the nets of its two pins is an error, the body net is missing} -body {
    failure {hoads::schematic::schematic [dict create name odd ports {a b} instances [list \
        [hoads::netlist::instance XR1 rppd {a b} {w 1u l 2u b 0 m 1}]]]}
} -match glob -result {{HOADS SCHEMATIC} *has 2 nets and the symbol sg13g2_pr/rppd.sym takes 3*}

test cell-pin-count {a cell instance with more nets than the cell has ports is an error and writes nothing} -body {
    set folder [file join $rundir wrong_count]
    file delete -force $folder
    set top [dict create name top ports {a b vss} instances [list \
        [hoads::netlist::instance Xcell gain_cell {a b a vss b} {} cell]]]
    list [failure {hoads::schematic::write $folder [list [cell_named gain_cell] $top] {}}] \
        [file exists $folder]
} -match glob -result {{{HOADS SCHEMATIC} {*has 5 nets and cell gain_cell 4 ports}} 0}

test unwritten-parameter {a parameter that the kit symbol does not write is an error} -body {
    failure {hoads::schematic::schematic [dict create name odd ports {a b} instances [list \
        [hoads::netlist::instance XC1 cap_cmim {a b} {w 10u l 10u m 1 value 150f}]]]}
} -match glob -result {{HOADS SCHEMATIC} *sets value, which the symbol sg13g2_pr/cap_cmim.sym does not write*}

# Two capacitors draw labels l1 to l4, one for each pin. A device's name in the schematic drops
# the X that the kit symbol writes ahead of it.
proc labelled {name} {
    hoads::schematic::schematic [dict create name odd ports {a b} instances [list \
        [hoads::netlist::instance XC1 cap_cmim {a b} {w 10u l 10u m 1}] \
        [hoads::netlist::instance $name cap_cmim {b a} {w 10u l 10u m 1}]]]
}

test label-first-taken {an instance named as the first label is an error} -body {
    failure {labelled Xl1}
} -match glob -result {{HOADS SCHEMATIC} *instance name l1 of cell odd is taken by a label*}

test label-last-taken {an instance named as the last label is an error} -body {
    failure {labelled Xl4}
} -match glob -result {{HOADS SCHEMATIC} *instance name l4 of cell odd is taken by a label*}

test label-past-last {an instance named one past the last label is accepted} -body {
    regexp -all {lab_pin.sym} [labelled Xl5]
} -result 4

test skip-missing {a skipped cell without its symbol in the folder is an error} -body {
    set folder [file join $rundir skip_missing]
    file delete -force $folder
    failure {hoads::schematic::write $folder $cells gain_cell}
} -match glob -result {{HOADS SCHEMATIC} *cell gain_cell is skipped but * cannot be read*}

cleanupTests
