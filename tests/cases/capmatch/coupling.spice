* 4 fF between the pair counts on both nets: P is 10 + 4 fF, N is 12 + 4 fF
.subckt coupling P N SH
CPN P N 4f
CP P SH 10f
CN N__a SH 12f
RN N N__a 1
.ends coupling
