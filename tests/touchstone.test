package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set rundir [file join $root build tests touchstone]
file mkdir $rundir
configure {*}$argv

foreach library {files simulate touchstone} {
    source [file join $root lib hoads $library.tcl]
}
set kit [file join $env(PDK_ROOT) ihp-sg13g2]
set cases [file join $root tests cases touchstone]
set netlist build/extract/distributed_lna.spice

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# one run of the extracted block for every case below
set written [hoads::touchstone::simulate $kit [file join $rundir run] [file join $root $netlist] \
    [file join $root models spiral.lib]]
set text [hoads::touchstone::file_text $written $netlist]

test touchstone-committed {the committed Touchstone file is the one that hoads touchstone writes now} -body {
    string equal $text [read_file [file join $root models distributed_lna.s2p]]
} -result 1

# the same run's S21 by wrdata, in dB, against the file's real and imaginary parts at 6 GHz
test touchstone-against-wrdata {S21 of the file at 6 GHz within 0.01 dB of the run's own S21} -body {
    set file [dict get [hoads::touchstone::s21 $text] 6.000000e+09]
    set direct {}
    foreach line [split [read_file [file join $rundir run s21.txt]] \n] {
        if {[llength $line] == 2 && abs([lindex $line 0] - 6e9) < 1.0} {
            set direct [lindex $line 1]
        }
    }
    puts [format "S21 at 6 GHz: %.4f dB from the Touchstone file, %.4f dB from wrdata" $file $direct]
    expr {abs($file - $direct) <= 0.01}
} -result 1

test touchstone-option {a file with another option line is refused} -body {
    hoads::touchstone::file_text [file join $cases magnitude.s2p] test
} -returnCodes error -match glob -result {*option line is not # Hz S RI R 50*}

test touchstone-garbled {a file with a garbled data line is refused} -body {
    hoads::touchstone::file_text [file join $cases garbled.s2p] test
} -returnCodes error -match glob -result {*data line not understood*}

test touchstone-empty {a file without data is refused} -body {
    hoads::touchstone::file_text [file join $cases empty.s2p] test
} -returnCodes error -match glob -result {*holds no data*}

test touchstone-missing {a missing file is refused} -body {
    hoads::touchstone::file_text [file join $cases no_such.s2p] test
} -returnCodes error -match glob -result {*cannot read*}

cleanupTests
