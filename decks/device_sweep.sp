* odspreadbench device sweep: $title
.include "$models"
.temp $temp

* the default gmin of 1 pS carries 1.8 pA at 1.8 V, up to 2 % of the weakest
* currents measured here, so it is lowered for every device run
.option gmin=1e-15

* the default tolerances leave solver noise in gm/I_D that the plateau search takes for a
* peak, moving n by 10 % and I_S by half with the sweep step
.option reltol=1e-6 abstol=1e-16 vntol=1e-10

vd d 0 0
vg g 0 0
vsense d dk 0
xdut dk g 0 0 $model w=$w l=$l

.control
set numdgt=12

* linear
alter vd dc = $linear
dc vg 0 $stop $step
let current = $polarity * i(vsense)
let points_linear = length(current)
print points_linear
let k = 0
while k < points_linear
  set point = "$$&k"
  let linear_$$point = current[k]
  print linear_$$point
  let k = k + 1
end

* saturation
alter vd dc = $saturation
dc vg 0 $stop $step
let current = $polarity * i(vsense)
let points_saturation = length(current)
print points_saturation
let k = 0
while k < points_saturation
  set point = "$$&k"
  let saturation_$$point = current[k]
  print saturation_$$point
  let k = k + 1
end
.endc
.end
