# Noise budget parameters
#
# Writes the generated parameter file of the noise budget: an untrimmed
# spread of -1.2 LSB at the mid code, 209 uV of comparator noise and 144 uV
# of kT/C on the hold.

source [file join [file dirname [file normalize [info script]]] synthetic.tcl]
if {[llength $argv] != 1} {
    puts stderr "usage: write_noise_case.tcl PATH"
    exit 1
}
::synthetic::write [lindex $argv 0] span_mid 30.8 compression 0.005 pedestal_slope_mv -0.02 \
    noise_uv 209 ktc_uv 144
puts "write_noise_case: [lindex $argv 0] written"
