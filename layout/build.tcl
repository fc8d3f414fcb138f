# Magic batch driver: draws one cell from layout/$GOMATT_CELL.tcl into build/mag and build/gds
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
load $cell -silent
source $root/layout/$cell.tcl

select top cell
save $cell
gds write $root/build/gds/$cell.gds
quit -noprompt
