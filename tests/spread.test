package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
configure {*}$argv

foreach library {files measure simulate spread} {
    source [file join $root lib hoads $library.tcl]
}
set cases [file join $root tests cases spread]

proc block {} {
    global cases
    set channel [open [file join $cases block.spice]]
    set text [read $channel]
    close $channel
    return $text
}

proc unmatched {text} {
    lmap line [split $text \n] {
        if {[regexp {^X} $line] && ![string match {* mm_ok=0} $line]} {lindex $line 0} else continue
    }
}

test spread-groups {each device falls in its group, resistors by model and the rest in other} -body {
    lmap device [hoads::spread::devices [block]] {
        lassign $device index name model
        list $name [hoads::spread::group_of $name $model]
    }
} -result {{Xbias_XQ1_1 core} {Xbias_XQ2_1 core} {Xbias_XQa_1 comparator} {Xbias_XQref reference} {Xbias_XMn1_1 nmos} {Xbias_XM3_1 pmos} {Xbias_XRp resistors} {Xcell1_1_XQ1 cells} {Xbias_XQs other} {XCin_XC_0 other}}

test spread-one-group {only the group keeps its mismatch} -body {
    lassign [hoads::spread::netlist [block] core] text count
    list $count [unmatched $text]
} -result {2 {Xbias_XQ1_1 Xbias_XQ2_1}}

test spread-all {every device keeps its mismatch in the run of all} -body {
    lassign [hoads::spread::netlist [block] all] text count
    list $count [llength [unmatched $text]]
} -result {10 10}

test spread-empty-group {a group that the block lacks has no device} -body {
    lindex [hoads::spread::netlist [string map {Xbias_XQa_1 Xbias_XQz_1} [block]] comparator] 1
} -result 0

test spread-no-device {a netlist without a device of the kit is an error} -body {
    set channel [open [file join $cases no_device.spice]]
    set text [read $channel]
    close $channel
    hoads::spread::devices $text
} -returnCodes error -result {spread: the netlist holds no device of the kit}

test spread-statistics {mean, sample sigma and their ratio, least and most} -body {
    lmap value [hoads::spread::statistics {19 20 21}] {format %.4f $value}
} -result {20.0000 1.0000 0.0500 19.0000 21.0000}

test spread-statistics-order {least and most do not depend on the order} -body {
    lrange [hoads::spread::statistics {21 19 20}] 3 4
} -result {19 21}

test spread-one-sample {a single sample is an error} -body {
    hoads::spread::statistics {20}
} -returnCodes error -result {spread: 1 samples give no spread}

test spread-garbled-sample {a sample that is no number is an error} -body {
    hoads::spread::statistics {20 nan 21}
} -returnCodes error -result {spread: sample nan is no number}

test spread-record-missing {a missing record is an error} -body {
    hoads::spread::record [file join $cases no_such.tcl]
} -returnCodes error -match glob -result {spread: cannot read *no_such.tcl}

test spread-record-garbled {a record without its table is an error} -body {
    hoads::spread::record [file join $cases garbled.tcl]
} -returnCodes error -match glob -result {spread: *garbled.tcl holds no record of hoads spread}

test spread-table {a group that the block lacks is written as such} -body {
    hoads::spread::table {{all 3 {20.0 1.0 0.05 19.0 21.0}} {comparator 0 {}}}
} -result {| devices with mismatch | devices | mean (mW) | sigma (mW) | sigma/mean | least, most (mW) |
| --- | --- | --- | --- | --- | --- |
| all | 3 | 20.000 | 1.000 | 5.00 % | 19.00, 21.00 |
| comparator | none in the block | | | | |}

cleanupTests
