# LEF abstract of one drawn block, with LEF_GDS, LEF_CELL and LEF_OUT set by mk/layout.mk

if {[catch {
    set gds $env(LEF_GDS)
    set top $env(LEF_CELL)
    set out $env(LEF_OUT)

    gds read $gds
    load $top
    select top cell
    if {[port last] < 0} {
        error "$top has no port labels"
    }

    property LEFclass BLOCK
    lef write $out -hide
} message]} {
    puts stderr "lef: $message"
    exit 1
}
quit -noprompt
