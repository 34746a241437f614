# Boundary bench: characterisation, search on the model, calibrated holds

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {post plan wrdata trips characterise} {
    source [file join $root measure $library.tcl]
}

namespace eval ::boundary {
    variable script boundary_bench
    variable mid_code 32
}

proc ::boundary::progress {message} {
    variable script
    ::measure::post::progress $script $message
}

proc ::boundary::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; run this bench through signoff"
    }
    return $::env($name)
}

# Write ngspice's start-up file for a run folder
proc ::boundary::write_spiceinit {folder} {
    global root
    set kit [file join [setting PDK_ROOT] ihp-sg13g2 libs.tech ngspice osdi]
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    puts $channel "set ng_nomodcheck"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        set path [file join $kit $model.osdi]
        if {![file isfile $path]} {
            close $channel
            error "$path not found"
        }
        puts $channel "osdi '$path'"
    }
    puts $channel "setcs sourcepath = ( \$sourcepath '$root' )"
    close $channel
}

# Run one session of the boundary deck at a trim code
proc ::boundary::simulate {folder code characterise} {
    global root
    file mkdir $folder
    write_spiceinit $folder
    set deck [file join $folder run.sp]
    set channel [open $deck w]
    puts $channel "* boundary bench, trim code $code"
    puts $channel ".include [setting SIGNOFF_HEADER]"
    puts $channel ".include [setting SIGNOFF_NETLIST]"
    puts $channel ".include [file join $root analog column.spice]"
    puts $channel ".param trim_code=$code"
    puts $channel ".param characterise=$characterise"
    puts $channel ".include [file join $root benches boundary_circuit.inc]"
    puts $channel ".include [file join $root benches boundary_control.inc]"
    puts $channel ".end"
    close $channel
    progress "simulating trim code $code in [file tail $folder]"
    set log [file join $folder run.log]
    if {[catch {exec sh -c "cd '$folder' && ngspice -b run.sp > run.log 2>&1"} message]} {
        error "ngspice failed in $folder: $message (see $log)"
    }
}

# Read one session's forced holds
proc ::boundary::forced_holds {folder} {
    set plan [::measure::trips::read_plan [file join $folder plan.txt]]
    set columns [::measure::wrdata::read_columns [file join $folder trips.txt] {time comp xcol.hold}]
    return [list $plan $columns]
}

proc ::boundary::report_pairs {label pairs} {
    foreach pair $pairs {
        progress [format "%s: step %d at %.6f V, codes %.3f and %.3f, error %+.3f LSB" \
                      $label [dict get $pair step] [dict get $pair level] \
                      [dict get $pair code_lower] [dict get $pair code_upper] [dict get $pair error]]
    }
}

::measure::post::main boundary_bench {
    set folder [::measure::post::run_folder]
    set corner [::boundary::setting SIGNOFF_CORNER]
    set temperature [::boundary::setting SIGNOFF_TEMP]
    set seed [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne "" ? $::env(SIGNOFF_SEED) : 0}]
    set mid $::boundary::mid_code

    # Characterise at the mid code
    set characterised [file join $folder characterise]
    ::boundary::simulate $characterised $mid 1
    set static [::measure::characterise::read_static [file join $characterised static.txt]]
    set table [::measure::characterise::read_fine_table [file join $characterised fine_table.txt]]
    lassign [::boundary::forced_holds $characterised] plan columns
    set times [dict get $columns time]
    set comp [dict get $columns comp]
    set holds [::measure::characterise::holds $plan $times $comp [dict get $columns xcol.hold] $table $mid]
    set untrimmed [::measure::trips::pairs $plan $times $comp]
    ::boundary::report_pairs "mid code" $untrimmed

    # Gather the model's parameters
    set rise_offset_mv [expr {[dict get $static rise_offset_v] * 1000.0}]
    set pedestals [dict create]
    set delays {}
    foreach hold $holds {
        dict set pedestals [dict get $hold step] [dict get $hold pedestal_mv]
        lappend delays [dict get $hold delay_ns]
        ::boundary::progress [format "hold at step %d: pedestal %+.3f mV, residue %.3f mV, fine delay %.2f ns" \
                                  [dict get $hold step] [dict get $hold pedestal_mv] \
                                  [dict get $hold residue_mv] [dict get $hold delay_ns]]
    }
    set parameters [dict create corner $corner seed $seed \
                        offset_mv [format %.4f $rise_offset_mv] \
                        decision_mv [format %.3f [::measure::characterise::decision_mv $plan $times $comp $rise_offset_mv]] \
                        fine_delay_ns [format %.3f [::measure::plan::mean $delays]] \
                        noise_uv [format %.1f [::measure::characterise::noise_uv $static]] \
                        ktc_uv [format %.1f [::measure::characterise::ktc_uv $temperature]] \
                        pedestal_mv [::measure::characterise::pedestal_table $pedestals]]
    set parameter_file [::measure::characterise::write_parameters [file join $folder model_parameters.txt] $parameters $table]
    ::boundary::progress "model parameters written to [file tail $parameter_file]"

    ::measure::post::figure untrimmed_lsb [::measure::trips::worst_error $untrimmed]
    ::measure::post::figure offset_mv $rise_offset_mv
}
