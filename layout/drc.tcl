# drtia layout: full Magic DRC of drtia_core (Magic batch).
# Environment: DRTIA_LAYOUT (folder with drtia_core.mag), DRTIA_CELL (default drtia_core)
# Prints one line per rule: "DRC <count> <rule text>", then "DRCTOTAL <n>".
set cell drtia_core
if {[info exists ::env(DRTIA_CELL)] && $::env(DRTIA_CELL) ne ""} { set cell $::env(DRTIA_CELL) }
cd $::env(DRTIA_LAYOUT)
if {[catch {
    load $cell
    select top cell
    expand
    drc style drc(full)
    drc check
    drc catchup
    set total 0
    foreach {why boxes} [drc listall why] {
        set n [llength $boxes]
        incr total $n
        puts "DRC $n $why"
        foreach b [lrange $boxes 0 2] { puts "DRCAT $why :: $b" }
    }
    puts "DRCTOTAL $total"
} msg]} {
    puts "DRCERROR $msg"
}
quit -noprompt
