# ==============================================================================
# all.tcl  runs every tcltest file under tests
# ==============================================================================

# Each file runs in its own tclsh, so one broken file cannot hide the
# others. Arguments are passed on to tcltest (for example -match lock-*).
# A file that cannot be sourced or runs no test counts as one failure,
# so the summary line never reads clean while a file is broken.

set directory [file dirname [file normalize [info script]]]
set passed 0
set failed 0

set paths [lsort [glob -nocomplain -directory $directory *.test]]
if {[llength $paths] == 0} {
    puts "no test files in $directory"
    incr failed
}

foreach path $paths {
    set name [file tail $path]
    set status [catch {exec [info nameofexecutable] $path {*}$argv 2>@1} output]
    puts $output

    if {![regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "$name: could not be sourced or gave no summary"
        incr failed
        continue
    }
    if {$status != 0} {
        puts "$name: exited with an error"
        incr failed
    }
    if {$pass + $fail == 0} {
        puts "$name: ran no test"
        incr failed
    }
    incr passed $pass
    incr failed $fail
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
