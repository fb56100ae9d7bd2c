[[threshold]]
device = "nfet_01v8"
a_vt = 10.98

[[threshold]]
device = "nfet_01v8"
a_vt = 11.2
