* two nets 4.9 % apart: 102.5 fF against 97.6 fF, difference over mean 4.8988 %
.subckt pair4p9 P N SH
CP P SH 102.5f
CN N SH 97.6f
.ends pair4p9
