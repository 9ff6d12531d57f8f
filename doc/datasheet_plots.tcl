# cendel datasheet figures

# read the sign-off run's folders
set run [expr {[llength $argv] > 0 ? [lindex $argv 0] : "build/signoff"}]
set corners {tt ss_cold ff_hot}
set work build/datasheet
file mkdir $work

proc need {path} {
    if {![file exists $path]} { error "missing $path: run make check (or the bench) first" }
    return $path
}

proc slurp {path} {
    set f [open [need $path]]
    set text [read $f]
    close $f
    return $text
}

proc run_tool {args} {
    puts "running [join $args]"
    if {[catch {exec {*}$args 2>@1} output]} { error "[lindex $args 0] failed: $output" }
    if {$output ne ""} { puts $output }
}

proc number {name value} {
    if {![string is double -strict $value]} { error "garbled $name: $value" }
    return $value
}

# one corner's curve in a gnuplot plot command
proc curve {data corner} {
    return "'$data' using 1:2 with linespoints pointtype 7 pointsize 0.5 title '$corner'"
}

# write a gnuplot script for a small PNG of the curves and run it
proc plot_png {name png xlabel ylabel settings plots} {
    set script [file join $::work $name.gp]
    set f [open $script w]
    puts $f "set terminal pngcairo size 500,300 font ',9' noenhanced
set output '$png'
set xlabel '$xlabel'
set ylabel '$ylabel'
$settings
set grid
plot [join $plots {, }]"
    close $f
    run_tool gnuplot $script
}

if {[auto_execok gnuplot] eq ""} { error "gnuplot is missing (Debian package gnuplot-nox)" }

# spectrum of the corner with the lowest SNDR
set worst ""
foreach corner $corners {
    set log [file join $run cendel spec model $corner command.log]
    if {![regexp -line {^sndr_db = (\S+)$} [slurp $log] -> sndr]} { error "no sndr_db in $log" }
    number sndr_db $sndr
    puts "$corner: sndr_db = $sndr"
    if {$worst eq "" || $sndr < $least} { set worst $corner; set least $sndr }
}
puts "spectrum of $worst ($least dB)"
run_tool python3 model/sndr.py [need [file join $run cendel spec model $worst record.txt]] \
    --png doc/cendel_spectrum.png

# trim transfer of the first mismatch sample at each corner
set plots {}
foreach corner $corners {
    set input [file join $run cendel spec trim ${corner}_sample_1 cal_loop.in]
    if {![regexp -line {^trim_offset_v (.*)$} [slurp $input] -> values] || [llength $values] != 64} {
        error "no 64 trim offsets in $input"
    }
    set data [file join $work trim_$corner.dat]
    set f [open $data w]
    set code 0
    foreach value $values {
        puts $f "$code [expr {1e3 * [number trim_offset_v $value]}]"
        incr code
    }
    close $f
    lappend plots [curve $data $corner]
}
plot_png trim doc/cendel_trim_transfer.png "trim code" "input offset (mV)" \
    "set xrange \[0:63\]\nset key top left" $plots

# least gain over both input common modes against the output, extracted amplifier
set plots {}
foreach corner $corners {
    set log [file join $run cendel_ota spec ota_gain $corner run.log]
    set least_gain [dict create]
    foreach {- out gain} [regexp -all -inline -line {output (\S+) mV, gain (\S+) dB} [slurp $log]] {
        set out [expr {round([number output $out])}]
        number gain $gain
        if {![dict exists $least_gain $out] || $gain < [dict get $least_gain $out]} {
            dict set least_gain $out $gain
        }
    }
    if {[dict size $least_gain] < 3} { error "no gain curve in $log" }
    set data [file join $work gain_$corner.dat]
    set f [open $data w]
    foreach out [lsort -integer [dict keys $least_gain]] { puts $f "$out [dict get $least_gain $out]" }
    close $f
    lappend plots [curve $data $corner]
}
plot_png gain doc/cendel_ota_gain.png "differential output (mV)" "DC gain (dB)" "set key center right" $plots

# drawn cells
run_tool python3 layout/layout_png.py cendel_ota 900
run_tool python3 layout/layout_png.py cendel_trimdac 1100

# routed logic from the flow bench
set routed [need [file join $run cendel spec flow tt cendel_cal_routed.png]]
puts "copying $routed"
file copy -force $routed doc/cendel_cal_routed.png

puts "datasheet figures written to doc/"
