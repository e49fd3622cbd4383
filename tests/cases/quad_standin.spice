* stand-in switch quad for the quad bench: known on-resistances and LO capacitances
* each switch conducts through r1..r4 while its LO input is above mid-supply
.subckt switch_quad LOP LON RFP RFN IFP IFN B
B1 IFP RFP I = V(IFP, RFP) * (V(LOP) > 0.6 ? 1 / r1 : 1e-12)
B2 IFN RFN I = V(IFN, RFN) * (V(LOP) > 0.6 ? 1 / r2 : 1e-12)
B3 IFN RFP I = V(IFN, RFP) * (V(LON) > 0.6 ? 1 / r3 : 1e-12)
B4 IFP RFN I = V(IFP, RFN) * (V(LON) > 0.6 ? 1 / r4 : 1e-12)
CP LOP B {clop}
CN LON B {clon}
.ends switch_quad
