package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
configure {*}$argv

foreach library {files datasheet lead} {
    source [file join $root lib hoads $library.tcl]
}
set cases [file join $root tests cases lead]

proc case {args} {
    global cases
    lmap name $args {file join $cases $name}
}

test lead-sweep-rising {the sweep comes out by rising lead whatever the order of the runs} -body {
    list [hoads::lead::sweep [case lead_100p.csv lead_20p.csv lead_0.csv]] \
        [hoads::lead::sweep [case lead_0.csv lead_20p.csv lead_100p.csv]]
} -result [lrepeat 2 {0.0 {1.00295 44.7597} 2e-11 {0.709267 44.6645} 1e-10 {-0.304163 44.2556}}]

test lead-henry {a lead as written back, with and without a scale suffix} -body {
    lmap text {0 0.0 20p 1e-10 2.5n} {format %g [hoads::lead::henry $text]}
} -result {0 0 2e-11 1e-10 2.5e-09}

test lead-henry-garbled {a suffix that is no scale is refused} -body {
    hoads::lead::henry 20x
} -returnCodes error -match glob -result {*20x is no inductance}

test lead-sweep-no-ring {a lead with mu and no ring decay is refused} -body {
    hoads::lead::sweep [case lead_0.csv no_ring.csv]
} -returnCodes error -match glob -result {*no ring at lead 5e-11 H}

test lead-sweep-no-lead {a run that did not set the lead is refused} -body {
    hoads::lead::sweep [case no_lead.csv]
} -returnCodes error -match glob -result {*no lead inductance at typical temp=27.0 vdd=2.0}

test lead-sweep-bad-lead {a lead that is no inductance is refused} -body {
    hoads::lead::sweep [case bad_lead.csv]
} -returnCodes error -match glob -result {*no lead inductance at typical lead=20x*}

test lead-sweep-twice {two runs at the same lead are refused} -body {
    hoads::lead::sweep [case lead_20p.csv lead_20p_again.csv]
} -returnCodes error -match glob -result {*a second stability_lead at lead 2e-11}

test lead-sweep-other-bench {runs of another bench alone give no sweep} -body {
    hoads::lead::sweep [case other_bench.csv]
} -returnCodes error -match glob -result {*no figure of the stability_lead bench*}

test lead-sweep-missing {a missing values file is refused} -body {
    hoads::lead::sweep [case no_such.csv]
} -returnCodes error -match glob -result {*cannot read*}

test lead-record-table {the table holds both entries, and a lead that one of them did not run} -body {
    hoads::lead::table [hoads::lead::record [case record.tcl]]
} -result {{| lead (pH) | mu, before | ring decay (dB), before | mu, after | ring decay (dB), after |} {| --- | --- | --- | --- | --- |} {| 0 | 1.00300 | 44.76 | 1.20000 | 45.00 |} {| 20 | 0.70900 | 44.66 | not run | not run |} {| 50 | not run | not run | 1.08000 | 44.00 |}}

test lead-record-round-trip {the written record gives back its entries} -body {
    set sweeps [hoads::lead::record [case record.tcl]]
    set path [file join $root build tests lead record.tcl]
    file mkdir [file dirname $path]
    hoads::write_file $path [hoads::lead::file_text $sweeps test]
    string equal [hoads::lead::record $path] $sweeps
} -result 1

test lead-record-unset {a file that sets no sweeps is refused} -body {
    hoads::lead::record [case record_unset.tcl]
} -returnCodes error -match glob -result {*holds no record of hoads lead}

test lead-record-no-label {an entry without its label is refused} -body {
    hoads::lead::record [case record_no_label.tcl]
} -returnCodes error -match glob -result {*the entry before has no label or sweep}

test lead-record-missing {a missing record is refused} -body {
    hoads::lead::record [case no_such.tcl]
} -returnCodes error -match glob -result {*cannot read*}

# the largest lead: a sweep as hoads::lead::sweep gives it, {lead {mu ring} ...} rising
test lead-bracket-first-failing {the bracket stops at the least failing lead, whatever passes above it} -body {
    list [hoads::lead::bracket {0.0 {1.01 45} 5e-11 {1.0 44} 7.5e-11 {0.9999 44} 1e-10 {1.02 43}}] \
        [hoads::lead::bracket {0.0 {1.01 45} 5e-11 {0.9999 44} 7.5e-11 {1.0 44} 1e-10 {1.02 43}}]
} -result {{5e-11 7.5e-11} {0.0 5e-11}}

test lead-bracket-none {no failing lead, and a failing first lead} -body {
    list [hoads::lead::bracket {0.0 {1.0 45} 1e-10 {1.1 44}}] [hoads::lead::bracket {0.0 {0.99 45} 1e-10 {1.1 44}}]
} -result {{1e-10 {}} {{} 0.0}}

test lead-bracket-empty {an empty or garbled sweep is refused} -body {
    list [catch {hoads::lead::bracket {}} a] [catch {hoads::lead::bracket {0.0}} b] $a
} -result {1 1 {lead: the sweep holds no lead}}

test lead-next-halves {the next lead halves the bracket on a whole pH until it is within 5 pH} -body {
    set sweep {0.0 {1.01 45} 5e-11 {1.0 44} 7.5e-11 {0.98 44}}
    set leads {}
    while {[set lead [hoads::lead::next $sweep 5e-12]] ne {}} {
        lappend leads [format %g [expr {$lead * 1e12}]]
        # mu falls below 1 at 66 pH
        dict set sweep $lead [list [expr {$lead < 66e-12 ? 1.001 : 0.999}] 44]
        set sweep [concat {*}[lsort -real -index 0 [lmap {l p} $sweep {list $l $p}]]]
    }
    list $leads [hoads::lead::largest $sweep 5e-12]
} -result {{63 69 66} {6.3e-11 {63 pH (mu below 1 at 66 pH)}}}

test lead-next-within {a bracket of 5 pH takes no further run, one just past it does} -body {
    list [hoads::lead::next {5e-11 {1.0 44} 5.5e-11 {0.9 44}} 5e-12] \
        [format %g [expr {[hoads::lead::next {5e-11 {1.0 44} 5.6e-11 {0.9 44}} 5e-12] * 1e12}]]
} -result {{} 53}

test lead-largest-undecided {a bracket wider than the resolution is refused} -body {
    hoads::lead::largest {0.0 {1.01 45} 5e-11 {1.0 44} 7.5e-11 {0.98 44}} 5e-12
} -returnCodes error -match glob -result {*between 50 and 75 pH, wider than 5 pH}

test lead-largest-ends {no failing lead, and a failing first lead} -body {
    list [hoads::lead::largest {0.0 {1.0 45} 1.5e-10 {1.1 44}} 5e-12] [hoads::lead::largest {0.0 {0.99 45} 1e-10 {1.1 44}} 5e-12]
} -result {{1.5e-10 {at least 150 pH, the largest lead run}} {{} {none: mu is below 1 at 0 pH, the least lead run}}}

test lead-text {leads as signoff sim takes them} -body {
    lmap lead {0 2.5e-11 6.3e-11 1.5e-10} {hoads::lead::text $lead}
} -result {0 25p 63p 150p}

cleanupTests
