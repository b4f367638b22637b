package require Tcl 8.6
package provide hoads::spread 0.1

# the supply current's spread under mismatch, with the kit's mismatch drawn for one group of
# devices at a time: every other device of the extracted block gets mm_ok=0

namespace eval hoads::spread {
    variable models {npn13G2 sg13_lv_pmos sg13_lv_nmos rppd cap_cmim}

    # instance names of the block's own extraction; resistors are found by their model
    variable groups {
        core       {name {^Xbias_XQ[12](_[0-9]+)?$}}
        comparator {name {^Xbias_XQ[ab]_[0-9]+$}}
        nmos       {name {^Xbias_XMn[0-9]+(_[0-9]+)?$}}
        pmos       {name {^Xbias_XM[0-9]+(_[0-9]+)?$}}
        reference  {name {^Xbias_XQref$}}
        cells      {name {^Xcell}}
        resistors  {model rppd}
    }
}

proc hoads::spread::fail {message} {
    return -level 2 -code error -errorcode {HOADS SPREAD} "spread: $message"
}

# the device lines of a flat netlist, each {line name model}
proc hoads::spread::devices {text} {
    variable models
    set devices {}
    set lines [split $text \n]
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        if {![regexp -nocase {^x} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set model {}
        foreach word $words {
            if {[string first = $word] >= 0} {
                break
            }
            set model $word
        }
        if {$model in $models} {
            lappend devices [list $index [lindex $words 0] $model]
        }
    }
    if {$devices eq {}} {
        fail "the netlist holds no device of the kit"
    }
    return $devices
}

# the group of a device, or other
proc hoads::spread::group_of {name model} {
    variable groups
    dict for {group rule} $groups {
        lassign $rule kind pattern
        if {($kind eq "name" && [regexp $pattern $name]) || ($kind eq "model" && $model eq $pattern)} {
            return $group
        }
    }
    return other
}

# the netlist with mismatch only in the named group (all: every device), and its device count
proc hoads::spread::netlist {text group} {
    set lines [split $text \n]
    set count 0
    foreach device [devices $text] {
        lassign $device index name model
        if {$group eq "all" || [group_of $name $model] eq $group} {
            incr count
        } else {
            lset lines $index "[lindex $lines $index] mm_ok=0"
        }
    }
    list [join $lines \n] $count
}

# mean, sample standard deviation and their ratio, as signoff takes them
proc hoads::spread::statistics {values} {
    if {[llength $values] < 2} {
        fail "[llength $values] samples give no spread"
    }
    foreach value $values {
        if {![string is double -strict $value] || $value != $value} {
            fail "sample $value is no number"
        }
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    if {$mean == 0} {
        fail "the mean is zero"
    }
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ([llength $values] - 1))}]
    list $mean $sigma [expr {$sigma / abs($mean)}] [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]
}

proc hoads::spread::deck {kit model netlist corner temperature supply seed} {
    set models [file join $kit libs.tech ngspice models]
    dict with corner {}
    join [list \
        "* distributed_lna supply current under mismatch, corner $name, $temperature C, $supply V, seed $seed" \
        ".lib [file join $models cornerMOSlv.lib] mos_${process}_mismatch" \
        ".lib [file join $models cornerMOShv.lib] mos_${process}_mismatch" \
        ".lib [file join $models cornerRES.lib] res_${res}_mismatch" \
        ".lib [file join $models cornerCAP.lib] cap_${cap}_mismatch" \
        ".lib [file join $models cornerHBT.lib] hbt_${hbt}_mismatch" \
        ".option seed=$seed" \
        ".temp $temperature" \
        ".include $model" \
        ".include $netlist" \
        "Vcc vcc 0 $supply" \
        "Xdut in out vcc 0 distributed_lna" \
        "Rin in 0 50" \
        "Rout out 0 50" \
        ".control" \
        "op" \
        "let pdc = -i(Vcc) * $supply * 1000" \
        "echo \"pdc = \$&pdc\" > pdc.txt" \
        ".endc" \
        ".end" ""] \n
}

# every group with its device count and statistics of the DC power in mW; folders under build
proc hoads::spread::run {kit model netlist_path build corner temperature supply samples} {
    variable groups
    if {[catch {open $netlist_path} channel]} {
        fail "cannot read $netlist_path"
    }
    set text [read $channel]
    close $channel
    set results {}
    set folders {}
    set counts [dict create]
    file delete -force $build
    foreach group [list all {*}[dict keys $groups] other] {
        lassign [netlist $text $group] grouped count
        dict set counts $group $count
        if {!$count} {
            continue
        }
        set path [file join $build $group.spice]
        file mkdir $build
        hoads::write_file $path $grouped
        for {set seed 1} {$seed <= $samples} {incr seed} {
            set folder [file join $build ${group}_$seed]
            file mkdir $folder
            hoads::write_file [file join $folder deck.sp] \
                [deck $kit $model [file normalize $path] $corner $temperature $supply $seed]
            lappend folders $folder
        }
    }
    dict for {folder error} [hoads::simulate::run $kit $folders] {
        if {$error ne ""} {
            fail "$folder: $error"
        }
    }
    dict for {group count} $counts {
        if {!$count} {
            lappend results [list $group 0 {}]
            continue
        }
        set values {}
        for {set seed 1} {$seed <= $samples} {incr seed} {
            lappend values [dict get [hoads::measure::values [file join $build ${group}_$seed pdc.txt] pdc] pdc]
        }
        lappend results [list $group $count [statistics $values]]
    }
    return $results
}

# the table of the sizing report
proc hoads::spread::table {results} {
    set lines [list "| devices with mismatch | devices | mean (mW) | sigma (mW) | sigma/mean | least, most (mW) |" \
        "| --- | --- | --- | --- | --- | --- |"]
    foreach result $results {
        lassign $result group count figures
        if {!$count} {
            lappend lines "| $group | none in the block | | | | |"
            continue
        }
        lassign $figures mean sigma ratio least most
        lappend lines [format "| %s | %d | %.3f | %.3f | %.2f %% | %.2f, %.2f |" $group $count $mean $sigma \
            [expr {$ratio * 100.0}] $least $most]
    }
    join $lines \n
}

# the committed record of one run, read by hoads size for its report
proc hoads::spread::file_text {label command results} {
    return "# generated by $command\nset spread [list [dict create label $label table [table $results]]]\n"
}

proc hoads::spread::record {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set spread {}
    if {[catch {source $path} message] || ![dict exists $spread label] || ![dict exists $spread table]} {
        fail "$path holds no record of hoads spread"
    }
    return $spread
}
