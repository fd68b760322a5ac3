# Batch Magic: the rules study's probes into build/rules
if {[catch {lineslice rules -probes build/rules} result]} {
    puts "rules: $result"
} else {
    puts "rules: probes $result"
}
quit -noprompt
