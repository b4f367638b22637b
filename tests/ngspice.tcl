# ngspice runs shared by the test files

# ngspice output, read by the sizing's own strict reader
source [file join [file dirname [file dirname [file normalize [info script]]]] lib hoads measure.tcl]

proc read_table {path columns} {
    hoads::measure::table $path $columns
}

proc run_deck {name text} {
    global rundir
    set deck [file join $rundir $name.cir]
    set log [file join $rundir $name.log]
    set output [file join $rundir $name.txt]
    file delete -force $output
    set channel [open $deck w]
    puts $channel [string map [list @OUTPUT@ $output] $text]
    close $channel
    if {[catch {exec -ignorestderr -- ngspice -b -o $log $deck} message]} {
        error "ngspice failed on $deck: $message"
    }
    return $output
}

proc sparameters {form body} {
    global library
    set output [run_deck sp_$form [format {* spiral two-port, %s form
.include %s
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 1 portnum 2 z0 50
%s
.control
set wr_singlescale
sp lin 12 1g 12g
wrdata @OUTPUT@ s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end} $form $library $body]]
    read_table $output 9
}

proc output_noise {form body temperature} {
    global library
    set output [run_deck noise_${form}_$temperature [format {* spiral output noise, %s form
.include %s
.temp %s
V1 source 0 dc 0 ac 1
RS source p1 50
%s
GL p2 0 p2 0 20m
.control
set wr_singlescale
noise v(p2) V1 lin 12 1g 12g
setplot noise1
wrdata @OUTPUT@ onoise_spectrum
.endc
.end} $form $library $temperature $body]]
    read_table $output 2
}

# largest differences in dB and degrees over all S-parameters
proc sparameter_difference {first second} {
    set decibels 0.0
    set degrees 0.0
    foreach row $first other $second {
        foreach {re im} [lrange $row 1 end] {re2 im2} [lrange $other 1 end] {
            set magnitude [expr {hypot($re, $im)}]
            set magnitude2 [expr {hypot($re2, $im2)}]
            set decibels [expr {max($decibels, abs(20.0 * log10($magnitude / $magnitude2)))}]
            set angle [expr {atan2($im * $re2 - $re * $im2, $re * $re2 + $im * $im2)}]
            set degrees [expr {max($degrees, abs($angle) * 180.0 / acos(-1))}]
        }
    }
    list $decibels $degrees
}

# Plain capacitors to the substrate sit 0.09 dB from the schematic form of the
# 1.6 nH spiral in output noise, so the noise comparisons hold 0.05 dB.
set noise_bound 0.05

proc noise_difference {first second} {
    set decibels 0.0
    foreach row $first other $second {
        set decibels [expr {max($decibels, abs(20.0 * log10([lindex $row 1] / [lindex $other 1])))}]
    }
    return $decibels
}

