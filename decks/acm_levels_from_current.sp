* acm inversion levels from the normalised current and drain potential, $steps newton steps
vcurrent current 0 0
vdrain drain 0 0
$lines

.control
set numdgt=15
$runs
.endc
.end
