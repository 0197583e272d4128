# OWN MAP
# Used when ihp-gdsfactory cannot be imported; the values are the kit's
# sg13g2.map entries for the drawing, pin and text purposes we draw.
FALLBACK = {
    "Activ": (1, 0),
    "Activ.mask": (1, 20),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "TRANS": (26, 0),
    "NWell": (31, 0),
    "EmWind": (33, 0),
    "HeatTrans": (51, 0),
    "TEXT": (63, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "Via2": (29, 0),
    "Via3": (49, 0),
    "Via4": (66, 0),
    "TopVia1": (125, 0),
    "ThickGateOx": (44, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopMetal1.text": (126, 25),
    "TopMetal2": (134, 0),
    "BiWind": (3, 0),
    "BasPoly": (13, 0),
    "RES": (24, 0),
    "SalBlock": (28, 0),
    "nBuLay": (32, 0),
    "MIM": (36, 0),
    "PWell": (46, 0),
    "PWell.block": (46, 21),
    "HeatRes": (52, 0),
    "EXTBlock": (111, 0),
    "PolyRes": (128, 0),
    "Vmim": (129, 0),
    "TopVia2": (133, 0),
    "EmWiHV": (156, 0),
    "Recog.diode": (99, 31),
    "prBoundary": (189, 4),
}

KIT_NAMES = {
    "Activ": "Activdrawing",
    "Activ.mask": "Activmask",
    "GatPoly": "GatPolydrawing",
    "Cont": "Contdrawing",
    "nSD": "nSDdrawing",
    "nSD.block": "nSDblock",
    "Metal1": "Metal1drawing",
    "Metal1.pin": "Metal1pin",
    "Metal1.text": "Metal1text",
    "Metal2": "Metal2drawing",
    "Metal2.pin": "Metal2pin",
    "Metal2.text": "Metal2text",
    "pSD": "pSDdrawing",
    "Via1": "Via1drawing",
    "TRANS": "TRANSdrawing",
    "NWell": "NWelldrawing",
    "EmWind": "EmWinddrawing",
    "HeatTrans": "HeatTransdrawing",
    "TEXT": "TEXTdrawing",
    "Metal3": "Metal3drawing",
    "Metal3.pin": "Metal3pin",
    "Metal3.text": "Metal3text",
    "Metal4": "Metal4drawing",
    "Metal4.pin": "Metal4pin",
    "Metal4.text": "Metal4text",
    "Metal5": "Metal5drawing",
    "Metal5.pin": "Metal5pin",
    "Metal5.text": "Metal5text",
    "Via2": "Via2drawing",
    "Via3": "Via3drawing",
    "Via4": "Via4drawing",
    "TopVia1": "TopVia1drawing",
    "ThickGateOx": "ThickGateOxdrawing",
    "TopMetal1": "TopMetal1drawing",
    "TopMetal1.pin": "TopMetal1pin",
    "TopMetal1.text": "TopMetal1text",
    "TopMetal2": "TopMetal2drawing",
    "BiWind": "BiWinddrawing",
    "BasPoly": "BasPolydrawing",
    "RES": "RESdrawing",
    "SalBlock": "SalBlockdrawing",
    "nBuLay": "nBuLaydrawing",
    "MIM": "MIMdrawing",
    "PWell": "PWelldrawing",
    "PWell.block": "PWellblock",
    "HeatRes": "HeatResdrawing",
    "EXTBlock": "EXTBlockdrawing",
    "PolyRes": "PolyResdrawing",
    "Vmim": "Vmimdrawing",
    "TopVia2": "TopVia2drawing",
    "EmWiHV": "EmWiHVdrawing",
    "Recog.diode": "Recogdiode",
    "prBoundary": "prBoundaryboundary",
}


def kit_map():
    from ihp.tech import LAYER

    layers = {}
    for name, kit_name in KIT_NAMES.items():
        member = getattr(LAYER, kit_name)
        layers[name] = (member.layer, member.datatype)
    return layers


def load(prefer_kit=True):
    """Return (map, source), source being 'ihp-gdsfactory' or 'fallback'."""
    if prefer_kit:
        try:
            return kit_map(), "ihp-gdsfactory"
        except ImportError:
            pass
    return dict(FALLBACK), "fallback"
