# written for tests/test_methods_injection_report.py: the pfet 1x0.15 entry is missing

[[current_factor]]
device = "nfet_01v8"
b_isq = 1.17292

[[current_factor]]
device = "pfet_01v8"
b_isq = 0

[[impurities]]
device = "nfet_01v8"
w = 0.65
l = 0.15
n_oi = 2.55514e+13
