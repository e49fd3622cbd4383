* a line this check does not understand
.subckt garbled P N SH
CP P SH 10f
CN N SH 10f
V1 P 0 dc 0
.ends garbled
