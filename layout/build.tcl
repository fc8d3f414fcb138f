# Magic batch driver: draws one cell into build/mag and build/gds, a leaf cell
# from layout/$GOMATT_CELL.tcl, or a stage from its pad's shell or the decoder
# row, both from $GOMATT_PARAMS
set cell $env(GOMATT_CELL)
set root [file normalize [file dirname [info script]]/..]
set magdir $root/build/mag
file mkdir $magdir $root/build/gds

# repeatable GDS
random seed 1
cd $magdir
addpath $magdir

# A stale .mag would keep shapes that the script no longer draws
file delete -force $magdir/$cell.mag

source $root/layout/common.tcl
if {$cell eq "step_attenuator"} {
    source $root/layout/stage_common.tcl
    source $root/layout/step_attenuator.tcl
} elseif {[string match stage_* $cell]} {
    source $root/layout/stage_common.tcl
    set stage [stage::find [file join $root $env(GOMATT_PARAMS)] $cell]
    source $root/layout/stage_[dict get $stage type].tcl
} elseif {$cell eq "decoder_row"} {
    set params_file [file join $root $env(GOMATT_PARAMS)]
    source $root/layout/decoder_row.tcl
} else {
    load $cell -silent
    source $root/layout/$cell.tcl
}

select top cell
save $cell
gds write $root/build/gds/$cell.gds
quit -noprompt
