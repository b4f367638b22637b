package require Tcl 8.6
package provide hoads::simulate 0.1

# ngspice runs of the sized block, one folder and one thread each, as many at once as there are cores

namespace eval hoads::simulate {
    variable running 0
    variable finished {}
}

proc hoads::simulate::fail {message} {
    return -level 2 -code error -errorcode {HOADS SIMULATE} "simulate: $message"
}

# nproc honours OMP_NUM_THREADS, which every ngspice run here sets to 1, so it is asked without it
proc hoads::simulate::cores {} {
    if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} count]
            || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

# the kit's model libraries at one corner, {mos hbt res cap} as the library sections name them
proc hoads::simulate::libraries {kit corner} {
    set models [file join $kit libs.tech ngspice models]
    dict with corner {}
    list \
        ".lib [file join $models cornerMOSlv.lib] mos_$mos" \
        ".lib [file join $models cornerHBT.lib] hbt_$hbt" \
        ".lib [file join $models cornerRES.lib] res_$res" \
        ".lib [file join $models cornerCAP.lib] cap_$cap"
}

# the lines that every deck of the sizing starts with: the kit's corner libraries, the spiral
# model, the netlist and the temperature
proc hoads::simulate::header {kit netlist model corner temperature} {
    set models [file join $kit libs.tech ngspice models]
    dict with corner {}
    list \
        ".lib [file join $models cornerMOSlv.lib] mos_$process" \
        ".lib [file join $models cornerHBT.lib] hbt_$hbt" \
        ".lib [file join $models cornerRES.lib] res_$res" \
        ".lib [file join $models cornerCAP.lib] cap_$cap" \
        ".include $model" \
        ".include $netlist" \
        ".temp $temperature"
}

# deck of one run: operating point, S-parameters and noise of the block at one corner and point
# Each S-parameter in dB has a floor at -300 dB, so that a perfect match reads as a number.
proc hoads::simulate::deck {kit netlist model corner temperature supply} {
    dict with corner {}
    return [join [list \
        "* distributed_lna sizing run, corner $name, $temperature C, $supply V" \
        {*}[header $kit $netlist $model $corner $temperature] \
        "Vcc vcc 0 $supply" \
        "Xdut in out vcc 0 distributed_lna" \
        "Vp1 in 0 dc 0 ac 1 portnum 1 z0 50" \
        "Vp2 out 0 dc 0 ac 0 portnum 2 z0 50" \
        "Vs source 0 dc 0 ac 0" \
        "Rs source ins 50 noisy=0" \
        "Vnoise vccn 0 $supply" \
        "Xnoise ins outs vccn 0 distributed_lna" \
        "Rl outs 0 50 noisy=0" \
        ".control" \
        "set wr_singlescale" \
        "op" \
        "let pdc = -i(Vcc) * $supply * 1000" \
        "echo \"pdc = \$&pdc\" > pdc.txt" \
        "print all > op.txt" \
        "sp lin 221 1g 12g" \
        "let s11 = db(mag(s_1_1) + 1e-15)" \
        "let s21 = db(mag(s_2_1) + 1e-15)" \
        "let s12 = db(mag(s_1_2) + 1e-15)" \
        "let s22 = db(mag(s_2_2) + 1e-15)" \
        "wrdata sp.txt s11 s21 s12 s22" \
        "wrdata s21.txt s_2_1" \
        "noise v(outs) Vs lin 99 3.1g 8g" \
        "setplot noise1" \
        "wrdata noise.txt inoise_spectrum" \
        ".endc" \
        ".end" ""] \n]
}

# deck of one run of the stability_lead bench's circuit: both ports and the supply on the bench
# ground, the block's ground joined to it through the lead, the supply through 1 nH; S-parameters
# over the bench's sweep
proc hoads::simulate::lead_deck {kit netlist model corner temperature supply lead} {
    if {![string is double -strict $lead] || $lead < 0} {
        fail "lead $lead is not an inductance"
    }
    dict with corner {}
    return [join [list \
        "* distributed_lna sizing run with a shared ground lead of [format %g $lead] H, corner $name, $temperature C, $supply V" \
        {*}[header $kit $netlist $model $corner $temperature] \
        ".option reltol=1e-4" \
        "Vcc supply 0 $supply" \
        "Lsupply supply vcc 1n" \
        "Llead chip 0 [format %g $lead]" \
        "Xdut in out vcc chip distributed_lna" \
        "Vp1 in 0 dc 0 ac 1 portnum 1 z0 50" \
        "Vp2 out 0 dc 0 ac 0 portnum 2 z0 50" \
        ".control" \
        "set wr_singlescale" \
        "sp dec 50 1meg 300g" \
        "wrdata stability.txt s_1_1 s_2_1 s_1_2 s_2_2" \
        ".endc" \
        ".end" ""] \n]
}

proc hoads::simulate::done {channel folder} {
    variable running
    variable finished
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    incr running -1
    lappend finished $folder $status $message
}

# each job is a folder holding deck.sp; returns a dict folder -> error text, empty when the run ended well
proc hoads::simulate::run {kit folders} {
    variable running
    variable finished
    global env
    set env(OMP_NUM_THREADS) 1

    # The kit's compiled models bring OpenMP, whose idle thread spins by default. Two such runs on two
    # cores took 17 s each instead of 0.2 s, so the idle thread is made to sleep.
    set env(OMP_WAIT_POLICY) PASSIVE
    set env(PDK_ROOT) [file dirname $kit]
    set env(PDK) [file tail $kit]
    set spiceinit [file join $kit libs.tech ngspice .spiceinit]
    if {![file readable $spiceinit]} {
        fail "cannot read $spiceinit"
    }
    set workers [cores]
    set queue $folders
    set running 0
    set finished {}
    set here [pwd]
    while {[llength $queue] || $running} {
        while {[llength $queue] && $running < $workers} {
            set folder [lindex $queue 0]
            set queue [lrange $queue 1 end]
            file copy -force $spiceinit [file join $folder .spiceinit]
            cd $folder
            set channel [open |[list ngspice -b -o run.log deck.sp 2>@1] r]
            cd $here
            fconfigure $channel -blocking 0
            fileevent $channel readable [list apply {{channel folder} {
                read $channel
                if {[eof $channel]} {
                    hoads::simulate::done $channel $folder
                }
            }} $channel $folder]
            incr running
        }
        vwait hoads::simulate::running
    }
    set errors [dict create]
    foreach {folder status message} $finished {
        set text ""
        if {$status} {
            set text "ngspice failed: $message"
        } elseif {![catch {open [file join $folder run.log]} channel]} {
            set log [read $channel]
            close $channel
            if {[regexp -line {^.*(Error|error:|Fatal|fatal).*$} $log line]} {
                set text "ngspice reported: [string trim $line]"
            }
        }
        dict set errors $folder $text
    }
    return $errors
}
