* two nets 5.1 % apart: 102.6 fF against 97.5 fF, difference over mean 5.0999 %
.subckt pair5p1 P N SH
CP P SH 102.6f
CN N SH 97.5f
.ends pair5p1
