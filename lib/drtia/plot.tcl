# Plots with gnuplot (PNG). A missing gnuplot skips the plot with a note.
namespace eval ::drtia::plot {}

proc ::drtia::plot::gnuplot {script} {
    set gp [auto_execok gnuplot]
    if {$gp eq ""} {
        ::drtia::note "gnuplot not found: plot skipped (make setup installs gnuplot-nox)"
        return 0
    }
    if {[catch {exec {*}$gp << $script} err]} {
        ::drtia::note "gnuplot: $err"
        return 0
    }
    return 1
}

# |Zt| versus frequency for the codes of an ac run in dir.
proc ::drtia::plot::ac {dir codes title {png ""}} {
    if {$png eq ""} { set png [file join $dir zt.png] }
    set plots {}
    foreach c $codes {
        set f [file join $dir ac_$c.dat]
        if {[file exists $f]} { lappend plots "'$f' using 1:2 with lines lw 2 title '$c'" }
    }
    if {![llength $plots]} { return "" }
    set s "set terminal pngcairo size 720,460 font ',10'\nset output '$png'\n"
    append s "set logscale x\nset grid\nset xlabel 'frequency (Hz)'\nset ylabel '|Zt| (dBOhm)'\n"
    append s "set title '$title'\nset yrange \[40:82\]\nset xrange \[1e6:3e9\]\nset key bottom left\n"
    append s "plot [join $plots {, }]\n"
    if {[gnuplot $s]} { return $png }
    return ""
}
