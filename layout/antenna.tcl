# drtia layout: Magic antenna check of drtia_core (Magic batch), the kit's
# recipe (libs.tech/magic/check_antenna.py): extract the local nodes only,
# then antennacheck, which reports every violation as feedback.
# Environment: DRTIA_LAYOUT (a scratch copy: the extraction writes there)
# Prints "ANTENNA <n>", one "ANTENNAAT <box>" per violation, or "ANTENNAERROR".
crashbackups stop
drc off
snap internal
cd $::env(DRTIA_LAYOUT)
set cell drtia_core
if {[info exists ::env(DRTIA_CELL)] && $::env(DRTIA_CELL) ne ""} { set cell $::env(DRTIA_CELL) }
if {[catch {
    load $cell -dereference
    select top cell
    expand
    extract do local
    extract no all
    extract all
    feedback clear
    antennacheck
    set n [feedback count]
    for {set i 1} {$i <= $n} {incr i} {
        feedback find $i
        puts "ANTENNAAT [box values]"
    }
    puts "ANTENNA $n"
} msg]} {
    puts "ANTENNAERROR $msg"
}
quit -noprompt
