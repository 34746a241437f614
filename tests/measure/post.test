# Post-script support tests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
set folder [scratch_folder post]

test post-1.1 {SIGNOFF_DIR names the run folder} -setup {
    set saved [array get ::env SIGNOFF_DIR]
} -body {
    set ::env(SIGNOFF_DIR) $folder
    expr {[::measure::post::run_folder] eq $folder}
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
} -result 1

test post-1.2 {without SIGNOFF_DIR the current folder is the run folder} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set here [pwd]
} -body {
    unset -nocomplain ::env(SIGNOFF_DIR)
    cd $folder
    expr {[file normalize [::measure::post::run_folder]] eq [file normalize $folder]}
} -cleanup {
    cd $here
    array set ::env $saved
} -result 1

test post-1.3 {a run folder that does not exist fails} -setup {
    set saved [array get ::env SIGNOFF_DIR]
} -body {
    set ::env(SIGNOFF_DIR) [file join $folder absent]
    ::measure::post::run_folder
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
} -returnCodes error -match glob -result {run folder */absent not found}

test post-1.4 {a progress line that looks like a figure fails} -body {
    ::measure::post::progress column_figures "error = 3"
} -returnCodes error -result {progress line holds a figure marker: error = 3}

test post-1.5 {figures print as name = number} -body {
    ::measure::post::figure midscale_lsb 0.123456
} -output "midscale_lsb = 0.1235\n"

test post-2.1 {every script fails on an empty run folder} -body {
    set run [file join $folder empty]
    file mkdir $run
    set result {}
    foreach script {column_figures seam_figures boundary_bench} {
        lassign [run_post $script $run] status output
        lappend result $status [dict size [figures $output]]
    }
    set result
} -result {1 0 1 0 1 0}

file delete -force $folder
cleanupTests
