* stand-in MIM array for the cmim bench: two known capacitors and plate parasitics
.subckt cmim_array_8cc TA BA TB BB SH
CA TA BA {ca}
CB TB BB {cb}
CTA TA SH 3f
CBA BA SH 9f
CTB TB SH 3f
CBB BB SH 9f
.ends cmim_array_8cc
