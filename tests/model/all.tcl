# Model test suite

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set missed 0

# Read the listed misses
set listed [dict create]
set channel [open [file join $here misses.txt] r]
foreach line [split [read $channel] \n] {
    if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
    dict set listed [lindex $line 0] [lrange $line 1 end]
}
close $channel
set seen {}

# Run each test file in its own interpreter
foreach path [lsort [glob -directory $here *.test]] {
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
        puts "$test: listed as a miss but did not fail; take it off tests/model/misses.txt"
        incr failed
    }
}

puts "$missed listed misses"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
