* odspreadbench arc bench: $cell, $title
.include "$models"
.include "$netlist"
$options
.temp $temp

vpwr vpwr 0 $vdd
vgnd vgnd 0 0
$sources
xdut $connections $cell
cload out 0 1f

.control
$runs
$records
.endc
.end
