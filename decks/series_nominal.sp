* odspreadbench series nominal runs: $title
.include "$models"
.include "$static"
.temp $temp

* the default gmin of 1 pS carries 1.8 pA at 1.8 V, up to 2 % of the weakest
* currents measured here, so it is lowered for every device run
.option gmin=1e-15

* the default tolerances leave solver noise in gm/I_D that the plateau search takes for a
* peak, moving n by 10 % and I_S by half with the sweep step
.option reltol=1e-6 abstol=1e-16 vntol=1e-10

* every copy of the circuit hangs on the same gate and drain sources and
* carries its own threshold shift or injected mismatch, so that one
* operating point per level serves every copy
vd d 0 $drain
vg g 0 0
$circuits

.control
set numdgt=12
$shifts
$runs
.endc
.end
