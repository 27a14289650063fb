"""SG13G2 layer table and drawing rules"""

# drawing layers, (layer, datatype) as in the kit's layer map
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Passiv": (9, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "SalBlock": (28, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "nBuLay": (32, 0),
    "dfpad": (41, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "EXTBlock": (111, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "Vmim": (129, 0),
    "PolyRes": (128, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "prBoundary": (189, 0),
}

PIN_DATATYPE = 2
TEXT_DATATYPE = 25

# metal stack, bottom to top, with the via above each metal
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

# manufacturing grid and database unit, nm
GRID = 5
DBU_UM = 0.001

# rule values in nm, named as in the SG13G2 Layout Rules
RULES = {
    "Act.a": 150,
    "Act.b": 210,
    "Gat.a": 130,
    "Gat.a3": 450,     # hv NMOS length
    "Gat.a4": 400,     # hv PMOS length
    "Gat.b": 180,
    "Gat.c": 180,      # poly endcap over Activ
    "Gat.d": 70,
    "Cnt.a": 160,
    "Cnt.b": 180,
    "Cnt.b1": 200,     # space inside large arrays
    "Cnt.c": 70,
    "Cnt.d": 70,
    "Cnt.e": 140,
    "Cnt.f": 110,
    "Sal.c": 200,      # SalBlock past GatPoly
    "Sal.e": 200,
    "Rppd.a": 500,
    "Rppd.b": 180,     # pSD enclosure of the resistor
    "Rppd.c": 200,     # SalBlock to Cont, exactly
    "Rppd.d": 180,     # EXTBlock enclosure of GatPoly
    "Rppd.e": 500,
    "pSD.c": 180,      # P+ Activ in NWell
    "pSD.c1": 30,      # P+ Activ in PWell
    "pSD.i1": 400,     # PFET gate inside ThickGateOx
    "M1.a": 160,
    "M1.b": 180,
    "M1.c1": 50,       # endcap enclosure of Cont
    "M1.d": 90000,     # area, nm2
    "V1.a": 190,
    "V1.b": 220,
    "V1.b1": 290,      # space inside arrays over 3 x 3
    "V1.c1": 50,
    "Mn.a": 200,
    "Mn.b": 210,
    "Mn.e": 240,
    "Mn.d": 144000,    # area, nm2
    "TV1.a": 420,
    "TV1.b": 420,
    "TV1.c": 100,
    "TV1.d": 420,
    "TM1.a": 1640,
    "TM1.b": 1640,
    "TV2.a": 900,
    "TV2.b": 1060,
    "TV2.c": 500,
    "TV2.d": 500,
    "TM2.a": 2000,
    "TM2.b": 2000,
    "TM2.bR": 5000,    # recommended, between wide lines
    "Pas.c": 2100,
    "MIM.a": 1140,
    "MIM.b": 600,
    "MIM.c": 600,      # Metal5 enclosure of MIM
    "MIM.d": 360,      # MIM enclosure of its vias
    "MIM.e": 600,
    "MIM.f": 1300000,  # least area of one device, nm2
    "MIM.g": 5625000000,  # greatest area of one device, nm2
    "Pad.fR": 7000,
    "NW.a": 620,
    "NW.b": 620,
    "NW.b1": 1800,
    "NW.c": 310,
    "NW.c1": 620,      # P+ Activ inside ThickGateOx
    "NW.d": 310,
    "NW.d1": 620,
    "NW.e": 240,
    "NW.e1": 620,
    "NW.f": 240,
    "NW.f1": 620,
    "NBL.a": 1000,
    "NBL.b": 1500,
    "NBL.d": 2200,
    "NBL.e": 1000,
    "NBL.f": 500,
    "TGO.a": 270,
    "TGO.b": 270,
    "TGO.c": 340,
    "TGO.f": 860,
    "LU.a": 20000,
    "LU.b": 20000,
}
