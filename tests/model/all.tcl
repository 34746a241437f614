# Model test suite

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

# Run each test file in its own interpreter
foreach path [lsort [glob -directory $here *.test]] {
    set name [file tail $path]
    puts "running $name"
    flush stdout
    set status [catch {exec [info nameofexecutable] $path 2>@1} output]
    puts $output
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total ok skipped bad]} {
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

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
