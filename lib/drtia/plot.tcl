# Plots with gnuplot (PNG). A missing gnuplot skips the plot with a note.
namespace eval ::drtia::plot {}

# Run a gnuplot script after a PNG terminal of size "w,h" writing png;
# returns png, or "" when the plot was skipped.
proc ::drtia::plot::gnuplot {png size script} {
    set gp [auto_execok gnuplot]
    if {$gp eq ""} {
        ::drtia::note "gnuplot not found: plot skipped (make setup installs gnuplot-nox)"
        return ""
    }
    set head "set terminal pngcairo size $size font ',10' noenhanced\nset output '$png'\n"
    if {[catch {exec {*}$gp << $head$script} err]} {
        ::drtia::note "gnuplot: $err"
        return ""
    }
    return $png
}

# |Zt| versus frequency for the codes of an ac run in dir.
proc ::drtia::plot::ac {dir codes title {png ""}} {
    if {$png eq ""} { set png [file join $dir zt.png] }
    return [zt_points [list [list $title $dir 1]] $codes $png $title]
}

# |Zt| versus frequency of every code at several PVT points (one run dir each):
# runs is a list of {label dir dashtype}; yr the |Zt| axis {lo hi} in dBOhm,
# xr the frequency axis {lo hi} in Hz.
proc ::drtia::plot::zt_points {runs codes png title {yr {40 82}} {xr {1e6 3e9}}} {
    set plots {}
    set colors {0000 #1f77b4 0001 #2ca02c 0011 #17becf 0111 #ff7f0e 1111 #d62728}
    # codes of other blocks (the chain's pairs): a palette in code order
    set palette {#1f77b4 #2ca02c #17becf #ff7f0e #d62728 #9467bd #8c564b #e377c2 #7f7f7f #bcbd22 #000000}
    set i 0
    foreach c $codes {
        if {![dict exists $colors $c]} { dict set colors $c [lindex $palette [expr {$i % [llength $palette]}]] }
        incr i
    }
    foreach run $runs {
        lassign $run label dir dt
        foreach c $codes {
            set f [file join $dir ac_$c.dat]
            if {![file exists $f]} continue
            # (not expr: it would read the code 0011 as an octal number)
            set t ""
            if {$label eq [lindex $runs 0 0]} { set t $c }
            lappend plots "'$f' using 1:2 with lines lw 2 dt $dt lc rgb '[dict get $colors $c]' title '$t'"
        }
    }
    if {![llength $plots]} { return "" }
    set s "set logscale x\nset grid\nset xlabel 'frequency (Hz)'\nset ylabel '|Zt| (dBOhm)'\nset title '$title'\n"
    append s "set yrange \[[lindex $yr 0]:[lindex $yr 1]\]\nset xrange \[[lindex $xr 0]:[lindex $xr 1]\]\nset key bottom left\nplot [join $plots {, }]\n"
    return [gnuplot $png 720,460 $s]
}

# Input noise density of the codes of a noise run dir.
proc ::drtia::plot::noise {dir codes png title} {
    set plots {}
    foreach c $codes {
        set f [file join $dir noise_$c.dat]
        if {[file exists $f]} { lappend plots "'$f' using 1:(\$2*1e12) with lines lw 2 title '$c'" }
    }
    if {![llength $plots]} { return "" }
    set s "set logscale x\nset grid\nset xlabel 'frequency (Hz)'\nset ylabel 'input noise (pA/rtHz)'\nset title '$title'\n"
    append s "set arrow from 1e8, graph 0 to 1e8, graph 1 nohead dt 2\nset key top left\nplot [join $plots {, }]\n"
    return [gnuplot $png 720,420 $s]
}

# Output spectrum of a two-tone run (one code).
proc ::drtia::plot::im3 {dir code png title} {
    set f [file join $dir im3_$code.dat]
    if {![file exists $f]} { return "" }
    set s "set grid\nset xlabel 'frequency (MHz)'\nset ylabel 'output (dBV, Hann window)'\nset title '$title'\n"
    append s "set xrange \[60:140\]\nset yrange \[-120:0\]\nplot '$f' using (\$1/1e6):2 with impulses lw 2 notitle\n"
    return [gnuplot $png 720,420 $s]
}
