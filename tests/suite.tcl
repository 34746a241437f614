# Test suite runner
#
# Usage: tclsh tests/suite.tcl FOLDER
# Runs every *.test file of FOLDER in its own interpreter. A case listed in
# FOLDER/misses.txt is reported as a listed miss and does not fail the suite.

if {[llength $argv] != 1 || ![file isdirectory [lindex $argv 0]]} {
    puts stderr "usage: tclsh tests/suite.tcl FOLDER"
    exit 2
}
set here [file normalize [lindex $argv 0]]
set passed 0
set failed 0
set missed 0

# Read the listed misses
set listed [dict create]
set misses_path [file join $here misses.txt]
if {[file exists $misses_path]} {
    set channel [open $misses_path r]
    foreach line [split [read $channel] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> test reason]} {
            puts "$misses_path: a listed miss needs a test name and a reason: $line"
            exit 1
        }
        dict set listed $test $reason
    }
    close $channel
}
set seen {}

# Run each test file in its own interpreter
set paths [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $paths] == 0} {
    puts "no test files in $here"
    exit 1
}
foreach path $paths {
    set name [file tail $path]
    puts "running $name"
    flush stdout
    set status [catch {exec [info nameofexecutable] $path 2>@1} output]
    puts $output
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total ok skipped bad]} {
        # Count listed misses apart from the failures
        foreach {line test} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {
            if {[dict exists $listed $test] && $test ni $seen} {
                lappend seen $test
                puts "$test: listed miss, [dict get $listed $test]"
                incr missed
                incr bad -1
            }
        }

        # Skipped tests count as failures, because no test here may be skipped
        incr passed $ok
        incr failed [expr {$bad + $skipped}]
        if {$status != 0 && $bad + $skipped == 0} {
            puts "$name: exited with an error"
            incr failed
        }
    } else {
        puts "$name: no summary line, counted as one failure"
        incr failed
    }
}

# A listed miss that no longer fails must leave the list
dict for {test reason} $listed {
    if {$test ni $seen} {
        puts "$test: listed as a miss but did not fail; take it off [file tail $misses_path]"
        incr failed
    }
}

puts "$missed listed misses"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
