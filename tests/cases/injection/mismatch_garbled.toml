# written for tests/test_methods_injection_report.py: a b_isq that is not a number

[[current_factor]]
device = "nfet_01v8"
b_isq = "one percent"

[[current_factor]]
device = "pfet_01v8"
b_isq = 0

[[impurities]]
device = "nfet_01v8"
w = 0.65
l = 0.15
n_oi = 2.55514e+13

[[impurities]]
device = "pfet_01v8"
w = 1
l = 0.15
n_oi = 7.23191e+12
