package require Tcl 8.6
package provide hoads::size 0.1

# The sizing method of the reference design, Section V, with HBT cells: line, current, emitters,
# padding, gate termination, spirals, and acceptance by short corner runs of the sized block.

namespace eval hoads::size {
    # Attempts on the first sizings chose these. With the cutoff 5 % above the band the
    # collector line's impedance rise peaked the gain at 8 GHz and the typical ripple was
    # 1.6 dB; at 25 % the noise at 125 C rose by 0.2 dB through the gate termination term.
    variable cutoff_ratio 1.2

    # The power row's worst point leaves room for three sigma of the supply current's spread under
    # mismatch and for the power that extraction adds there, as a sign-off run gives them in
    # layout/power_spread.tcl. A power that extraction lowers is not taken as room.
    variable spread_sigma 0.019
    variable extraction_offset 0.0
    # the trim of the sense reference at that point: runs, and the share above the target it allows
    variable trim_runs 3
    variable trim_tolerance 0.002
    # the simulated core current against delta VBE over Rp
    variable hand_tolerance 0.05

    # the bias's own branches at 2.2 V and 125 C besides the gain cells' reference: core, NMOS
    # mirror, sense reference, comparator, drive node, start-up resistor, diode stack and divider
    variable bias_allowance 0.95e-3

    # bias: core current at the highest temperature, mirror devices, and resistors
    variable core_current 50e-6
    variable pmos_w 4u
    variable pmos_l 2u
    # The comparator's mirror and M7 have twice the units of the core's, so that the drive node sits
    # low enough above Rs7 and Mn4 at 1.8 V and 125 C. The core's PMOS stay at one unit: at two the
    # mirror's gate node put 1.47 V across Qs at -40 C and 2.2 V (Design attempts).
    variable drive_units 2
    variable core_units 1
    variable core_drop_volts 0.4
    variable reference_drop_volts 0.275
    variable start_resistance 50e3
    variable stack_feed 2e3
    variable divider 2e3
    # The core's Q1 and Q2 groups: separate devices, because the kit draws an area spread of 10 %
    # for each npn13G2 whatever its emitter count. With one device each the core alone spread the
    # supply current by 5.7 % over 20 samples (the Bias section of the sizing report).
    variable core_q1 4
    variable core_q2 16
    variable core_q2_nx 10
    # NMOS mirror units, and the drop of Rs4 and Rs7 at the core current, which keeps M4 and Mn4
    # within 1.5 V at 2.2 V and -40 C and in saturation at 1.8 V and 125 C
    variable nmos_w 4u
    variable nmos_l 4u
    variable nmos_units 4
    # The drive node's sink has half the units of the comparator's tail, which doubles the loop
    # gain: with equal units the reference and the cells still gave 1.10 % and 0.63 % of the supply
    # current's spread after extraction.
    variable sink_units 2
    # Qk takes the start-up's base away; with the emitters of the Q1 group alone it sank little
    # more than Rst fed at 2.2 V, and a sample with a small Qk let Qs add to the core current
    variable release_nx 10
    variable nmos_drop_volts 0.65
    # devices on each side of the comparator, and the capacitor that holds its loop
    variable pair 2
    variable compensation 20e-12

    # least collector-emitter voltage of each HBT at the lowest supply
    variable vce_floor 0.6

    # current per emitter as a share of the model's high-injection knee (ikf)
    variable knee_share 0.5

    variable nx_max 10
    variable devices_max 3
    variable spiral_widths {5 8 10 12 15}

    # a wider track lowers the series resistance but grows the spiral, so the outer diameter is capped
    variable spiral_outer_max 200.0
    variable resistor_width 10

    # DC blocks: reactance at the lower band edge over the port impedance, at which the step
    # response of the stability bench decays in time; decoupling: reactance at the lower band
    # edge over Rg2, and over the least Rg2 of the search for the supply and the cascode base.
    # A larger capacitor after Rg2 slowed the step response: 34 pF gave 39.8 dB after 2 ns at
    # the slow corner, 125 C and 1.8 V, and 20 pF gave 43 dB. After extraction 25.7 pF, a
    # tenth of Rg2, still gave 39.6 dB there, so the capacitor after Rg2 takes 0.12 of it. At an
    # eighth the search moved to Rg2 of 30 ohm, which rang longer.
    variable block_reactance 0.35
    variable decouple_reactance 0.1
    variable termination_reactance 0.12

    # Damping of the lines near cutoff, where 50 pH of ground lead shared with the ports left the
    # block conditionally stable: above the base line's cutoff its input turned into a near
    # lossless reflector while S21 was still high. A resistor in series with a capacitor across
    # the first base-line spiral keeps the input lossy there, and one under each collector padding
    # capacitor, with its corner at the upper band edge, takes the collector line's rise away.
    # The resistor across Lb1 is the source impedance. Its capacitor resonates with the half
    # spiral at one of these multiples of the line cutoff: in the band Lb1 shorts the branch and
    # the capacitor keeps its noise current small, and near the resonance the branch and Lb1 are
    # a lossy high impedance in the line. A plain resistor of 4 times the source cost 0.21 dB of
    # noise and held only about 57 pH (Design attempts).
    variable input_damping_ratio 1.0
    variable damping_width 2
    variable damping_resonances {1.6 1.55 1.5 1.45 1.4 1.35 1.3 1.25 1.2 1.15 1.1}
    # The block must keep mu at 1 or above with this much ground lead shared with both ports at
    # the fast corner, the lowest temperature and the highest supply, after extraction. The search
    # holds its own netlist to that lead times this share. Its line nodes carry the wiring as
    # capacitors without the wiring's resistance, and with the branch added by hand to the
    # extraction of be660d1 the extracted block held 1.3 to 1.5 times the lead of this netlist:
    # about 88, 97 and 99 pH against 58, 67 and 76 pH for 128, 148 and 174 fF (hand runs, not
    # kept). make lead-sweep finds the lead that the extracted block holds.
    variable tolerated_lead 75e-12
    variable lead_margin 0.8

    # The supply is taken to reach the chip through 1 nH of bond wire, as the stability bench
    # assumes. Its resonance with the supply decoupling is damped by a series resistor of the
    # characteristic impedance sqrt(L/C).
    variable supply_lead 1e-9

    # the own row line_delay holds the bench's group delay within this share of the sized block's
    variable delay_tolerance 0.15

    # step 8 targets, tighter than the limits so that extraction has room
    variable targets {s11_max_db -9.5 s21_ripple_db 0.6 nf_avg_db 4.2}

    # the gate termination search holds S11 and ripple this far inside their targets
    variable search_margin {s11_max_db 1.5 s21_ripple_db 0.15}
    # the gate termination layout draws its resistors at the resistor width and Lg1 with the
    # leads of this geometry, so the search leaves out candidates that it cannot draw
    variable lg1_drawn {width 8.0 turns 2}

    variable termination_grid {
        rg1 {40 50 60 70}
        rg2 {15 20 25 30}
        lg1 {1.5e-9 2.0e-9 2.5e-9 3.0e-9}
    }

    variable reference_kelvin 398.15
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19

    # figures of a run: name, sense, band low and high in Hz
    variable figures {
        s21_avg_db    min 3.1e9 8e9
        s21_ripple_db max 3.1e9 8e9
        s11_max_db    max 3.5e9 8e9
        s22_max_db    max 3.1e9 8e9
        s12_max_db    max 3.1e9 8e9
        nf_avg_db     max 3.1e9 8e9
        pdc_mw        max {} {}
        vce_max_v     max {} {}
    }
}

proc hoads::size::fail {message} {
    return -level 2 -code error -errorcode {HOADS SIZE} "size: $message"
}

# A refusal stops the sizing, unless the sizing keeps refused designs, where it is recorded and the
# caller goes on with its nearest choice.
namespace eval hoads::size {
    variable keep_refused 0
    variable refusals {}
}

proc hoads::size::refuse {message} {
    variable keep_refused
    variable refusals
    if {!$keep_refused} {
        return -level 2 -code error -errorcode {HOADS SIZE REFUSED} "size: $message"
    }
    lappend refusals $message
    return
}


# kit model values

# one corner's multipliers of the HBT model, from cornerHBT.lib
proc hoads::size::hbt_corner {kit corner} {
    set path [file join $kit libs.tech ngspice models cornerHBT.lib]
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -nocase "\\.LIB hbt_$corner\\n(.*?)\\.ENDL hbt_$corner" $text -> body]} {
        fail "$path has no library hbt_$corner"
    }
    set values [dict create]
    foreach {- name value} [regexp -all -inline -line {^\.param\s+(\w+)\s*=\s*(\S+)} $body] {
        dict set values $name $value
    }
    return $values
}

# a parameter of the npn13G2 model at Nx emitters, evaluated from its expression
proc hoads::size::hbt_parameter {kit name nx multipliers} {
    set path [file join $kit libs.tech ngspice models sg13g2_hbt_mod.lib]
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\+\\s*$name\\s*=\\s*'(\[^'\]+)'" $text -> expression]} {
        fail "$path has no expression for $name"
    }
    set mapped [string map [list Nx double($nx)] $expression]
    dict for {key value} $multipliers {
        set mapped [regsub -all "\\m$key\\M" $mapped $value]
    }
    if {[regexp {[A-Za-z_]\w*} [regsub -all {double|[eE][-+]?\d} $mapped {}] unknown]} {
        fail "$name = '$expression' names $unknown, which is not known here"
    }
    return [expr $mapped]
}

# series input resistance of one device: base resistances and the emitter resistance
proc hoads::size::input_resistance {kit nx corner} {
    set multipliers [hbt_corner $kit $corner]
    set total 0.0
    foreach name {rbx rbi rbp re} {
        set total [expr {$total + [hbt_parameter $kit $name $nx $multipliers]}]
    }
    return $total
}

# ngspice helpers

proc hoads::size::simulate {kit folders} {
    set errors [hoads::simulate::run $kit $folders]
    dict for {folder error} $errors {
        if {$error ne ""} {
            fail "[file tail $folder]: $error (log in $folder/run.log)"
        }
    }
}

proc hoads::size::deck_folder {folder text} {
    file delete -force $folder
    file mkdir $folder
    hoads::write_file [file join $folder deck.sp] $text
    return $folder
}

# resistance of the collector termination at the given corner and temperature
proc hoads::size::rppd_resistance {kit folder resistance width corner temperature} {
    set models [file join $kit libs.tech ngspice models]
    lassign [hoads::netlist::rppd_size $resistance $width] width length
    deck_folder $folder [join [list \
        "* rppd at res_$corner and $temperature C" \
        ".lib [file join $models cornerRES.lib] res_$corner" \
        ".temp $temperature" \
        "V1 a 0 1" \
        "X1 a 0 0 rppd w=${width}u l=${length}u b=0 m=1" \
        ".control" \
        "op" \
        "let ohms = -1 / i(V1)" \
        "echo \"ohms = \$&ohms\" > op.txt" \
        ".endc" ".end" ""] \n]
    simulate $kit [list $folder]
    dict get [hoads::measure::values [file join $folder op.txt] ohms] ohms
}

# input and output capacitance and transconductance of a cell at a collector current
proc hoads::size::characterize {kit folder nx devices current temperature} {
    set models [file join $kit libs.tech ngspice models]
    set lines [list \
        "* cascode cell at [format %.3f [expr {$current * 1e3}]] mA and $temperature C" \
        ".lib [file join $models cornerHBT.lib] hbt_typ" \
        ".temp $temperature" \
        "Vb b 0 dc 0.8 ac 1" \
        "Vcasc casc 0 1.6" \
        "Vc c 0 dc 1.9 ac 0"]
    for {set device 1} {$device <= $devices} {incr device} {
        lappend lines \
            "Xce$device mid b 0 0 npn13G2 Nx=$nx le=0.9u we=0.07u" \
            "Xcb$device c casc mid 0 npn13G2 Nx=$nx le=0.9u we=0.07u"
    }
    lappend lines \
        ".control" \
        "dc Vb 0.5 1.1 0.0005" \
        "let ic = -i(Vc)" \
        "meas dc vbe when ic=$current" \
        "alter Vb dc = \$&vbe" \
        "op" \
        "let hfe = i(Vc) / i(Vb)" \
        "echo \"hfe = \$&hfe\" > cell.txt" \
        "ac lin 1 1g 1g" \
        "let gm = mag(i(Vc))" \
        "echo \"gm = \$&gm\" >> cell.txt" \
        "ac lin 1 6g 6g" \
        "let cin = -imag(i(Vb)) / (2 * pi * 6e9)" \
        "echo \"cin = \$&cin\" >> cell.txt" \
        "alter Vb ac = 0" \
        "alter Vc ac = 1" \
        "ac lin 1 6g 6g" \
        "let cout = -imag(i(Vc)) / (2 * pi * 6e9)" \
        "echo \"cout = \$&cout\" >> cell.txt" \
        ".endc" ".end" ""
    deck_folder $folder [join $lines \n]
    simulate $kit [list $folder]
    hoads::measure::values [file join $folder cell.txt] {hfe gm cin cout}
}

# figures of one sizing run from its op.txt, sp.txt and noise.txt
proc hoads::size::run_figures {folder devices} {
    set sp [hoads::measure::table [file join $folder sp.txt] 5]
    set s21 [hoads::measure::table [file join $folder s21.txt] 3]
    set noise [hoads::measure::table [file join $folder noise.txt] 2]
    set pdc [dict get [hoads::measure::values [file join $folder pdc.txt] pdc] pdc]
    set op [hoads::measure::operating_point [file join $folder op.txt]]
    lassign [hoads::measure::vce_extremes $op $devices] largest
    lassign [hoads::measure::vce_extremes $op $devices xcell*] - - least
    dict create \
        s21_avg_db [hoads::measure::average $sp 2 3.1e9 8e9] \
        s21_ripple_db [hoads::measure::ripple $sp 2 3.1e9 8e9] \
        s11_max_db [hoads::measure::maximum $sp 1 3.5e9 8e9] \
        s12_max_db [hoads::measure::maximum $sp 3 3.1e9 8e9] \
        s22_max_db [hoads::measure::maximum $sp 4 3.1e9 8e9] \
        nf_avg_db [hoads::measure::nf_average $noise 3.1e9 8e9] \
        line_delay_ps [expr {[hoads::measure::group_delay $s21 1 2 3.1e9 8e9] * 1e12}] \
        pdc_mw $pdc vce_max_v $largest vce_min_v $least
}

# runs of one netlist: each point is {name corner temperature supply}
proc hoads::size::runs {kit model folder netlist points devices} {
    file delete -force $folder
    file mkdir $folder
    set path [file join $folder distributed_lna.spice]
    hoads::write_file $path $netlist
    set folders {}
    foreach point $points {
        lassign $point name corner temperature supply
        lappend folders [deck_folder [file join $folder $name] \
            [hoads::simulate::deck $kit $path $model $corner $temperature $supply]]
    }
    simulate $kit $folders
    set results {}
    foreach point $points folder $folders {
        lassign $point name corner temperature supply
        lappend results [dict create name $name corner [dict get $corner name] \
            temperature $temperature supply $supply figures [run_figures $folder $devices]]
    }
    return $results
}

proc hoads::size::corner_named {corners name} {
    foreach corner $corners {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    fail "the limits file defines no corner $name"
}

# acceptance: every corner at both temperature extremes and both supply extremes
proc hoads::size::acceptance_points {spec corners} {
    set points {}
    foreach corner $corners {
        foreach temperature [list [dict get $spec temp_low] [dict get $spec temp_high]] {
            foreach supply [list [dict get $spec vdd_low] [dict get $spec vdd_high]] {
                lappend points [list [format "%s_%g_%g" [dict get $corner name] $temperature $supply] \
                    $corner [format %g $temperature] [format %g $supply]]
            }
        }
    }
    return $points
}

# Step 8 targets: S11 and ripple on the typical corner's runs, noise on the slow corner at the
# highest temperature and lowest supply. Each checked figure gives {target run value bound margin}.
proc hoads::size::target_checks {results spec} {
    variable targets
    set checks {}
    foreach result $results {
        set run [dict get $result name]
        set figures [dict get $result figures]
        set names {}
        if {[dict get $result corner] eq "typical"} {
            lappend names s11_max_db s21_ripple_db
        }
        if {[dict get $result corner] eq "slow" && [dict get $result temperature] == [dict get $spec temp_high]
                && [dict get $result supply] == [dict get $spec vdd_low]} {
            lappend names nf_avg_db
        }
        foreach name $names {
            set value [dict get $figures $name]
            set bound [dict get $targets $name]
            lappend checks [list $name $run $value $bound [hoads::measure::margin $value $bound max]]
        }
    }
    foreach name [dict keys $targets] {
        if {[lsearch -index 0 $checks $name] < 0} {
            fail "no run checks the target $name"
        }
    }
    return $checks
}

# the least margin of each target, with its run
proc hoads::size::worst_checks {checks} {
    set worst [dict create]
    foreach check $checks {
        set name [lindex $check 0]
        if {![dict exists $worst $name] || [lindex $check 4] < [lindex [dict get $worst $name] 4]} {
            dict set worst $name $check
        }
    }
    return $worst
}

# the targets whose least margin is negative, as words
proc hoads::size::missed_targets {worst} {
    set missed {}
    dict for {name check} $worst {
        if {[lindex $check 4] < 0} {
            lappend missed "$name by [format %.2f [expr {-[lindex $check 4]}]] dB at [lindex $check 1]"
        }
    }
    return $missed
}

# spiral of an inductance: of the widths that reach it, the one with the least series resistance
proc hoads::size::spiral {inductance} {
    variable spiral_widths
    variable spiral_outer_max
    set best {}
    foreach width $spiral_widths {
        if {[catch {hoads::spiral::solve $inductance -width $width -maxdiameter $spiral_outer_max} solved]} {
            continue
        }
        set geometry [list [dict get $solved w] [dict get $solved s] [dict get $solved d] [dict get $solved nr_r]]
        set resistance [hoads::spiral::series_resistance {*}$geometry]
        if {$best eq {} || $resistance < [dict get $best resistance] - 1e-9} {
            set best [dict create geometry $geometry resistance $resistance henry [dict get $solved L]]
        }
    }
    if {$best eq {}} {
        fail "no spiral of widths [join $spiral_widths {, }] um within $spiral_outer_max um reaches\
            [format %.3g $inductance] H"
    }
    return $best
}

proc hoads::size::band_grid {low high} {
    set points {}
    for {set index 0} {$index < 99} {incr index} {
        lappend points [expr {$low + ($high - $low) * $index / 98.0}]
    }
    return $points
}

# equation 3 with the HBT mapping, each term and the noise figure averaged over the band
proc hoads::size::nf_prediction {spec fc gm rb hfe temperature} {
    set sums [dict create]
    set decibels 0.0
    set grid [band_grid [dict get $spec band_low_hz] 8e9]
    foreach frequency $grid {
        set terms [hoads::eq::nf_terms [dict create sections [dict get $spec sections] gm $gm \
            rg [dict get $spec source_ohm] rd [dict get $spec load_ohm] \
            phase [hoads::eq::section_phase $frequency $fc] hfe $hfe rb $rb temperature $temperature]]
        dict for {name value} $terms {
            if {![dict exists $sums $name]} {
                dict set sums $name 0.0
            }
            dict set sums $name [expr {[dict get $sums $name] + $value}]
        }
    }
    dict map {name value} $sums {expr {$value / [llength $grid]}}
}

# candidate cells, fewest emitters first: one device of 1 to nx_max emitters, then nx_max in parallel
proc hoads::size::cell_candidates {} {
    variable nx_max
    variable devices_max
    set candidates {}
    for {set nx 1} {$nx <= $nx_max} {incr nx} {
        lappend candidates [list $nx 1]
    }
    for {set devices 2} {$devices <= $devices_max} {incr devices} {
        lappend candidates [list $nx_max $devices]
    }
    return $candidates
}

proc hoads::size::drawn {termination resistor_width} {
    variable lg1_drawn
    foreach name {rg1 rg2} {
        if {[lindex [hoads::netlist::rppd_size [dict get $termination $name] $resistor_width] 0] != $resistor_width} {
            return 0
        }
    }
    lassign [dict get $termination lg1] width - - turns
    expr {$width == [dict get $lg1_drawn width] && $turns == [dict get $lg1_drawn turns]}
}

# the simulated core current held to delta VBE over Rp
proc hoads::size::hand_check {temperature simulated by_hand} {
    variable hand_tolerance
    if {![string is double -strict $simulated] || $simulated != $simulated} {
        fail "the core current at $temperature C is no number: $simulated"
    }
    if {abs($simulated / $by_hand - 1.0) > $hand_tolerance} {
        refuse "the core current at $temperature C is [format %.2f [expr {$simulated * 1e6}]] uA,\
            and delta VBE over Rp gives [format %.2f [expr {$by_hand * 1e6}]] uA"
    }
}

proc hoads::size::block_sizes {common termination} {
    dict merge $common $termination
}

proc hoads::size::size {root spec_path kit_path corner_names report_path command {keep 0}} {
    variable keep_refused
    variable refusals
    variable supply_lead
    variable drive_units
    variable core_q1
    variable core_q2
    variable core_q2_nx
    variable nmos_w
    variable nmos_l
    variable nmos_units
    variable sink_units
    variable release_nx
    variable nmos_drop_volts
    variable pair
    variable compensation
    variable core_current
    variable core_units
    variable pmos_w
    variable pmos_l
    variable core_drop_volts
    variable reference_drop_volts
    variable start_resistance
    variable stack_feed
    variable divider
    variable cutoff_ratio
    variable spread_sigma
    variable extraction_offset
    variable trim_runs
    variable trim_tolerance
    variable hand_tolerance
    variable bias_allowance
    variable vce_floor
    variable knee_share
    variable resistor_width
    variable block_reactance
    variable decouple_reactance
    variable termination_reactance
    variable input_damping_ratio
    variable damping_width
    variable damping_resonances
    variable tolerated_lead
    variable lead_margin
    variable targets
    variable search_margin
    variable termination_grid
    variable reference_kelvin
    variable boltzmann
    variable charge

    # inputs
    set keep_refused $keep
    set refusals {}
    set spec [hoads::spec::read $spec_path]
    hoads::spec::require_sections $spec 2
    set kit [hoads::spec::kit $kit_path]
    set limits [file join $root signoff distributed_lna.limits.toml]
    set corners [hoads::spec::pick_corners [hoads::spec::corners $limits] $corner_names]
    set rows [hoads::spec::rows $limits]
    set build [file join $root build size]
    set model [file join $root models spiral.lib]
    set wiring [hoads::wiring::allowance [file join $root layout wiring.tcl]]
    set spreads [lmap name {spread_before spread} {hoads::spread::record [file join $root layout $name.tcl]}]
    set lead_sweeps [hoads::lead::record [file join $root layout lead_sweep.tcl]]
    set power_spread [hoads::power::record [file join $root layout power_spread.tcl]]
    set coupling_path [file join $root layout coupling.tcl]
    set coupling_lines [hoads::coupling::report $coupling_path]
    set coupling_record [hoads::coupling::record $coupling_path]
    set coupling_worst {}
    if {[dict exists $coupling_record stability]} {
        set coupling_worst [hoads::coupling::worst [dict get $coupling_record stability]]
    }
    file mkdir $build
    set pi [expr {acos(-1)}]
    set hot [expr {[dict get $spec temp_high] + 273.15}]
    set room 300.15
    set rs [dict get $spec source_ohm]
    set rl [dict get $spec load_ohm]
    foreach name {typical slow} {
        corner_named $corners $name
    }

    # step 1: line sections for a cutoff above the upper band edge
    set fc [expr {$cutoff_ratio * [dict get $spec band_high_hz]}]
    set gate_line [hoads::eq::line_section $fc $rs]
    set collector_line [hoads::eq::line_section $fc $rl]
    set written [hoads::eq::line_section_as_written $fc $rs]
    set inductance [dict get $gate_line inductance]
    set capacitance [dict get $gate_line capacitance]
    if {abs($rs - $rl) > 1e-9} {
        fail "source $rs ohm and load $rl ohm differ, and the generators draw both lines alike"
    }

    # step 2: current from the power row at its worst point, feed and emitters
    if {![dict exists $rows pdc max]} {
        fail "$limits has no maximum for the row pdc"
    }
    set pdc_max [expr {[dict get $rows pdc max] * 1e-3}]
    # The bias holds the drop across Rd at every corner, so the current follows Rd: it is highest
    # where Rd is least (res bcs), and the headroom is the same at every corner.
    set pdc_target [expr {$pdc_max * (1.0 - 3.0 * $spread_sigma) - $extraction_offset}]
    set power_current [expr {$pdc_target / [dict get $spec vdd_high]}]
    set rd_typical [rppd_resistance $kit [file join $build rd_typical] $rl $resistor_width typ [dict get $spec temp_high]]
    set rd_least [rppd_resistance $kit [file join $build rd_least] $rl $resistor_width bcs [dict get $spec temp_high]]
    set headroom_current [expr {([dict get $spec vdd_low] - 2.0 * $vce_floor) / $rd_typical}]
    set knee [hbt_parameter $kit ikf 1 [hbt_corner $kit typ]]
    set thermal [expr {$boltzmann * $hot / $charge}]
    set nf_target [dict get $targets nf_avg_db]
    set chosen {}
    set tried {}
    foreach candidate [cell_candidates] {
        lassign $candidate nx devices
        set emitters [expr {$nx * $devices}]
        set cells_current [expr {min(($power_current - $bias_allowance) / (1.0 + 0.5 / $emitters)
            * $rd_least / $rd_typical, $headroom_current)}]
        set current [expr {$cells_current / 2.0}]
        set density [expr {$current / $emitters}]
        set rb [expr {[input_resistance $kit $nx wcs] / $devices}]
        set cell [characterize $kit [file join $build cell_$emitters] $nx $devices \
            [expr {$current * $room / $reference_kelvin}] 27]
        set prediction [nf_prediction $spec $fc [expr {$current / $thermal}] $rb [dict get $cell hfe] $hot]
        set row [dict create nx $nx devices $devices emitters $emitters current $current density $density \
            rb $rb nf_db [dict get $prediction nf_db] cin [dict get $cell cin]]
        lappend tried $row
        if {$density <= $knee_share * $knee && [dict get $prediction nf_db] <= $nf_target
                && [dict get $cell cin] < $capacitance} {
            set chosen $row
            break
        }
    }
    if {$chosen eq {}} {
        refuse "no cell of up to [lindex [cell_candidates] end 1] devices keeps the predicted noise\
            figure at [dict get $spec temp_high] C within $nf_target dB"
        set chosen [lindex $tried end]
    }
    dict with chosen {}
    set reference_current [expr {$current / $emitters}]
    set total_current [expr {2.0 * $current + $reference_current + $bias_allowance}]

    # The bias: a core whose current rises with absolute temperature, the NMOS mirror that sinks
    # it through the sense reference Rx, and the comparator that holds the drop across Rd at the
    # drop across Rx by trimming the reference current of the cells. M3 is M7's share of the
    # reference current, as M7 carries the core current where the comparator is balanced.
    set core_ratio [expr {double($core_q2 * $core_q2_nx) / $core_q1}]
    set sense_drop [expr {2.0 * $current * $rd_typical}]
    set reference_units [expr {int(round($drive_units * $reference_current / ($core_current * $sink_units / $nmos_units)))}]
    set bias [dict create \
        ptat [expr {$thermal * log($core_ratio) / $core_current}] \
        core_q1 $core_q1 core_q2 $core_q2 core_q2_nx $core_q2_nx \
        pmos_w $pmos_w pmos_l $pmos_l core_units $core_units drive_units $drive_units reference_units $reference_units \
        core_drop [expr {$core_drop_volts / $core_current}] \
        reference_drop [expr {$reference_drop_volts / $reference_current}] \
        nmos_w $nmos_w nmos_l $nmos_l nmos_units $nmos_units sink_units $sink_units release_nx $release_nx \
        nmos_drop [expr {$nmos_drop_volts / $core_current}] \
        sense [expr {$sense_drop / $core_current}] pair $pair compensation $compensation \
        start $start_resistance start_emitter $start_resistance \
        stack_feed $stack_feed divider $divider]

    # step 3: the cell at room temperature and the padding of each section
    set room_current [expr {$current * $room / $reference_kelvin}]
    set cell [characterize $kit [file join $build cell] $nx $devices $room_current 27]
    set hot_cell [characterize $kit [file join $build cell_hot] $nx $devices $current [dict get $spec temp_high]]
    set full [spiral $inductance]
    set half [spiral [expr {$inductance / 2.0}]]
    set ends [expr {[dict get [hoads::spiral::shunt {*}[dict get $full geometry]] oxide]
        + [dict get [hoads::spiral::shunt {*}[dict get $half geometry]] oxide]}]
    set wiring_base [hoads::wiring::inner $wiring base]
    set wiring_collector [hoads::wiring::inner $wiring collector]
    set pad_base [expr {$capacitance - [dict get $cell cin] - $ends - $wiring_base}]
    set pad_collector [expr {$capacitance - [dict get $cell cout] - $ends - $wiring_collector}]
    if {$pad_base <= 0 || $pad_collector <= 0} {
        fail "the cell, spirals and wiring exceed the section capacitance of [format %.1f [expr {$capacitance * 1e15}]] fF"
    }

    # step 4: gain by equation 7 with the cell's own transconductance
    set gain_room [hoads::eq::gain_db [dict get $cell gm] 2 $rl $rs]
    set gain_hot [hoads::eq::gain_db [dict get $hot_cell gm] 2 $rl $rs]

    # blocks and decoupling
    set low [dict get $spec band_low_hz]
    set block [expr {1.0 / (2.0 * $pi * $low * $block_reactance * $rs)}]
    set least_rg2 [tcl::mathfunc::min {*}[dict get $termination_grid rg2]]
    set decouple [expr {1.0 / (2.0 * $pi * $low * $decouple_reactance * $least_rg2)}]

    # the capacitors across Lb1 that the damping search tries, each resonating with the half spiral
    # at a multiple of the line cutoff; one below the smallest cap_cmim is left out
    set damping_candidates [damping_candidates $damping_resonances $fc [dict get $half henry]]
    if {![llength $damping_candidates]} {
        fail "every capacitor across Lb1 of the resonances [join $damping_resonances {, }] times the line cutoff\
            is below the smallest cap_cmim"
    }
    set common [dict create sections 2 nx $nx devices $devices nx_ref 1 \
        half [dict get $half geometry] full [dict get $full geometry] \
        block_in $block block_out $block pad_base $pad_base pad_collector $pad_collector \
        rd $rl resistor_width $resistor_width decouple $decouple \
        input_damping [expr {$input_damping_ratio * $rs}] damping_width $damping_width \
        input_damping_cap [lindex $damping_candidates 0 1] \
        pad_damping [expr {1.0 / (2.0 * $pi * [dict get $spec band_high_hz] * $pad_collector)}] \
        supply_damping [expr {sqrt($supply_lead / $decouple)}] \
        bias $bias]

    # step 5: gate termination for the least noise at the hottest point, S11 and ripple held with margin
    set slow [corner_named $corners slow]
    set typical [corner_named $corners typical]
    set search_points [list \
        [list noise $slow [format %g [dict get $spec temp_high]] [format %g [dict get $spec vdd_low]]] \
        [list cold $typical [format %g [dict get $spec temp_low]] [format %g [dict get $spec vdd_high]]] \
        [list hot $typical [format %g [dict get $spec temp_high]] [format %g [dict get $spec vdd_low]]]]
    set candidates {}
    set index 0
    foreach rg1 [dict get $termination_grid rg1] {
        foreach rg2 [dict get $termination_grid rg2] {
            foreach lg1 [dict get $termination_grid lg1] {
                set termination [dict create rg1 $rg1 rg2 $rg2 lg1 [dict get [spiral $lg1] geometry] lg1_henry $lg1 \
                    termination_decouple [expr {1.0 / (2.0 * $pi * $low * $termination_reactance * $rg2)}]]
                incr index
                if {[drawn $termination $resistor_width]} {
                    lappend candidates [list $index $termination]
                }
            }
        }
    }
    if {![llength $candidates]} {
        fail "the gate termination layout draws none of the $index candidates of the search"
    }
    set grid_size $index
    set flat [hoads::netlist::flat [hoads::netlist::cells [block_sizes $common [lindex $candidates 0 1]]] distributed_lna]
    set searched [search $kit $model [file join $build search] $common $wiring $candidates $search_points $flat]
    set best [pick_termination $searched]
    set termination [dict get $best termination]

    # step 5b: the capacitor across Lb1 for the least noise at the hottest point that keeps mu at 1
    # with the lead, with margin, at the fast corner, the lowest temperature and the highest supply.
    # The termination search above ran with the smallest capacitor.
    set fast [corner_named $corners fast]
    set lead_point [list lead $fast [format %g [dict get $spec temp_low]] [format %g [dict get $spec vdd_high]]]
    set searched_lead [expr {$lead_margin * $tolerated_lead}]
    set damped [damping_search $kit $model [file join $build damping] $common $termination $wiring $damping_candidates \
        $lead_point [lindex $search_points 0] $flat $searched_lead]
    set damping [pick_damping $damped $searched_lead]
    dict set common input_damping_cap [dict get $damping capacitance]
    set sizes [block_sizes $common $termination]

    # step 6: equation 3 term by term at room and hot temperature, and the model with the termination
    set noise_terms [dict create]
    foreach label {room hot} kelvin [list $room $hot] chip [list $cell $hot_cell] {
        set prediction_current [expr {$current * $kelvin / $reference_kelvin}]
        dict set noise_terms $label [nf_prediction $spec $fc [expr {$prediction_current / ($boltzmann * $kelvin / $charge)}] \
            [expr {[input_resistance $kit $nx typ] / $devices}] [dict get $chip hfe] $kelvin]
    }

    # step 7: the sense reference trimmed at the power row's worst point (the corner where Rd is
    # least, the highest temperature and supply), because the mirrors' drain voltages move the
    # drop that the bias holds by a few per cent. The cells' share of the supply current is
    # scaled to the target's; a current within the headroom is never raised. At most three runs.
    set trim_point [list [list trim $fast [format %g [dict get $spec temp_high]] [format %g [dict get $spec vdd_high]]]]
    set trims {}
    set rest [expr {$reference_current * $rd_typical / $rd_least + $bias_allowance}]
    for {set attempt 1} {$attempt <= $trim_runs} {incr attempt} {
        set trial [lindex [runs $kit $model [file join $build trim_$attempt] \
            [hoads::wiring::annotate [hoads::netlist::block $sizes] $wiring] $trim_point $flat] 0]
        set measured [expr {[dict get $trial figures pdc_mw] * 1e-3}]
        set sense [dict get $sizes bias sense]
        lappend trims [list $attempt $sense $measured]
        set cells_measured [expr {$measured / [dict get $spec vdd_high] - $rest}]
        set cells_goal [expr {$pdc_target / [dict get $spec vdd_high] - $rest}]
        if {$cells_measured <= $cells_goal * (1.0 + $trim_tolerance)} {
            break
        }
        dict set sizes bias sense [expr {$sense * $cells_goal / $cells_measured}]
    }
    if {[lindex $trims end 2] > $pdc_target * (1.0 + $trim_tolerance)} {
        refuse "the sense reference trimmed in $trim_runs runs still draws [format %.3f [expr {[lindex $trims end 2] * 1e3}]] mW\
            at the power row's worst point, above the target of [format %.3f [expr {$pdc_target * 1e3}]] mW"
    }
    set bias [dict get $sizes bias]

    # step 8: acceptance
    set netlist [hoads::netlist::block $sizes]
    set wired [hoads::wiring::annotate $netlist $wiring]
    set acceptance [runs $kit $model [file join $build acceptance] $wired [acceptance_points $spec $corners] $flat]
    set checks [target_checks $acceptance $spec]
    set worst [worst_checks $checks]
    set missed [missed_targets $worst]
    if {[llength $missed]} {
        refuse "the acceptance runs miss [join $missed {, }]"
    }

    # the emitter-halved cell beside the worst S21 margin
    set point [list [list typical_27 $typical 27 [format %g [dict get $spec vdd_nominal]]]]
    set clean [lindex [runs $kit $model [file join $build clean] $wired $point $flat] 0]
    set halved_sizes $sizes
    dict set halved_sizes nx_first [expr {max(1, $nx / 2)}]
    set halved [lindex [runs $kit $model [file join $build halved] \
        [hoads::wiring::annotate [hoads::netlist::block $halved_sizes] $wiring] $point $flat] 0]
    set drop [expr {[dict get $clean figures s21_avg_db] - [dict get $halved figures s21_avg_db]}]

    # the delay of the sized line: the block's at the typical corner with the wiring that the padding
    # takes off, so the lines as sized, and the two sections by hand. The end nodes' wiring adds
    # delay that the schematic lacks and the extraction has.
    set lines_only [lindex [runs $kit $model [file join $build delay] \
        [hoads::wiring::annotate $netlist $wiring [hoads::wiring::inner_nodes]] $point $flat] 0]
    set line_delay [dict get $lines_only figures line_delay_ps]
    set line_delay_hand [expr {2.0 * ([hoads::eq::section_phase 8e9 $fc] - [hoads::eq::section_phase 3.1e9 $fc])
        / (2.0 * $pi * (8e9 - 3.1e9)) * 1e12}]

    # the core current by hand, delta VBE over Rp, against the run's own current through Rp, whose
    # resistance at each temperature comes from a run of the resistor alone
    set hand {}
    set hot_point typical_[format %g [dict get $spec temp_high]]_[format %g [dict get $spec vdd_high]]
    foreach temperature [list 27 [dict get $spec temp_high]] folder [list [file join $build clean typical_27] \
            [file join $build acceptance $hot_point]] {
        set rp [rppd_resistance $kit [file join $build rp_[format %g $temperature]] [dict get $bias ptat] 2 typ $temperature]
        set operating [hoads::measure::operating_point [file join $folder op.txt]]
        if {![dict exists $operating xdut.xbias.tail]} {
            fail "$folder/op.txt has no voltage across Rp"
        }
        set simulated [expr {[dict get $operating xdut.xbias.tail] / $rp}]
        set by_hand [expr {$boltzmann * ($temperature + 273.15) / $charge * log($core_ratio) / $rp}]
        lappend hand [list $temperature $rp $by_hand $simulated [file join build size [file tail [file dirname $folder]] [file tail $folder]]]
        hand_check $temperature $simulated $by_hand
    }

    # a refused design reaches here only when the sizing keeps it
    set accepted [expr {![llength $refusals]}]
    set header "# generated by $command"
    if {!$accepted} {
        append header "\n# refused: [join $refusals {; }]"
    }
    hoads::write_file [file join $build distributed_lna.spice] $netlist
    hoads::write_file [file join $build band.spice] [band_text $spec $command]
    hoads::write_file [file join $build sizes.tcl] "$header\nset sizes [list $sizes]\n"
    set facts [dict create spec $spec spec_path $spec_path command $command rows $rows corners $corners \
        fc $fc gate_line $gate_line written $written power_current $power_current pdc_target $pdc_target rd_typical $rd_typical rd_least $rd_least sense_drop $sense_drop trims $trims \
        headroom_current $headroom_current knee $knee tried $tried chosen $chosen total_current $total_current \
        reference_current $reference_current cell $cell hot_cell $hot_cell full_spiral $full half_spiral $half \
        ends $ends wiring $wiring wiring_base $wiring_base wiring_collector $wiring_collector sizes $sizes gain_room $gain_room gain_hot $gain_hot searched $searched best $best \
        noise_terms $noise_terms acceptance $acceptance checks $checks worst $worst accepted $accepted refusals $refusals \
        clean $clean halved $halved drop $drop line_delay $line_delay line_delay_hand $line_delay_hand hand $hand spreads $spreads lead_sweeps $lead_sweeps power_spread $power_spread coupling_lines $coupling_lines coupling_worst $coupling_worst core_ratio $core_ratio search_points $search_points grid_size $grid_size \
        damped $damped damping $damping lead_point $lead_point searched_lead $searched_lead]
    hoads::write_file $report_path [report $facts]
    return $facts
}

# every candidate termination simulated at the search points
proc hoads::size::search {kit model folder common wiring candidates points devices} {
    file delete -force $folder
    file mkdir $folder
    set folders {}
    foreach candidate $candidates {
        lassign $candidate index termination
        set netlist_path [file join $folder candidate_$index.spice]
        hoads::write_file $netlist_path [hoads::wiring::annotate [hoads::netlist::block [block_sizes $common $termination]] $wiring]
        foreach point $points {
            lassign $point name corner temperature supply
            lappend folders [deck_folder [file join $folder ${index}_$name] \
                [hoads::simulate::deck $kit $netlist_path $model $corner $temperature $supply]]
        }
    }
    simulate $kit $folders
    set searched {}
    foreach candidate $candidates {
        lassign $candidate index termination
        set figures [dict create]
        foreach point $points {
            dict set figures [lindex $point 0] [run_figures [file join $folder ${index}_[lindex $point 0]] $devices]
        }
        lappend searched [dict create index $index termination $termination figures $figures]
    }
    return $searched
}

# least noise among the candidates that hold S11 and ripple with margin; the first of equals
proc hoads::size::pick_termination {searched} {
    variable targets
    variable search_margin
    set s11_bound [expr {[dict get $targets s11_max_db] - [dict get $search_margin s11_max_db]}]
    set ripple_bound [expr {[dict get $targets s21_ripple_db] - [dict get $search_margin s21_ripple_db]}]
    set best {}
    foreach candidate $searched {
        set figures [dict get $candidate figures]
        set s11 [tcl::mathfunc::max [dict get $figures cold s11_max_db] [dict get $figures hot s11_max_db]]
        set ripple [tcl::mathfunc::max [dict get $figures cold s21_ripple_db] [dict get $figures hot s21_ripple_db]]
        if {$s11 > $s11_bound + 1e-9 || $ripple > $ripple_bound + 1e-9} {
            continue
        }
        set noise [dict get $figures noise nf_avg_db]
        if {$best eq {} || $noise < [dict get $best noise] - 1e-9} {
            set best [dict create index [dict get $candidate index] termination [dict get $candidate termination] \
                noise $noise s11 $s11 ripple $ripple]
        }
    }
    if {$best eq {}} {
        refuse "no gate termination of the search holds S11 at [format %.2f $s11_bound] dB and ripple at [format %.2f $ripple_bound] dB\
            on the typical corner"
        set best [nearest_termination $searched $s11_bound $ripple_bound]
    }
    return $best
}

# the candidate nearest the bounds, by the sum of its excess over them; the quietest of equals
proc hoads::size::nearest_termination {searched s11_bound ripple_bound} {
    set best {}
    foreach candidate $searched {
        set figures [dict get $candidate figures]
        set s11 [tcl::mathfunc::max [dict get $figures cold s11_max_db] [dict get $figures hot s11_max_db]]
        set ripple [tcl::mathfunc::max [dict get $figures cold s21_ripple_db] [dict get $figures hot s21_ripple_db]]
        set excess [expr {max(0.0, $s11 - $s11_bound) + max(0.0, $ripple - $ripple_bound)}]
        set noise [dict get $figures noise nf_avg_db]
        if {$best eq {} || $excess < [dict get $best excess] - 1e-9
                || ($excess < [dict get $best excess] + 1e-9 && $noise < [dict get $best noise] - 1e-9)} {
            set best [dict create index [dict get $candidate index] termination [dict get $candidate termination] \
                noise $noise s11 $s11 ripple $ripple excess $excess]
        }
    }
    return $best
}

# {ratio capacitance} of each resonance of the half spiral at a multiple of the line cutoff, the
# smallest capacitance first; one below the smallest cap_cmim is left out
proc hoads::size::damping_candidates {ratios cutoff henry} {
    set pi [expr {acos(-1)}]
    set candidates {}
    foreach ratio $ratios {
        set capacitance [expr {1.0 / (pow(2.0 * $pi * $ratio * $cutoff, 2) * $henry)}]
        if {$capacitance >= [hoads::netlist::mim_least]} {
            lappend candidates [list $ratio $capacitance]
        }
    }
    lsort -real -index 1 $candidates
}

# every capacitor across Lb1 on the stability_lead circuit at the lead point and on the sizing
# deck at the noise point
proc hoads::size::damping_search {kit model folder common termination wiring candidates lead_point noise_point devices lead} {
    file delete -force $folder
    file mkdir $folder
    set folders {}
    set index 0
    foreach candidate $candidates {
        lassign $candidate ratio capacitance
        incr index
        set trial $common
        dict set trial input_damping_cap $capacitance
        set path [file join $folder candidate_$index.spice]
        hoads::write_file $path [hoads::wiring::annotate [hoads::netlist::block [block_sizes $trial $termination]] $wiring]
        lassign $lead_point name corner temperature supply
        lappend folders [deck_folder [file join $folder ${index}_$name] \
            [hoads::simulate::lead_deck $kit $path $model $corner $temperature $supply $lead]]
        lassign $noise_point name corner temperature supply
        lappend folders [deck_folder [file join $folder ${index}_$name] \
            [hoads::simulate::deck $kit $path $model $corner $temperature $supply]]
    }
    simulate $kit $folders
    set searched {}
    set index 0
    foreach candidate $candidates {
        lassign $candidate ratio capacitance
        incr index
        lassign [hoads::measure::mu_min [hoads::measure::table [file join $folder ${index}_[lindex $lead_point 0] stability.txt] 9]] mu frequency
        set figures [run_figures [file join $folder ${index}_[lindex $noise_point 0]] $devices]
        lappend searched [dict create index $index ratio $ratio capacitance $capacitance mu $mu mu_hz $frequency \
            nf [dict get $figures nf_avg_db] s21 [dict get $figures s21_avg_db]]
    }
    return $searched
}

# The quietest candidate whose least mu with the lead is at least 1; the first of equals. Without
# one the sizing refuses and takes the candidate of the largest mu.
proc hoads::size::pick_damping {searched lead} {
    if {![llength $searched]} {
        fail "the damping search has no candidate"
    }
    set best {}
    foreach candidate $searched {
        if {[dict get $candidate mu] < 1.0} {
            continue
        }
        if {$best eq {} || [dict get $candidate nf] < [dict get $best nf] - 1e-9} {
            set best $candidate
        }
    }
    if {$best eq {}} {
        refuse "no capacitor across Lb1 of the search keeps mu at 1 with [format %g [expr {$lead * 1e12}]] pH of shared ground lead"
        foreach candidate $searched {
            if {$best eq {} || [dict get $candidate mu] > [dict get $best mu] + 1e-12} {
                set best $candidate
            }
        }
    }
    return $best
}

# the spec's band edges as parameters for the benches, which the sign-off configuration includes
proc hoads::size::band_text {spec command} {
    return "* generated by $command: the band edges of the spec for the benches\n.param band_low=[format %.6g [dict get $spec band_low_hz]] band_high=[format %.6g [dict get $spec band_high_hz]]\n"
}

proc hoads::size::table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat { --- |} [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    join $lines \n
}

proc hoads::size::milli {value} { format %.3f [expr {$value * 1e3}] }
proc hoads::size::femto {value} { format %.1f [expr {$value * 1e15}] }
proc hoads::size::pico {value} { format %.3f [expr {$value * 1e12}] }
proc hoads::size::nano {value} { format %.3f [expr {$value * 1e9}] }
proc hoads::size::giga {value} { format %.2f [expr {$value * 1e-9}] }
proc hoads::size::two {value} { format %.2f $value }
proc hoads::size::plain {value} { format %g $value }

proc hoads::size::geometry_text {geometry} {
    lassign $geometry w s d turns
    format "w %s um, s %s um, d %s um, %d turns" $w $s $d $turns
}

proc hoads::size::report {facts} {
    variable delay_tolerance
    variable lg1_drawn
    variable core_current
    variable cutoff_ratio
    variable spread_sigma
    variable extraction_offset
    variable bias_allowance
    variable vce_floor
    variable knee_share
    variable targets
    variable search_margin
    variable input_damping_ratio
    variable block_reactance
    variable tolerated_lead
    variable lead_margin
    variable spiral_widths
    variable spiral_outer_max
    dict with facts {}
    dict with sizes {}
    set out {}
    set by "`$command`"

    if {$accepted} {
        lappend out "# Sizing of distributed_lna" ""
    } else {
        lappend out "# Refused sizing of distributed_lna: [join $refusals {; }]" ""
    }
    lappend out "Generated by $by from the spec file, the kit's models and the limits file, with lib/hoads/size.tcl. Do not edit: run the command again." ""
    lappend out "Every figure below was made by $by. Figures of a simulation come from its ngspice run under build/size/, named beside each table." ""

    lappend out "## Specification" ""
    lappend out [table {item value} [list \
        [list band "[giga [dict get $spec band_low_hz]] to [giga [dict get $spec band_high_hz]] GHz"] \
        [list "source and load" "[plain [dict get $spec source_ohm]] ohm, [plain [dict get $spec load_ohm]] ohm"] \
        [list sections [dict get $spec sections]] \
        [list supply "[plain [dict get $spec vdd_low]] to [plain [dict get $spec vdd_high]] V"] \
        [list temperature "[plain [dict get $spec temp_low]] to [plain [dict get $spec temp_high]] C"] \
        [list "DC power row" "at most [plain [dict get $rows pdc max]] mW"] \
        [list corners [join [lmap corner $corners {dict get $corner name}] {, }]]]] ""

    lappend out "## Line sections" ""
    lappend out "The line cutoff is placed at $cutoff_ratio times the upper band edge. Each section is sized by equations 5 and 6 with the cutoff of an artificial line, 1/(pi sqrt(LC))." ""
    lappend out [table {figure value} [list \
        [list "line cutoff" "[giga $fc] GHz"] \
        [list "section inductance" "[nano [dict get $gate_line inductance]] nH"] \
        [list "section capacitance" "[femto [dict get $gate_line capacitance]] fF"] \
        [list "inductance from equation 5 as printed" "[nano [dict get $written inductance]] nH, a factor [format %.3f [expr {[dict get $gate_line inductance] / [dict get $written inductance]}]] below"]]] ""
    lappend out "The delay of the sized line is the mean group delay of S21 from 3.1 to 8 GHz, taken from its phase as the bandedge bench takes it. By hand the two sections give 2 (phi(8 GHz) - phi(3.1 GHz)) / (2 pi 4.9 GHz), with phi = 2 asin(f/fc) for each section. The sized block adds the cells, the DC blocks and the damping. The own row line_delay holds the bench's figure within [plain [expr {$delay_tolerance * 100}]] % of the block's delay at the typical corner, so that halved spirals, whose delay falls by the square root of 2, miss it while the band edge, which the damping sets, hardly moves." ""
    set delays [lmap run $acceptance {dict get $run figures line_delay_ps}]
    lappend out [table {figure value} [list \
        [list "two sections by hand" "[format %.2f $line_delay_hand] ps"] \
        [list "sized lines at the typical corner, 27 C, [plain [dict get $spec vdd_nominal]] V, with the wiring that the padding takes off (build/size/delay/typical_27)" "[format %.2f $line_delay] ps"] \
        [list "row line_delay, within [plain [expr {$delay_tolerance * 100}]] %" "[format %.1f [expr {$line_delay * (1.0 - $delay_tolerance)}]] to [format %.1f [expr {$line_delay * (1.0 + $delay_tolerance)}]] ps"] \
        [list "acceptance runs (build/size/acceptance)" "[format %.2f [tcl::mathfunc::min {*}$delays]] to [format %.2f [tcl::mathfunc::max {*}$delays]] ps"]]] ""

    lappend out "## Current, feed and cell" ""
    lappend out "The collector line is fed through its termination resistor Rd. A feed spiral was not taken, because its reactance beside Rd reflects the backward half of every collector current at the low band edge, which the ripple target does not allow. The bias holds the drop across Rd at the drop across its sense reference Rx, so the cells' current follows Rd over the corners and the headroom is the same at every corner. The current is the smaller of two. The first is the power target at [plain [dict get $spec vdd_high]] V and [plain [dict get $spec temp_high]] C, less the reference and an allowance of [milli $bias_allowance] mA for the bias, taken where Rd is least (res bcs) and carried to the typical Rd. The second is the current that leaves $vce_floor V for each HBT at [plain [dict get $spec vdd_low]] V across the typical Rd." ""
    # power spread and extraction
    set spread_figures [lmap {block name} {extracted "extracted block" schematic schematic} {
        format "%.2f to %.2f mW on the %s (sigma/mean %.4f)" [dict get $power_spread $block low] \
            [dict get $power_spread $block high] $name [dict get $power_spread $block ratio]
    }]
    set added [dict get $power_spread added]
    set schematic_pdc [two [dict get $power_spread schematic pdc]]
    if {$added < 0} {
        set extraction "extraction took [two [expr {-$added}]] mW off the schematic's $schematic_pdc mW there"
    } else {
        set extraction "extraction added [two $added] mW to the schematic's $schematic_pdc mW there"
    }
    set shortfalls [hoads::power::shortfalls $power_spread $spread_sigma $extraction_offset]
    if {[llength $shortfalls]} {
        set cover "The target leaves too little room for that run: [join $shortfalls {, and }]."
    } else {
        set cover "The sizing's sigma/mean covers the extracted block's, and its offset covers what extraction added."
    }
    lappend out "The power target is the DC power row less three times the supply current's spread under mismatch (sigma/mean [format %.3f $spread_sigma]) and less [milli $extraction_offset] mW that extraction added at the row's worst point. In [dict get $power_spread label] (layout/power_spread.tcl), pdc_mismatch at [dict get $power_spread point], mean less and plus three sigma of [dict get $power_spread samples] samples, was [join $spread_figures { and }], and $extraction. A power that extraction lowers is not taken as room. $cover" ""
    lappend out [table {figure value} [list \
        [list "power target at the worst point" "[two [expr {$pdc_target * 1e3}]] mW"] \
        [list "current within the power target where Rd is least, both cells" "[milli [expr {($power_current - $bias_allowance) / (1.0 + 0.5 / [dict get $chosen emitters])}]] mA"] \
        [list "Rd at res typ and at res bcs, [plain [dict get $spec temp_high]] C (build/size/rd_typical, build/size/rd_least)" "[two $rd_typical] ohm, [two $rd_least] ohm"] \
        [list "current within the headroom, both cells" "[milli $headroom_current] mA"] \
        [list "drop across Rd and Rx at [plain [dict get $spec temp_high]] C, before the trim below" "[format %.3f $sense_drop] V"] \
        [list "cell current at [plain [dict get $spec temp_high]] C" "[milli [dict get $chosen current]] mA"] \
        [list "reference current at [plain [dict get $spec temp_high]] C" "[milli $reference_current] mA"] \
        [list "predicted DC power at [plain [dict get $spec vdd_high]] V and [plain [dict get $spec temp_high]] C" "[two [expr {$total_current * [plain [dict get $spec vdd_high]] * 1e3}]] mW"] \
        [list "high-injection knee (ikf) of one emitter" "[milli $knee] mA"]]] ""
    lappend out "The sense reference Rx is then trimmed at the power row's worst point, the fast corner at [plain [dict get $spec temp_high]] C and [plain [dict get $spec vdd_high]] V, because the drain voltages of the mirrors move the drop that the bias holds by a few per cent. Each run scales the cells' share of the supply current to the target's (runs build/size/trim_N)." ""
    lappend out [table {run Rx "DC power (mW)"} [lmap trim $trims {
        lassign $trim attempt sense measured
        list $attempt "[two $sense] ohm" [two [expr {$measured * 1e3}]]
    }]] ""
    lappend out "The emitter count is the least of the candidates whose current per emitter stays below $knee_share of the knee and whose noise figure at [plain [dict get $spec temp_high]] C by equation 3 (matched termination, base and emitter resistance of the wcs model) is within [dict get $targets nf_avg_db] dB. Cells of more than 10 emitters are devices of 10 in parallel, the most that the npn13G2 device takes. Currents rise with absolute temperature from the values at [plain [dict get $spec temp_high]] C." ""
    set tried_rows {}
    foreach row $tried {
        lappend tried_rows [list [dict get $row nx] [dict get $row devices] [milli [dict get $row current]] \
            [milli [dict get $row density]] [two [dict get $row rb]] [femto [dict get $row cin]] [two [dict get $row nf_db]]]
    }
    lappend out [table {Nx devices "cell current (mA)" "mA per emitter" "rb + re (ohm)" "Cin at 27 C (fF)" "NF by equation 3 (dB)"} $tried_rows] ""
    lappend out "The cell at 27 C and [plain [dict get $spec temp_high]] C, from the runs build/size/cell and build/size/cell_hot:" ""
    lappend out [table [list figure "27 C" "[plain [dict get $spec temp_high]] C"] [list \
        [list "transconductance at 1 GHz (mS)" [format %.1f [expr {[dict get $cell gm] * 1e3}]] [format %.1f [expr {[dict get $hot_cell gm] * 1e3}]]] \
        [list "input capacitance at 6 GHz (fF)" [femto [dict get $cell cin]] [femto [dict get $hot_cell cin]]] \
        [list "output capacitance at 6 GHz (fF)" [femto [dict get $cell cout]] [femto [dict get $hot_cell cout]]] \
        [list "current gain" [format %.0f [dict get $cell hfe]] [format %.0f [dict get $hot_cell hfe]]]]] ""

    lappend out "## Sizes" ""
    lappend out "The padding of each line node is the section capacitance less the cell's capacitance, the oxide capacitance of the two spiral ends and the wiring of the layout. The wiring is the mean capacitance of the two inner nodes of each line in the own extraction of the block, read from layout/wiring.tcl, which `hoads wiring` writes and padding.test holds equal to the extraction of the same commit. The sizing's own runs carry the wiring of every line node as capacitors to vss, the end nodes too ([femto [dict get $wiring b0]], [femto [dict get $wiring b3]], [femto [dict get $wiring d0]] and [femto [dict get $wiring d3]] fF at b0, b3, d0 and d3), though no padding takes the end nodes' wiring off." ""
    set padding [dict create]
    foreach name {pad_base pad_collector} {
        set value [set $name]
        if {$value >= [hoads::netlist::mim_least]} {
            lassign [hoads::netlist::mim $value] side units
            dict set padding $name "[femto $value] fF (cap_cmim $units x $side um square)"
        } else {
            dict set padding $name "[femto $value] fF, left out because it is below the smallest cap_cmim"
        }
    }
    lappend out [table {element value} [list \
        [list "gain cells" "$devices x npn13G2 Nx=$nx common emitter and the same common base, twice"] \
        [list "full spiral" "[nano [dict get $full_spiral henry]] nH, [geometry_text $full], [two [dict get $full_spiral resistance]] ohm at 6 GHz"] \
        [list "half spiral" "[nano [dict get $half_spiral henry]] nH, [geometry_text $half], [two [dict get $half_spiral resistance]] ohm at 6 GHz"] \
        [list "Lg1" "[nano [dict get $best termination lg1_henry]] nH, [geometry_text $lg1]"] \
        [list "Rg1, Rg2, Rd" "[plain $rg1] ohm, [plain $rg2] ohm, [plain $rd] ohm (rppd, $resistor_width um wide or wider)"] \
        [list "base padding" [dict get $padding pad_base]] \
        [list "collector padding" [dict get $padding pad_collector]] \
        [list "damping under each collector padding" "[two $pad_damping] ohm (rppd $resistor_width um wide)"] \
        [list "damping across Lb1" "[plain $input_damping] ohm (rppd [lindex [hoads::netlist::rppd_size $input_damping $damping_width] 0] um wide) in series with [femto $input_damping_cap] fF (cap_cmim [join [hoads::netlist::mim $input_damping_cap] { um, }] unit), resonating with the half spiral at [format %g [dict get $damping ratio]] times the line cutoff"] \
        [list "spiral ends at each node" "[femto $ends] fF"] \
        [list "wiring of the base and collector line nodes" "[femto $wiring_base] fF, [femto $wiring_collector] fF"] \
        [list "DC blocks" "[pico $block_in] pF"] \
        [list "decoupling of the supply and the cascode base" "[pico $decouple] pF"] \
        [list "decoupling after Rg2" "[pico $termination_decouple] pF"] \
        [list "supply damping in series with the decoupling" "[two $supply_damping] ohm"] \
        [list "reference" "npn13G2 Nx=$nx_ref, mirror ratio [expr {$nx * $devices}]"]]] ""
    lappend out "### Damping and the ground lead" ""
    lappend out "A ground lead shared by the block and both ports closes a loop through the cells, and the lines peak near their cutoff. Above the base line's cutoff the input turns into a nearly lossless reflector while S21 is still high, so a few tens of pH made the block conditionally stable. Across Lb1 a resistor of [format %g $input_damping_ratio] times the source impedance stands in series with a capacitor that resonates with the half spiral above the line cutoff. In the band Lb1 shorts the branch and the capacitor keeps its noise current small; near the resonance Lb1 and the branch are a lossy high impedance in the line, so the input stays lossy where the base line stops. The resistor under each collector padding capacitor has its corner at the upper band edge, which takes the collector line's rise near cutoff away. The DC blocks have a reactance of [format %g $block_reactance] of the port impedance at the lower band edge, so that the step response decays within 2 ns against the lower peak of the damped lines." ""
    lassign $lead_point - lead_corner lead_temperature lead_supply
    lassign [lindex $search_points 0] - noise_corner noise_temperature noise_supply
    lappend out "The capacitor across Lb1 is searched over resonances from [format %g [lindex [lsort -real [lmap candidate $damped {dict get $candidate ratio}]] 0]] to [format %g [lindex [lsort -real [lmap candidate $damped {dict get $candidate ratio}]] end]] times the line cutoff (runs under build/size/damping), with the gate termination of the search below. Each candidate runs the stability_lead bench's circuit, both ports and the supply on the bench ground and the block's ground behind the lead, at the [dict get $lead_corner name] corner, $lead_temperature C, $lead_supply V with [format %g [expr {$searched_lead * 1e12}]] pH, which is [format %g $lead_margin] of the [format %g [expr {$tolerated_lead * 1e12}]] pH that the extracted block must hold. The share is below 1 because this netlist carries the wiring as capacitors without their resistance, and the extracted block held 1.3 to 1.5 times its lead with the same branch (hand runs on the extraction of be660d1, not kept); `make lead-sweep` finds the lead that the extracted block holds. The capacitor taken is the one with the least NF at the [dict get $noise_corner name] corner, $noise_temperature C, $noise_supply V among those whose least mu is at least 1." ""
    set rows_damping {}
    foreach candidate $damped {
        set chosen_mark [expr {[dict get $candidate index] == [dict get $damping index] ? "taken" : ""}]
        lappend rows_damping [list [format %g [dict get $candidate ratio]] "[giga [expr {[dict get $candidate ratio] * $fc}]] GHz" \
            "[femto [dict get $candidate capacitance]] fF" [format "%.4f at %.4g GHz" [dict get $candidate mu] [expr {[dict get $candidate mu_hz] / 1e9}]] \
            [two [dict get $candidate nf]] [two [dict get $candidate s21]] $chosen_mark]
    }
    lappend out [table {"resonance over cutoff" resonance capacitor "least mu with the lead" "NF (dB)" "S21 (dB)" ""} $rows_damping] ""
    lappend out "The stability_lead bench on the extracted block against the lead from the block's ground to the bench ground, from `make lead-sweep` (layout/lead_sweep.tcl): the leads of the sweep, then the largest lead that keeps mu_min at 1 or above, found by halving its bracket." ""
    set labels {}
    dict for {key entry} $lead_sweeps {
        if {[dict get $entry label] ni $labels} {
            lappend labels [dict get $entry label]
        }
    }
    lappend out "The record is of [join $labels {, }]." "" [join [hoads::lead::table $lead_sweeps] \n] ""
    dict for {key entry} $lead_sweeps {
        if {[dict exists $entry statement]} {
            lappend out "- $key: largest lead [dict get $entry statement], in [dict get $entry steps] runs after the sweep"
        }
    }
    lappend out ""
    lappend out {*}$coupling_lines ""
    set margins {}
    foreach bench {stability stability_lead} {
        if {![dict exists $coupling_worst [list $bench with]]} {
            continue
        }
        set coupled [dict get $coupling_worst [list $bench with]]
        lappend margins "$bench [format %.4f [expr {[dict get $coupled mu] - 1.0}]] above its mu row and [format %.2f [expr {[dict get $coupled ring] - 40.0}]] dB above its ring decay row"
    }
    if {[llength $margins]} {
        lappend out "With the couplings as K elements the least figures stand [join $margins {, and }]." ""
    }
    dict with bias {}
    lappend out "## Bias" ""
    lappend out "The core current rises with absolute temperature: the Q2 group has [format %g [expr {double($core_q2 * $core_q2_nx) / $core_q1}]] times the emitters of the Q1 group ($core_q2 devices of Nx=$core_q2_nx against $core_q1 of Nx=1), and the difference of their base-emitter voltages falls across Rp. Each group is made of separate devices, because the kit draws an area spread of 10 % for each npn13G2 whatever its emitter count. M1 and M2 hold both branches equal. M4 copies the core current into the sg13_lv_nmos mirror Mn1, whose outputs sink it through the sense reference Rx (under the cascode Qc, which keeps Mn2's drain below 1.5 V), through the tail of the comparator Qa and Qb, and from the drive node (Mn4)." ""
    lappend out "The collector line is fed through Rd, so the supply less the line end is Rd times the cells' current. Qb takes the line end through Rf, the same resistor as Rx, and Qa takes the node below Rx. Where the cells draw more than the core current times Rx over Rd, Qa takes more of the tail than Qb, and the mirror M5 and M6 takes the difference from the drive node. M7 then carries less than the sink current, and M3 copies M7 into the HBT reference Qref of the gain cells, whose base feed sits between Rg2 and its decoupling capacitor. Cc on the drive node holds the loop. The comparator's correction is bounded by its tail, so M3 carries at most twice its share of the core current. A first loop drove M3's gate from the comparator's output. Its current at a low supply was then bounded by nothing, and the slow ramp at 125 C stopped ngspice (Design attempts)." ""
    lappend out "Rs2, Rs3, Rs4 and Rs7 take up the rest of the supply, so that no lv device sees more than 1.5 V between two terminals at 2.2 V. Qs pulls the mirror on from zero current until Qk, with $release_nx emitters against the $core_q1 of the Q1 group, takes its base away. The cascode base sits halfway between the collector line and two stacked diodes, half the line voltage above a base-emitter voltage. No hv device is used." ""
    lappend out [table {element value} [list \
        [list "core current at [plain [dict get $spec temp_high]] C" "[milli $core_current] mA"] \
        [list "Q1 group, Q2 group" "$core_q1 x npn13G2 Nx=1, $core_q2 x npn13G2 Nx=$core_q2_nx"] \
        [list "Rp" "[two $ptat] ohm"] \
        [list "M1, M2, M4 (sg13_lv_pmos)" "w $pmos_w, l $pmos_l, m $core_units"] \
        [list "M5, M6, M7 (sg13_lv_pmos)" "w $pmos_w, l $pmos_l, m $drive_units"] \
        [list "M3 (sg13_lv_pmos)" "w $pmos_w, l $pmos_l, m $reference_units"] \
        [list "Mn1 to Mn3, Mn4 (sg13_lv_nmos)" "w $nmos_w, l $nmos_l, m $nmos_units, m $sink_units"] \
        [list "Rx, Rf" "[two $sense] ohm"] \
        [list "Qa, Qb" "$pair x npn13G2 Nx=1 each"] \
        [list "Cc" "[pico $compensation] pF"] \
        [list "Rs2, Rs3, Rs4 and Rs7" "[two $core_drop] ohm, [two $reference_drop] ohm, [two $nmos_drop] ohm, [two $nmos_drop] ohm"] \
        [list "Rst, Re of the start-up" "[plain $start] ohm, [plain $start_emitter] ohm"] \
        [list "R4 feeding the diode stack" "[plain $stack_feed] ohm"] \
        [list "R2, R3 of the cascode base divider" "[plain $divider] ohm"]]] ""
    lappend out "### Spread under mismatch" ""
    lappend out "The supply current at the typical corner, 27 C and 2.2 V, over 20 fixed-seed samples of the kit's mismatch, drawn for every device and for one group at a time, the others held at their nominal values (mm_ok=0). The runs are those of `hoads spread` on the extracted block, whose record stands in layout/spread_before.tcl and layout/spread.tcl. The kit gives each npn13G2 an area spread of 10 % whatever its emitter count. Before, a single-emitter Qref set the current of the cells' 40 emitters, and single devices made the core, so the reference, the core and the cells gave nearly all of the spread." ""
    foreach record $spreads {
        lappend out "[string toupper [string index [dict get $record label] 0]][string range [dict get $record label] 1 end]:" "" [dict get $record table] ""
    }
    lappend out "### Core current by hand" ""
    lappend out "The core current by hand is the thermal voltage times the natural logarithm of [format %g $core_ratio] over Rp, whose resistance at each temperature comes from a run of the resistor alone (build/size/rp_T). The simulated current is the voltage across Rp in the operating point of the block at the typical corner over the same resistance. The sizing stops where the two differ by more than 5 %." ""
    lappend out [table {"T (C)" "Rp (ohm)" "by hand (uA)" "simulated (uA)" difference run} [lmap row $hand {
        lassign $row temperature rp by_hand simulated folder
        list [plain $temperature] [two $rp] [format %.2f [expr {$by_hand * 1e6}]] [format %.2f [expr {$simulated * 1e6}]] \
            "[format %+.1f [expr {($simulated / $by_hand - 1.0) * 100.0}]] %" $folder
    }]] ""

    lappend out "## Gain" ""
    lappend out "Equation 7 with the cell's transconductance at 1 GHz gives [two $gain_room] dB at 27 C and [two $gain_hot] dB at [plain [dict get $spec temp_high]] C for matched, lossless lines." ""

    lappend out "## Noise by equation 3" ""
    lappend out "Each term is the band average from [giga [dict get $spec band_low_hz]] to 8 GHz of the terms of equation 3 with the HBT mapping: collector shot noise for the channel term, base shot noise and the base and emitter resistance for the gate-induced term. The gate termination is taken as matched here. The sources other than the input scale with the physical temperature." ""
    set term_rows {}
    foreach name {gate_termination drain_termination collector_shot base_shot base_resistance total nf_db} {
        lappend term_rows [list $name [format %.3f [dict get $noise_terms room $name]] [format %.3f [dict get $noise_terms hot $name]]]
    }
    lappend out [table [list term "27 C" "[plain [dict get $spec temp_high]] C"] $term_rows] ""

    lappend out "## Gate termination" ""
    lappend out "The gate termination was searched over Rg1, Rg2 and Lg1 ([llength $searched] candidates, runs under build/size/search). The other [expr {$grid_size - [llength $searched]}] of the grid's $grid_size need a resistor wider than $resistor_width um or an Lg1 other than [dict get $lg1_drawn turns] turns [plain [dict get $lg1_drawn width]] um wide, which the layout of the gate termination does not draw. The one with the least noise at the slow corner, [plain [dict get $spec temp_high]] C and [plain [dict get $spec vdd_low]] V was taken among those holding S11 at [two [expr {[dict get $targets s11_max_db] - [dict get $search_margin s11_max_db]}]] dB and ripple at [two [expr {[dict get $targets s21_ripple_db] - [dict get $search_margin s21_ripple_db]}]] dB on the typical corner at both extremes." ""
    lappend out [table {Rg1 Rg2 Lg1 "NF (dB)" "S11 (dB)" "ripple (dB)"} [list [list \
        "$rg1 ohm" "$rg2 ohm" "[nano [dict get $best termination lg1_henry]] nH" \
        [two [dict get $best noise]] [two [dict get $best s11]] [two [dict get $best ripple]]]]] ""

    lappend out "## Acceptance runs" ""
    lappend out "The sized netlist with the spiral model and the kit's corner models, at every corner at both temperature and supply extremes (runs under build/size/acceptance)." ""
    set run_rows {}
    foreach result $acceptance {
        set figures [dict get $result figures]
        lappend run_rows [list [dict get $result corner] [dict get $result temperature] [dict get $result supply] \
            [two [dict get $figures s21_avg_db]] [two [dict get $figures s21_ripple_db]] [two [dict get $figures s11_max_db]] \
            [two [dict get $figures s22_max_db]] [two [dict get $figures nf_avg_db]] [two [dict get $figures pdc_mw]] \
            [format %.3f [dict get $figures vce_max_v]] [format %.3f [dict get $figures vce_min_v]]]
    }
    lappend out [table {corner "T (C)" "vcc (V)" "S21 (dB)" "ripple (dB)" "S11 (dB)" "S22 (dB)" "NF (dB)" "Pdc (mW)" "VCE max (V)" "gain cell VCE min (V)"} $run_rows] ""

    lappend out "## Targets" ""
    set target_rows {}
    dict for {name check} $worst {
        lassign $check - run value bound margin
        lappend target_rows [list $name "at most [plain $bound]" [two $value] $run [two $margin] [expr {$margin >= 0 ? "met" : "missed"}]]
    }
    lappend out [table {target bound worst run margin verdict} $target_rows] ""
    set limit_rows {}
    foreach {name figure} {s21_avg s21_avg_db s21_ripple s21_ripple_db s11_max s11_max_db nf_avg nf_avg_db pdc pdc_mw vce_max vce_max_v} {
        set row [dict get $rows $name]
        set sense [expr {[dict exists $row min] ? "min" : "max"}]
        lassign [hoads::measure::worst $acceptance $figure $sense] run value
        set margin [hoads::measure::margin $value [dict get $row $sense] $sense]
        lappend limit_rows [list $name "[expr {$sense eq "min" ? "at least" : "at most"}] [plain [dict get $row $sense]]" [format %.3f $value] $run [format %.3f $margin]]
    }
    lappend out "The same runs against the limits of the specification:" ""
    lappend out [table {row limit worst run margin} $limit_rows] ""
    lassign [hoads::measure::worst $acceptance s21_avg_db min] run value
    lappend out "A first cell with half the emitters in its common-emitter devices gives [two $drop] dB less S21 at the typical corner, 27 C and [plain [dict get $spec vdd_nominal]] V (runs build/size/clean and build/size/halved). The worst S21 margin of the acceptance runs is [two [expr {$value - [dict get $rows s21_avg min]}]] dB ($run)." ""
    lappend out "### Noise with the ground lead held" ""
    lappend out "The target of the issue \"Noise margin with the ground lead held\" is NF at most 4.0 dB at the worst corner after extraction, with stability_lead and ring_decay_lead met at every point and at least [format %g [expr {$tolerated_lead * 1e12}]] pH of shared ground lead held at the fast corner, -40 C, 2.2 V. It is not reached. In the clean-clone CI run of 1ed43b4 the worst NF after extraction is 4.30 dB at slow_low_res, 125 C, 1.8 V, against 4.30 dB with the 200 ohm resistor across Lb1 (clean-clone CI run of be660d1), and the lead record above holds the lead at the fast corner. The same extraction with every damping element taken out by hand gives 3.90 dB there and mu -0.34 at 75 pH, so the damping may cost at most 0.1 dB, and every damping tried that holds 75 pH costs at least 0.39 dB. Three attempts, the figures at slow_low_res, 125 C, 1.8 V and mu at the fast corner, -40 C, 2.2 V from hand runs on the extraction of 1ed43b4 with the elements set by hand (not kept) unless named:" ""
    set wider {}
    set half_width [lindex $half 0]
    foreach width [lsort -real $spiral_widths] {
        if {$width <= $half_width} {
            continue
        }
        set least [hoads::spiral::pcell_minimum $width [lindex $half 1] 2]
        set one [expr {$spiral_outer_max - [hoads::spiral::outer_of $width [lindex $half 1] 0.0 1]}]
        lappend wider "[plain $width] um: two turns at the PCell's least inner diameter of [two $least] um give [nano [hoads::spiral::wheeler_of $width [lindex $half 1] $least 2]] nH, one turn within the [plain $spiral_outer_max] um outer limit at most [nano [hoads::spiral::wheeler_of $width [lindex $half 1] $one 1]] nH"
    }
    lappend out [table {attempt "figures" verdict} [list \
        [list "1. a wider Lb1" "the half spiral is [nano [dict get $half_spiral henry]] nH in two turns [plain $half_width] um wide at the PCell's least inner diameter, [two [hoads::spiral::pcell_minimum $half_width [lindex $half 1] 2]] um. Wider tracks, by the spiral synthesis of this command: [join $wider {; }]" "no wider Lb1 can be drawn for the half section"] \
        [list "2. a resistor in series with a capacitor across Lb1 in place of 200 ohm (this sizing)" "NF 4.30 dB after extraction (clean-clone CI run of 1ed43b4), 85 pH held at the fast corner, -40 C, 2.2 V (lead record)" "taken: the lead held rose from about 57 pH at the same NF"] \
        [list "3. the collector damping moved above the band edge: the resistors under the collector padding at 40, 30 and 20 ohm, corners at 13.1, 17.5 and 26.2 GHz, with the branch across Lb1 of attempt 2" "NF 4.29, 4.26 and 4.23 dB; mu at 75 pH 1.0009, 0.921 and 0.658" "not taken: 40 ohm gains 0.013 dB and still holds 75 pH, 30 ohm no longer holds it"] \
    ]] ""
    lappend out "The best reached is attempt 2, this block: 4.30 dB. The emitter and base feed of the first section were not tried. Above 8 GHz the damping costs most: the stretch row nf_upper, the mean NF from 8 GHz to the upper band edge, reads 6.02 dB at slow_low_res, 125 C, 1.8 V after extraction (clean-clone CI run of 1ed43b4), and 4.25 dB without any damping in the hand run above, so it is not met with the lead held either." ""
    lappend out "## Design attempts" ""
    lappend out "Earlier sizings of this block were changed where a run missed a target or a limit. Each row gives what was tried, what the runs showed and what replaced it. The figures come from the runs of those attempts and are not made by this command." ""
    lappend out [table {attempt "seen in the runs" change} {
        {"line cutoff 1.05 times the upper band edge" "gain peaking at 8 GHz, ripple 1.6 dB at the typical corner, 27 C" "cutoff 1.2 times the edge; at 1.25 the noise at 125 C rose 0.2 dB"}
        {"one npn13G2 of 10 emitters in each cell" "NF 4.55 dB at the slow corner, 125 C, 1.8 V, over the 4.2 dB target; the two common-emitter devices gave 59 % of the added noise at 4 GHz, mostly through their base and emitter resistance" "two devices of 10 emitters in parallel"}
        {"stand-in bias: ideal reference current and a behavioral cascode base" "no lv MOS device and no start-up in the block" "the bias of the Bias section"}
        {"cascode base from a VBE multiplier of 1.8 beside the collector line" "common-emitter VCE 0.547 V at 125 C and 1.8 V" "two stacked diodes; a multiplier of 2 would put twice its base-emitter voltage, about 1.7 V, across its own HBT at -40 C"}
        {"Qk with one emitter" "the start-up node stayed at 0.7 V at -40 C and 2.2 V, so Qs was not released" "Qk with four emitters"}
        {"M1 and M2 four units wide" "the mirror's gate node reached about 1.47 V at -40 C and 2.2 V, which Qs and Q2 see as VCE" "two units, which lowers the mirror's gate node"}
        {"DC blocks of 10 pF, a reactance of 0.1 of the port impedance at 3.1 GHz" "the stability bench's step response was 28 dB down after 2 ns: the 1 nH supply lead rang with the supply decoupling near 0.86 GHz, and the blocks' time constant was 1 ns" "blocks of 0.25 of the port impedance and a resistor of sqrt(L/C) in series with the supply decoupling; blocks of 0.3 and 0.35 left no gate termination that holds S11 at -11 dB"}
        {"34 pF after Rg2, from the least Rg2 of the search" "39.8 dB after 2 ns at the slow corner, 125 C, 1.8 V; 100 pF gave 34.9 dB" "the capacitor sized by the candidate's own Rg2, 20.5 pF for 25 ohm: 41.8 dB"}
        {"stability bench with both ports referenced to the bench ground, behind 0.1 nH of ground lead" "mu down to -0.54 near 11 GHz, and a step response that did not decay; with 30 pH mu fell to -0.017 at 12 GHz" "ports referenced to the block's own ground, as a probe's or the neighbouring stages' are; the block must share its ground with them"}
        {"the mirror bias: the core current copied by PMOS into a single-emitter Qref, which set the 40 emitters of the cells" "supply current sigma/mean 10.60 % over 20 mismatch samples at the typical corner, 27 C, 2.2 V (hoads spread on the extracted block of 9280240): Qref 6.96 %, the core of one Q1 and one Q2 5.74 %, the cells 3.66 %" "a comparator that holds the drop across Rd at the drop across Rx, fed by an sg13_lv_nmos mirror of the core current"}
        {"the comparator's output on M3's gate, with the pair degenerated and 5 pF on that gate" "at the slow ramp at 125 C and 2.2 V ngspice stopped with a time step too small at 26 us and 0.58 V of supply, where M3, fully on, drove the reference node up (runs by hand of the sized netlist, not kept). Without degeneration the loop's phase margin was 30 degrees" "the correction as a current into the diode M7, bounded by the comparator's tail"}
        {"Cc from the drive node to vcc" "M3's drain-source voltage reached 1.56 V in the fast ramp at the slow corner, -40 C, 2.2 V (runs by hand of the sized netlist, not kept)" "Cc to vss: at most 1.17 V"}
        {"core PMOS of two 4 um units" "the mirror's gate node put 1.471 V across Qs at the fast corner, -40 C, 2.2 V, 0.029 V inside vce_max (acceptance runs of this command)" "one unit for M1, M2 and M4, two for M5, M6 and M7"}
        {"the servo with a sink of the drive node equal to the comparator's tail and a Q2 group of 8" "sigma/mean 3.61 % after extraction (hoads spread, tree not kept); the reference gave 1.10 %, the cells 0.63 % and the core 1.87 %" "a sink of half the tail, which doubles the loop gain, and a Q2 group of 16"}
        {"Qk of 4 emitters against a Q1 group of 4" "sigma/mean 3.14 % after extraction; the devices of no group (start-up, diodes, Qc) gave 1.39 %, most of it from one sample, where a small Qk sank less than Rst fed at 2.2 V, and Qs added to the core current (hoads spread, tree not kept)" "Qk of 10 emitters: 2.06 %"}
        {"an allowance of 0.5 mA for the bias's own branches" "the bias drew more, and the DC power reached 28.9 mW at the fast corner, 125 C, 2.2 V" "allowance 0.7 mA"}
        {"the block as first laid out, the bias grounded through a Metal2 to Metal5 stack of 2 by 2 vias" "after extraction the DC power reached 33.12 mW at the fast corner, 125 C, 2.2 V (sign-off run of b6e33a0). An operating point of that extraction at the same corner, run by hand, put Qref's emitter 11.1 mV above the block's vss port against 6.9 mV at the cells' emitters, and the line's base feed 3.3 mV above Qref's base, so the cells ran 7.5 mV more base-emitter voltage than the reference" "a stack of 6 by 2 vias and four-cut diode vias in the bias: 30.96 mW (sign-off run of 6fe46a0), still over the limit; the same hand run on the extraction of 6020fd7 left 3.4 mV between the feed and Qref's collector"}
        {"Qref's diode joined to the reference track through a single Via1 of 0.6 by 0.6 um, which the cells' base feed shared" "the extraction of 0522aa7 put 11.25 ohm between Qref and the junction of the feed with Rs3, and 3.3 mV of the reference current fell across it at the fast corner, 125 C, 2.2 V. That extraction with the resistor set to 0.5 ohm by hand, run by hand at that point, drew 29.22 mW" "a row of Via1 2.4 um long on a Metal1 pad at the foot of the diode: 3.72 ohm and 1.1 mV, and 29.73 mW (sign-off run of e7af7df)"}
        {"the padding sized for the schematic alone, the block as laid out" "after extraction the ripple reached 2.11 dB at the slow corner, -40 C, 1.8 V (sign-off run of 6fe46a0). In the extraction of 0522aa7 the trunks, stacks and strips put 105 fF on each inner base node and 90 fF on each inner collector node, which lowered the upper 3 dB edge to 10.65 GHz at the slow corner, 125 C, 1.8 V and brought the gain peak of the lines into the band" "the padding less the wiring of the block's own extraction, read from layout/wiring.tcl: 0.86 dB at the same point and an edge of 11.90 GHz at its lowest (sign-off run of e7af7df)"}
        {"the capacitor after Rg2 with a reactance of a tenth of Rg2 at the lower band edge, 25.7 pF" "after extraction the step response was 38.93 dB down after 2 ns at the slow corner, 125 C, 1.8 V (sign-off run of 6fe46a0), and 39.58 dB with the two changes above, in a hand run of the extraction of the uncommitted tree that became e487e63 with 0.1 still in place. The extraction of 0522aa7 with the padding reduced and the capacitor set to 0.8 of its area by hand gave 41.56 dB there" "a reactance of an eighth of Rg2"}
        {"a reactance of an eighth of Rg2, over every candidate of the grid" "the search took Rg2 of 15 ohm with Lg1 of 2 nH, 5 um wide in 3 turns, and the gate termination layout draws neither a resistor 13.5 um wide nor those leads" "the search leaves out the candidates that the layout does not draw"}
        {"a reactance of an eighth of Rg2, over the candidates that the layout draws" "the search took Rg1 of 60 ohm and Rg2 of 30 ohm with 13.7 pF, because the candidate of 50 and 20 ohm narrowly missed the search's ripple bound of 0.45 dB. The extraction of that tree, which was not committed, gave 38.04 dB in a hand run at the slow corner, 125 C, 1.8 V and a ripple of 1.01 dB at the slow corner, -40 C, 1.8 V" "a reactance of 0.12 of Rg2, 21.4 pF for 20 ohm, with which that candidate meets the bound by 0.004 dB: 41.06 dB (sign-off run of e7af7df)"}
        {"the lines as drawn until 4b3fa79, judged on the stability_lead bench: ports on the bench ground, the block's ground behind 50 pH" "mu_min from -0.127 at the fast corner, -40 C, 2.2 V to 0.477 at the slow corner, 125 C, 1.8 V, least at 11 to 12 GHz in all 45 points (signoff sim of the extraction of 4b3fa79). Port 1 set the least: above the base line's cutoff S11 reached 0.96 in magnitude while S21 was still 14 dB, and 50 pH put S12 at -20 dB" "damping of the lines near cutoff, tried as in the rows below on the extraction of 4b3fa79 with elements added by hand, at the fast corner, -40 C, 2.2 V unless named (hand runs, not kept)"}
        {"50 ohm under each collector padding capacitor alone" "mu_min 0.065 at 13.2 GHz; flat_to 11.6 GHz" "a resistor across Lb1 as well"}
        {"250 ohm across Lb1 alone" "mu_min -0.012 at 11.5 GHz; S21 still peaked at 18.8 dB near 10.7 GHz" "both resistors"}
        {"2 ohm in each common-emitter device's emitter" "mu_min 0.196 at the typical corner, 27 C, 2 V, with 0.83 dB less S21" "not taken"}
        {"20 and 50 ohm in series with each cascode base" "mu_min 0.055 and -0.070 at the typical corner, 27 C, 2 V" "not taken"}
        {"the base line cut off at 15.9 GHz (1.0 nH sections, less base padding) against the collector line's 12.72 GHz" "mu_min -0.417 at 13.2 GHz, and NF 0.26 dB higher at the slow corner, 125 C, 1.8 V" "not taken"}
        {"300 ohm across every spiral of both lines" "mu_min at least 1, but flat_to 8.95 GHz and NF 4.37 dB at the slow corner, 125 C, 1.8 V" "damping at Lb1 and at the collector padding only"}
        {"250 ohm across Lb1 and 50 ohm under the collector padding, DC blocks unchanged" "mu_min at least 1 at the five points tried, but the stability_lead step response was 39.51 dB down after 2 ns at the slow corner, 125 C, 1.8 V: the damped lines lowered the peak of the response and the tail of the DC blocks stayed" "DC blocks of 0.35 of the port impedance, which gave 44.94 dB there"}
        {"this sizing with 5 times the source across Lb1 and the padding's corner at the line cutoff, 41.2 ohm" "mu_min 0.933 at 12.0 GHz at the fast corner, -40 C, 2.2 V (hand run of the extraction of the built tree, not committed)" "4 times the source, 200 ohm, and the corner at the upper band edge, 49.4 ohm: the least mu from 8 to 16 GHz rose to 1.087 at that point in a hand run of the extraction of 84ca560, and mu_min is at least 1.0016 at all 45 points, least at 288 GHz (clean-clone CI run of 84ca560)"}
        {"200 ohm, 4 times the source, across Lb1 and the padding's corner at the upper band edge, from 84ca560 to be660d1" "the extracted block held about 57 pH of shared ground lead at the fast corner, -40 C, 2.2 V, and its worst NF after extraction was 4.30 dB at slow_low_res, 125 C, 1.8 V, of which the resistor across Lb1 gave 0.21 dB (design review, TR1 and TR2)" "a resistor of the source impedance in series with a capacitor across Lb1, from the damping search"}
        {"resistive damping alone, held to 75 pH: 100 ohm across Lb1 and 70 ohm under each collector padding capacitor" "mu 1.002 at 75 pH at the fast corner, -40 C, 2.2 V, but NF 4.49 dB at slow_low_res, 125 C, 1.8 V (hand runs on the extraction of be660d1 with the elements set by hand, not kept)" "the series resistor and capacitor across Lb1"}
        {"the damping search held to 75 pH, and to 105 pH, on the sizing's own netlist" "capacitors of 174 fF and more, and the acceptance runs missed the ripple target by 0.04 dB at the typical corner, 125 C, 2.2 V, while with the branch added by hand to the extraction of be660d1 the extracted block held 1.3 to 1.5 times the lead of that netlist (hand runs, not kept)" "the search held to 0.8 of 75 pH, and make lead-sweep on the extracted block"}
        {"the sizing's runs with the wiring of the inner line nodes alone" "with the series resistor and capacitor across Lb1 the acceptance runs missed the ripple target by 0.04 to 0.14 dB at the typical corner, 125 C, 2.2 V" "the wiring of every line node, the end nodes too"}
    }] ""
    lappend out "## Verdict" ""
    if {$accepted} {
        lappend out "The sizing is accepted: every step 8 target is met."
    } else {
        lappend out "The sizing refuses this design. It was written because the command asked to keep a refused design, and each refused step took its nearest choice:" ""
        foreach refusal $refusals {
            lappend out "- $refusal"
        }
    }
    return "[join $out \n]\n"
}
