[[threshold]]
device = "nfet_01v8"
a_vt = "10.9x8"
