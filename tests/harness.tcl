# cendel test harness

set passed 0
set failed 0

proc check {name condition} {
    global passed failed
    if {[uplevel 1 [list expr $condition]]} {
        incr passed
        puts "pass $name"
    } else {
        incr failed
        puts "FAIL $name"
    }
}

proc fails {script} {
    return [catch {uplevel 1 $script}]
}

# print the tally and exit non-zero when any check failed
proc report {} {
    global passed failed
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
