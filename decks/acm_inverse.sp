* acm inversion level from the normalised potential, $steps newton steps
vpotential potential 0 0
$lines

.control
set numdgt=15
$runs
.endc
.end
