# Helpers shared by the test suites

package require tcltest 2.5
namespace import ::tcltest::*

set project_root [file dirname [file dirname [file normalize [info script]]]]

# Make a fresh scratch folder for one test file
proc scratch_folder {name} {
    global suite_name
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base $suite_name-tests-[pid]-$name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}
