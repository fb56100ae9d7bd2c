[[threshold]]
a_vt = 10.98
