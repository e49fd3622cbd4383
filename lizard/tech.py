# SG13G2 layers and rules

KIT = "ihp-sg13g2"

# database unit and drawing grid, nm
DBU_UM = 0.001
GRID = 5

# layer/datatype pairs
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "SalBlock": (28, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "Substrate": (40, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.text": (67, 25),
    "MIM": (36, 0),
    "Vmim": (129, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.text": (126, 25),
    "EXTBlock": (111, 0),
    "prBoundary": (189, 4),
}

# label datatype of each routing metal
TEXT = {
    "Metal1": "Metal1.text",
    "Metal2": "Metal2.text",
    "Metal3": "Metal3.text",
    "Metal4": "Metal4.text",
    "Metal5": "Metal5.text",
    "TopMetal1": "TopMetal1.text",
}

# rule values in nm (areas in nm2), named as in "SG13G2 Layout Rules"
RULES = {
    "Act.a": 150,     # Activ width
    "Act.b": 210,     # Activ space
    "Act.c": 230,     # Activ drain/source extension past gate
    "Gat.a1": 130,    # 1.2 V NFET channel length
    "Gat.a2": 130,    # 1.2 V PFET channel length
    "Gat.b": 180,     # GatPoly space
    "Gat.c": 180,     # GatPoly end cap past Activ
    "Gat.d": 70,      # GatPoly space to Activ
    "Gat.e": 90_000,  # GatPoly area
    "Cnt.a": 160,     # Cont size
    "Cnt.b": 180,     # Cont space
    "Cnt.c": 70,      # Activ enclosure of Cont
    "Cnt.d": 70,      # GatPoly enclosure of Cont
    "Cnt.e": 140,     # Cont on GatPoly to Activ
    "Cnt.f": 110,     # Cont on Activ to GatPoly
    "M1.a": 160,      # Metal1 width
    "M1.b": 180,      # Metal1 space
    "M1.c1": 50,      # Metal1 end cap over Cont
    "M1.d": 90_000,   # Metal1 area
    "M1.e": 220,      # Metal1 space beside a line wider than 300
    "V1.a": 190,      # Via1 size
    "V1.b": 220,      # Via1 space
    "V1.c": 10,       # Metal1 enclosure of Via1
    "V1.c1": 50,      # Metal1 end cap over Via1
    "M2.a": 200,      # Metal2 width
    "M2.b": 210,      # Metal2 space
    "M2.c": 5,        # Metal2 enclosure of Via1
    "M2.c1": 50,      # Metal2 end cap over Via1
    "M2.d": 144_000,  # Metal2 area
    "M2.e": 240,      # Metal2 space beside a line wider than 390
    "V2.a": 190,      # Via2 size
    "V2.b": 220,      # Via2 space
    "V2.c": 5,        # Metal2 enclosure of Via2
    "V2.c1": 50,      # Metal2 end cap over Via2
    "M3.a": 200,      # Metal3 width
    "M3.b": 210,      # Metal3 space
    "M3.c": 5,        # Metal3 enclosure of Via2
    "M3.c1": 50,      # Metal3 end cap over Via2
    "pSD.c": 180,     # pSD enclosure of P+Activ in NWell
    "pSD.c1": 30,     # pSD enclosure of P+Activ in PWell
    "pSD.d": 180,     # pSD space to N+Activ in PWell
    "pSD.d1": 30,     # pSD space to N+Activ in NWell
    "pSD.i": 300,     # pSD enclosure of PFET gate
    "pSD.j": 300,     # pSD space to NFET gate
    "NW.a": 620,      # NWell width
    "NW.b": 620,      # NWell space
    "NW.c": 310,      # NWell enclosure of P+Activ
    "NW.d": 310,      # NWell space to N+Activ outside
    "NW.e": 240,      # NWell enclosure of an NWell tie
    "NW.f": 240,      # NWell space to a substrate tie
    "LU.d1": 6000,    # substrate tie Activ past its last Cont
    "M1.f": 600,      # Metal1 space beside a line wider than 10 um
    "pSD.b": 310,     # pSD space
    "EXTB.c": 310,    # EXTBlock space to pSD
    "Sal.c": 200,     # SalBlock extension over GatPoly
    "Rppd.a": 500,    # rppd GatPoly width
    "Rppd.b": 180,    # pSD enclosure of rppd GatPoly
    "Rppd.c": 200,    # SalBlock space to Cont on rppd, minimum and maximum
    "Rppd.d": 180,    # EXTBlock enclosure of rppd GatPoly
    "Rppd.e": 500,    # rppd SalBlock length
    "M4.a": 200,      # Metal4 width
    "M4.b": 210,      # Metal4 space
    "V4.a": 190,      # Via4 size
    "V4.b": 220,      # Via4 space
    "V4.c": 5,        # Metal4 enclosure of Via4
    "V4.c1": 50,      # Metal4 end cap over Via4
    "M5.a": 200,      # Metal5 width
    "M5.b": 210,      # Metal5 space
    "M5.c": 5,        # Metal5 enclosure of Via4
    "M5.c1": 50,      # Metal5 end cap over Via4
    "M5.e": 240,      # Metal5 space beside a line wider than 390
    "M5.f": 600,      # Metal5 space beside a line wider than 10 um
    "TV1.a": 420,     # TopVia1 size
    "TV1.b": 420,     # TopVia1 space
    "TV1.c": 100,     # Metal5 enclosure of TopVia1
    "TV1.d": 420,     # TopMetal1 enclosure of TopVia1
    "TM1.a": 1640,    # TopMetal1 width
    "TM1.b": 1640,    # TopMetal1 space
    "MIM.a": 1140,    # MIM width
    "MIM.b": 600,     # MIM space
    "MIM.c": 600,     # Metal5 enclosure of MIM
    "MIM.d": 360,     # MIM enclosure of TopVia1 (Vmim)
    "MIM.e": 600,     # TopMetal1 space to MIM
    "MIM.f": 1_300_000,        # MIM area per device, minimum
    "MIM.g": 5_625_000_000,    # MIM area per device, maximum
    "M2.f": 600,      # Metal2 space beside a line wider than 10 um
    "M3.d": 144_000,  # Metal3 area
    "M3.e": 240,      # Metal3 space beside a line wider than 390
    "M3.f": 600,      # Metal3 space beside a line wider than 10 um
    "V3.a": 190,      # Via3 size
    "V3.b": 220,      # Via3 space
    "V3.c": 5,        # Metal3 enclosure of Via3
    "V3.c1": 50,      # Metal3 end cap over Via3
    "M4.c": 5,        # Metal4 enclosure of Via3
    "M4.c1": 50,      # Metal4 end cap over Via3
    "M4.d": 144_000,  # Metal4 area
    "M4.e": 240,      # Metal4 space beside a line wider than 390
    "M4.f": 600,      # Metal4 space beside a line wider than 10 um
    "M5.d": 144_000,  # Metal5 area
}

# devices the generators draw: minimum finger width and length in nm
DEVICES = {
    "sg13_lv_nmos": {"polarity": "n", "wmin": 150, "lmin": RULES["Gat.a1"], "lrule": "Gat.a1"},
    "sg13_lv_pmos": {"polarity": "p", "wmin": 150, "lmin": RULES["Gat.a2"], "lrule": "Gat.a2"},
}


def snap(value):
    """Round a length in nm to the drawing grid."""
    return int(round(value / GRID)) * GRID


def up(value):
    """Round a length in nm up to the drawing grid."""
    return -(-int(round(value)) // GRID) * GRID


def nm(um):
    """Micrometres to nm, refusing values off the grid."""
    value = round(um * 1000, 6)
    if abs(value - round(value / GRID) * GRID) > 1e-6:
        raise ValueError(f"{um} um is not on the {GRID} nm grid")
    return int(round(value))
