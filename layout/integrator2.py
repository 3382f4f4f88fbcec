"""The second integrator's layout: its design, drawn by layout/common.py as the first integrator is."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402, the drawing conventions of the project's cells
from common import alternate  # noqa: E402

NAME = "integrator2"

PORTS = """vdd vss x1p x1n vcm vcmi outp outn vbp vbpc vbnc vbn p1 p1b p2 p2b p1d p1db p2d p2db rst rstb""".split()

# DEVICES
# name: (type, finger width, length, fingers, drain, gate, source, body), as in the cells' netlists
DEVICES = {
    # ota2 input pair
    "tail": ("p", 6, 0.5, 8, "tail", "vbp", "vdd", "vdd"),
    "in1": ("p", 52 / 6, 0.26, 6, "f1", "sp", "tail", "tail"),
    "in2": ("p", 52 / 6, 0.26, 6, "f2", "sn", "tail", "tail"),
    # folded cascode
    "sink1": ("n", 12, 1.0, 2, "f1", "ctrl", "vss", "vss"),
    "sink2": ("n", 12, 1.0, 2, "f2", "ctrl", "vss", "vss"),
    "nc1": ("n", 2.3, 0.26, 4, "outn", "gb1", "f1", "vss"),
    "nc2": ("n", 2.3, 0.26, 4, "outp", "gb2", "f2", "vss"),
    "pc1": ("p", 5.5, 0.26, 4, "outn", "vbpc", "s1", "vdd"),
    "pc2": ("p", 5.5, 0.26, 4, "outp", "vbpc", "s2", "vdd"),
    "top1": ("p", 6, 0.5, 4, "s1", "vbp", "vdd", "vdd"),
    "top2": ("p", 6, 0.5, 4, "s2", "vbp", "vdd", "vdd"),
    # cascode boosters
    "bt1": ("p", 0.6, 0.5, 1, "bs1", "vbp", "vdd", "vdd"),
    "ba1": ("p", 4, 0.26, 1, "bq1", "f1", "bs1", "bs1"),
    "bb1": ("p", 4, 0.26, 1, "bm1", "vbnc", "bs1", "bs1"),
    "bn1": ("n", 1, 1.0, 1, "bm1", "bm1", "vss", "vss"),
    "bo1": ("n", 1, 1.0, 1, "bq1", "bm1", "vss", "vss"),
    "sf1": ("p", 10, 0.13, 1, "vss", "bq1", "gb1", "gb1"),
    "si1": ("p", 0.9, 0.5, 1, "gb1", "vbp", "vdd", "vdd"),
    "bt2": ("p", 0.6, 0.5, 1, "bs2", "vbp", "vdd", "vdd"),
    "ba2": ("p", 4, 0.26, 1, "bq2", "f2", "bs2", "bs2"),
    "bb2": ("p", 4, 0.26, 1, "bm2", "vbnc", "bs2", "bs2"),
    "bn2": ("n", 1, 1.0, 1, "bm2", "bm2", "vss", "vss"),
    "bo2": ("n", 1, 1.0, 1, "bq2", "bm2", "vss", "vss"),
    "sf2": ("p", 10, 0.13, 1, "vss", "bq2", "gb2", "gb2"),
    "si2": ("p", 0.9, 0.5, 1, "gb2", "vbp", "vdd", "vdd"),
    # common-mode feedback
    "s1an": ("n", 8, 0.13, 1, "ap", "p1", "vcm", "vss"),
    "s1ap": ("p", 8, 0.13, 1, "ap", "p1b", "vcm", "vdd"),
    "s2an": ("n", 8, 0.13, 1, "an", "p1", "vcm", "vss"),
    "s2ap": ("p", 8, 0.13, 1, "an", "p1b", "vcm", "vdd"),
    "s1b": ("n", 1, 0.13, 1, "bp", "p1", "vbn", "vss"),
    "s2b": ("n", 1, 0.13, 1, "bn", "p1", "vbn", "vss"),
    "s3an": ("n", 8, 0.13, 1, "ap", "p2", "outp", "vss"),
    "s3ap": ("p", 8, 0.13, 1, "ap", "p2b", "outp", "vdd"),
    "s4an": ("n", 8, 0.13, 1, "an", "p2", "outn", "vss"),
    "s4ap": ("p", 8, 0.13, 1, "an", "p2b", "outn", "vdd"),
    "s3b": ("n", 1, 0.13, 1, "bp", "p2", "cmfb", "vss"),
    "s4b": ("n", 1, 0.13, 1, "bn", "p2", "cmfb", "vss"),
    "rs": ("n", 8, 0.13, 1, "cmfb", "rstb", "ctrl", "vss"),
    # ota2 reset
    "r1": ("n", 1, 0.13, 1, "ctrl", "rst", "vbn", "vss"),
    "r2": ("n", 1, 0.13, 1, "cmfb", "rst", "vbn", "vss"),
    "r3n": ("n", 12, 0.13, 1, "outp", "rst", "vcm", "vss"),
    "r3p": ("p", 12, 0.13, 1, "outp", "rstb", "vcm", "vdd"),
    "r4n": ("n", 12, 0.13, 1, "outn", "rst", "vcm", "vss"),
    "r4p": ("p", 12, 0.13, 1, "outn", "rstb", "vcm", "vdd"),
}

# switch cells: (a, b, on, onb) for switch_tg_small, (a, b, on) for switch_n_small
TRANSMISSION_GATES = {
    "scp1": ("x1n", "lcp", "p1d", "p1db"), "scp3": ("lcp", "vcm", "p2d", "p2db"),
    "scn1": ("x1p", "lcn", "p1d", "p1db"), "scn3": ("lcn", "vcm", "p2d", "p2db"),
    "sro": ("outp", "outn", "rst", "rstb"),
}
NMOS_SWITCHES = {
    "scp2": ("rcp", "vcmi", "p1"), "scp4": ("rcp", "sp", "p2"),
    "scn2": ("rcn", "vcmi", "p1"), "scn4": ("rcn", "sn", "p2"),
    "sdp1": ("rdp", "vcmi", "p1"), "sdp2": ("rdp", "sp", "p2"),
    "sdn1": ("rdn", "vcmi", "p1"), "sdn2": ("rdn", "sn", "p2"),
    "srp": ("sp", "vcmi", "rst"), "srn": ("sn", "vcmi", "rst"),
    "srdp": ("rdp", "vcmi", "rst"), "srdn": ("rdn", "vcmi", "rst"),
}

for switch, (a, b, on, onb) in TRANSMISSION_GATES.items():
    DEVICES[switch + "n"] = ("n", 10, 0.13, 1, a, on, b, "vss")
    DEVICES[switch + "p"] = ("p", 10, 0.13, 1, a, onb, b, "vdd")
for switch, (a, b, on) in NMOS_SWITCHES.items():
    DEVICES[switch] = ("n", 4, 0.13, 1, a, on, b, "vss")

# CAPACITORS
# name: (side in um, top plate, bottom plate)
# The unit is half of c2 (8.13 um square in the schematic): c2 is two units, d2 four and each integrating
# capacitor five, each sum within 0.2% of the schematic's area.
UNIT = 5.75
CAPACITORS = {
    "cip": (UNIT, "sp", "outn"), "cin": (UNIT, "sn", "outp"),
    "ccp": (UNIT, "lcp", "rcp"), "ccn": (UNIT, "lcn", "rcn"),
    "cdp": (UNIT, "x1p", "rdp"), "cdn": (UNIT, "x1n", "rdn"),
    "dummy": (UNIT, "vss", "vss"),
    "cb1": (3.65, "bq1", "vss"), "cb2": (3.65, "bq2", "vss"),
    "cc1": (6.32, "cmfb", "outp"), "cc2": (6.32, "cmfb", "outn"),
    "cs1": (8.16, "bp", "ap"), "cs2": (8.16, "bn", "an"),
}

# common-centroid core, bottom row first, with a ring of dummies around it. Turned half a turn about its centre,
# the core maps each of ccp, ccn, cdp and cdn onto itself, so each has its centroid at the centre. cip and cin
# have five units each: four of them map onto themselves, and the fifth of each stands in the middle column, cip
# below and cin above, so that their centroids lie on the middle column, a tenth of the row pitch below and above
# the centre.
CORE = [
    ["ccp", "cdp", "cin", "cip", "cdn", "cip", "cdp", "cin", "cip", "cdn", "ccn"],
    ["ccn", "cdn", "cip", "cin", "cdp", "cin", "cdn", "cip", "cin", "cdp", "ccp"],
]
COLUMN_GAP = 5.0  # three spines between the Metal5 plates of neighbouring columns

# ROWS OF DEVICES, BOTTOM UP
# each entry is (device, fingers in this unit); interleaved entries are the matched pairs
SUMMING = [("scp4", 1), ("sdp2", 1), ("srdp", 1), ("srp", 1), ("srn", 1), ("srdn", 1), ("sdn2", 1), ("scn4", 1)]
ROWS = [
    ("c", ["cs1", "cc1", "|", "cc2", "cs2"]),
    ("p", [("scp1p", 1), ("scp3p", 1), ("s1ap", 1), ("r3p", 1), ("s3ap", 1), ("srop", 1), ("s4ap", 1), ("r4p", 1),
           ("s2ap", 1), ("scn3p", 1), ("scn1p", 1)]),
    ("n", [("scp2", 1), ("sdp1", 1), ("scp1n", 1), ("scp3n", 1)]
     + [(name, 1) for name in ("s1an", "s1b", "s3b", "r1", "rs", "r2", "r3n", "s3an")]
     + SUMMING
     + [(name, 1) for name in ("s4an", "r4n", "sron", "s4b", "s2b", "s2an")]
     + [("scn3n", 1), ("scn1n", 1), ("sdn1", 1), ("scn2", 1)]),
    ("p", [("tail", 4)] + alternate("in1", "in2", 3, 2) + [("tail", 4)]),
    ("n", alternate("sink1", "sink2", 1, 2)),
    ("n", alternate("nc1", "nc2", 2, 2)),
    ("p", [("top1", 2), ("top2", 2), ("pc1", 4), ("pc2", 4), ("top2", 2), ("top1", 2)]),
    ("p", [("bt1", 1), ("si1", 1), ("bb1", 1), ("ba1", 1), ("sf1", 1), ("sf2", 1), ("ba2", 1), ("bb2", 1), ("si2", 1),
           ("bt2", 1)]),
    ("n", [("bn1", 1), ("bo1", 1), ("bo2", 1), ("bn2", 1)]),
    ("c", ["cb1", "cb2"]),
]
# The bar above a unit crosses its gate fingers, so a node that must stay light takes the bar below.
DRAIN_DOWN = {"sink1", "sink2", "in1", "in2", "pc1", "pc2", "top1", "top2"}
GUARDED = range(1, 10)  # the OTA's rows and the switches, inside the guard rings

# nets that keep a wider space to other tracks and spines: the summing nodes and outputs, the OTA's fold nodes,
# the cascode boosters, whose compensation and mirror nodes are only tens of fF, and the common-mode feedback's
# held nodes, where charge from a neighbouring clock line stays and shifts the output common mode
QUIET = ("sp", "sn", "outp", "outn", "f1", "f2", "bq1", "bq2", "gb1", "gb2", "bm1", "bm2",
         "cmfb", "ctrl", "ap", "an", "bp", "bn")
# The common-mode feedback's switches take their held node up beside their own clocked gate stub, with a grounded
# Metal2 stub between them, as in the first integrator.
HELD = ("cmfb", "ctrl", "ap", "an", "bp", "bn")
CLOCKED = ("p1", "p1b", "p2", "p2b")


if __name__ == "__main__":
    common.main(sys.modules[__name__])
