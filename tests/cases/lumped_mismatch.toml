[[threshold]]
device = "nfet_01v8"
a_vt = 10.98

[[threshold]]
device = "pfet_01v8"
a_vt = 5.78
