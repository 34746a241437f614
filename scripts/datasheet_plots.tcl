# Datasheet curves
#
# Usage: tclsh scripts/datasheet_plots.tcl RUNS OUTPUT
# RUNS holds the signoff run folders that `make datasheet-plots` writes
# (noise, delay, tail, linearity); the boundary curve reads the 30-seed
# records in doc/. Every curve is written as OUTPUT/datasheet_NAME.png.

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {plan linearity} {
    source [file join $root measure $library.tcl]
}
set corners {tt slow_cold fast_hot}
set colours {tt #1f77b4 slow_cold #2ca02c fast_hot #d62728}

proc progress {message} {
    puts "datasheet_plots: $message"
    flush stdout
}

proc read_text {path} {
    if {![file isfile $path]} {
        error "$path not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Numeric columns of a wrdata file, one list a row
proc read_rows {path {columns 0}} {
    set rows {}
    foreach line [split [read_text $path] \n] {
        if {[string trim $line] eq ""} continue
        foreach word $line {
            if {![string is double -strict $word]} {
                error "$path: not a number: $word"
            }
        }
        if {$columns > 0 && [llength $line] != $columns} {
            error "$path: expected $columns columns: $line"
        }
        lappend rows $line
    }
    if {[llength $rows] == 0} {
        error "$path: no data"
    }
    return $rows
}

# Only file matching a pattern
proc only_file {pattern} {
    set paths [glob -nocomplain $pattern]
    if {[llength $paths] != 1} {
        error "expected one file for $pattern, found [llength $paths]"
    }
    return [lindex $paths 0]
}

proc write_data {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
    return $path
}

# Run gnuplot on a script
proc plot {output lines} {
    set script [join [concat [list \
        "set terminal pngcairo size 640,400 font 'sans,10'" \
        "set output '$output'" \
        "set termoption noenhanced" \
        "set grid" \
        "set key top left"] $lines] \n]
    exec gnuplot << $script
    if {![file isfile $output] || [file size $output] == 0} {
        error "gnuplot wrote no $output"
    }
    progress "wrote $output ([file size $output] bytes)"
}

# Boundary error before and after calibration, 30 seeds at each corner
proc boundary_curve {data output} {
    global root corners colours
    set commands {}
    set index 0
    foreach corner $corners {
        set record [file join $root doc boundary_seeds_$corner.md]
        set rows {}
        foreach line [split [read_text $record] \n] {
            if {[regexp {^\| (\d+) \| ([0-9.]+) \| ([0-9.]+) \|} $line -> seed after before]} {
                lappend rows [list $seed $before $after]
            }
        }
        if {[llength $rows] == 0} {
            error "$record: no seed rows"
        }
        set path [write_data [file join $data boundary_$corner.txt] $rows]
        set colour [dict get $colours $corner]
        set offset [expr {($index - 1) * 0.2}]
        lappend commands "'$path' using (\$1+$offset):2 with points pt 6 lc rgb '$colour' title '$corner, mid code'"
        lappend commands "'$path' using (\$1+$offset):3 with points pt 7 lc rgb '$colour' title '$corner, calibrated'"
        incr index
    }
    plot $output [list \
        "set xlabel 'mismatch seed'" \
        "set ylabel 'boundary error (LSB)'" \
        "set xrange \[0:31\]" \
        "set logscale y" \
        "set yrange \[0.05:5\]" \
        "set ytics (0.05, 0.1, 0.2, 0.5, 1, 2, 5)" \
        "set key outside right" \
        "plot 0.5 with lines dt 2 lc rgb 'black' title 'limit', [join $commands {, }]"]
}

# Input-referred noise density of the comparator at each corner, 85 C
proc noise_curve {runs data output} {
    global corners colours
    set commands {}
    foreach corner $corners {
        set path [only_file [file join $runs noise spec noise ${corner}_temp_85 noise_spectrum.txt]]
        set rows [lmap row [read_rows $path 2] {list [lindex $row 0] [expr {[lindex $row 1] * 1e9}]}]
        set copy [write_data [file join $data noise_$corner.txt] $rows]
        lappend commands "'$copy' using 1:2 with lines lw 2 lc rgb '[dict get $colours $corner]' title '$corner, 85 C'"
    }
    plot $output [list \
        "set logscale xy" \
        "set format x '1e%L'" \
        "set xrange \[1e3:1e9\]" \
        "set xlabel 'frequency (Hz)'" \
        "set ylabel 'input noise (nV/sqrt(Hz))'" \
        "set key top right" \
        "plot [join $commands {, }]"]
}

# Fine ramp and comparator output through the trip at each corner, 85 C
# The bench's ramp is the same at every corner, so it is drawn once.
proc delay_curve {runs data output} {
    global corners colours
    set commands {}
    foreach corner $corners {
        set path [only_file [file join $runs delay spec delay ${corner}_temp_85 delay_waveforms.txt]]
        set rows {}
        foreach row [read_rows $path 4] {
            lassign $row time ramp - comp
            if {$time >= 0.85e-6 && $time <= 1.05e-6} {
                lappend rows [list [expr {$time * 1e9}] [expr {$ramp * 1000.0}] $comp]
            }
        }
        set copy [write_data [file join $data delay_$corner.txt] $rows]
        set colour [dict get $colours $corner]
        if {$corner eq "tt"} {
            lappend commands "'$copy' using 1:2 axes x1y1 with lines lw 2 lc rgb 'black' title 'ramp_fine'"
        }
        lappend commands "'$copy' using 1:3 axes x1y2 with lines dt 2 lc rgb '$colour' title '$corner comp'"
    }
    plot $output [list \
        "set xlabel 'time (ns)'" \
        "set ylabel 'ramp\\_fine (mV)'" \
        "set y2label 'comp (V)'" \
        "set y2tics" \
        "set key bottom left" \
        "plot [join $commands {, }]"]
}

# Fine tail of the drawn trim DAC against its code at each corner
proc tail_curve {runs data output} {
    global corners colours
    set commands {}
    foreach corner $corners {
        set log [only_file [file join $runs tail spec tail $corner run.log]]
        set rows {}
        foreach line [split [read_text $log] \n] {
            if {[regexp {^code (\d+): (\S+) uA$} $line -> code current]} {
                lappend rows [list $code $current]
            }
        }
        if {[llength $rows] != 64} {
            error "$log: [llength $rows] codes, expected 64"
        }
        set copy [write_data [file join $data tail_$corner.txt] $rows]
        lappend commands "'$copy' using 1:2 with linespoints pt 7 ps 0.4 lc rgb '[dict get $colours $corner]' title '$corner'"
    }
    plot $output [list \
        "set xlabel 'trim code'" \
        "set ylabel 'fine tail (uA)'" \
        "set xrange \[0:63\]" \
        "plot [join $commands {, }]"]
}

# Transfer, DNL and INL of the model at tt after calibration
proc linearity_curves {runs data transfer_output dnl_output} {
    set path [only_file [file join $runs linearity spec linearity tt sweep linearity_sweep.txt]]
    set sweep [::measure::linearity::read_sweep $path]
    set result [::measure::linearity::analyse $sweep]

    # Thin the transfer to one level in eight, 1/4 LSB apart
    set rows {}
    set index 0
    foreach sample $sweep {
        if {$index % 8 == 0} {
            lappend rows $sample
        }
        incr index
    }
    set copy [write_data [file join $data transfer_tt.txt] $rows]
    plot $transfer_output [list \
        "set xlabel 'pixel level (mV)'" \
        "set ylabel 'code'" \
        "set xrange \[450:1550\]" \
        "set yrange \[-20:1043\]" \
        "plot '$copy' using 1:2 with lines lw 2 lc rgb '#1f77b4' title 'tt, model, calibrated'"]

    set rows {}
    dict for {code value} [dict get $result dnl] {
        lappend rows [list $code $value [dict get $result inl $code]]
    }
    set copy [write_data [file join $data dnl_tt.txt] $rows]
    plot $dnl_output [list \
        "set xlabel 'code'" \
        "set ylabel 'LSB'" \
        "set xrange \[0:1023\]" \
        "set yrange \[-1:1\]" \
        "set key bottom right" \
        "plot '$copy' using 1:2 with impulses lc rgb '#1f77b4' title 'DNL', '$copy' using 1:3 with lines lw 2 lc rgb '#d62728' title 'INL'"]
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/datasheet_plots.tcl RUNS OUTPUT"
    exit 2
}
lassign $argv runs output
set data [file join $runs data]
file mkdir $data $output
boundary_curve $data [file join $output datasheet_boundary.png]
noise_curve $runs $data [file join $output datasheet_noise.png]
delay_curve $runs $data [file join $output datasheet_delay.png]
tail_curve $runs $data [file join $output datasheet_trim_tail.png]
linearity_curves $runs $data [file join $output datasheet_transfer.png] [file join $output datasheet_dnl.png]
