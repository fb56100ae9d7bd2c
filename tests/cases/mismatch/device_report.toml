# a_vt from the extracted shifts in the device report of make device on 4f2c3db

[[threshold]]
device = "nfet_01v8"
a_vt = 10.98

[[threshold]]
device = "pfet_01v8"
a_vt = 5.78
