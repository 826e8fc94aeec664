set dir [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set total 0
foreach f [lsort [glob -nocomplain -directory $dir *.test]] {
    catch {exec tclsh $f 2>@1} out
    puts $out
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> t p s fl]} {
        puts "[file tail $f]: no tcltest summary: counted as a failure"
        incr failed
        continue
    }
    incr total $t
    incr passed $p
    incr failed $fl
}
puts "$passed passed, $failed failed"
if {$failed > 0 || $total == 0} { exit 1 }
