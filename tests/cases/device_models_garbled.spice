* model cards that the oxide reader of odspreadbench.device.extract must refuse
.subckt nokit_nfet d g s b
.model nokit_model.1 nmos
+ lmin = 5e-7 lmax = 2e-6 wmin = 5e-7 wmax = 2e-6
+ toxe = 4.1e-9 epsrox = 3.9
.model nokit_model.2 nmos
+ lmin = 1e-6 lmax = 2e-6 wmin = 1e-6 wmax = 2e-6
+ toxe = 4.2e-9 epsrox = 3.9
.model nokit_model.3 nmos
+ lmin = 5e-7 lmax = 2e-6 wmin = 4e-6 wmax = 6e-6
+ toxe = {4.1e-9+sw_tox} epsrox = 3.9
.model nokit_model.4 nmos
+ lmin = 4e-6 lmax = 6e-6 wmin = 4e-6 wmax = 6e-6
+ epsrox = 3.9
.ends
