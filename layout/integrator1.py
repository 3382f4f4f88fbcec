"""The first integrator's layout: its design, drawn by layout/common.py."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402, the drawing conventions of the project's cells
from common import alternate  # noqa: E402

NAME = "integrator1"

PORTS = """vdd vss vinp vinn vcm vcmi vrefp vrefn outp outn vbp vbpc vbnc vbn
p1 p1b p2 p2b p1d p1db p2d p2db e1 e1d e1db o1 o1d o1db e2 e2d e2db o2 o2d o2db
chop chopb fbp fbpb fbn fbnb rst rstb""".split()

# DEVICES
# name: (type, finger width, length, fingers, drain, gate, source, body), as in the cells' netlists
DEVICES = {
    # ota1 input chopper and pair
    "ci1": ("n", 10, 0.13, 1, "sp", "chop", "g1", "vss"),
    "ci2": ("n", 10, 0.13, 1, "sn", "chop", "g2", "vss"),
    "ci3": ("n", 10, 0.13, 1, "sp", "chopb", "g2", "vss"),
    "ci4": ("n", 10, 0.13, 1, "sn", "chopb", "g1", "vss"),
    "tail": ("p", 11.75, 0.5, 18, "tail", "vbp", "vdd", "vdd"),
    "in1": ("p", 12.5, 0.26, 12, "f1", "g1", "tail", "tail"),
    "in2": ("p", 12.5, 0.26, 12, "f2", "g2", "tail", "tail"),
    # folded cascode
    "sink1": ("n", 12, 1.0, 9, "f1", "ctrl", "vss", "vss"),
    "sink2": ("n", 12, 1.0, 9, "f2", "ctrl", "vss", "vss"),
    "nc1": ("n", 10.35, 0.26, 4, "d1", "gb1", "f1", "vss"),
    "nc2": ("n", 10.35, 0.26, 4, "d2", "gb2", "f2", "vss"),
    "pc1": ("p", 12, 0.26, 8, "d1", "vbpc", "s1", "vdd"),
    "pc2": ("p", 12, 0.26, 8, "d2", "vbpc", "s2", "vdd"),
    "top1": ("p", 12.75, 0.5, 9, "s1", "vbp", "vdd", "vdd"),
    "top2": ("p", 12.75, 0.5, 9, "s2", "vbp", "vdd", "vdd"),
    # cascode boosters
    "bt1": ("p", 1.8, 0.5, 1, "bs1", "vbp", "vdd", "vdd"),
    "ba1": ("p", 4, 0.26, 1, "bq1", "f1", "bs1", "bs1"),
    "bb1": ("p", 4, 0.26, 1, "bm1", "vbnc", "bs1", "bs1"),
    "bn1": ("n", 1, 1.0, 1, "bm1", "bm1", "vss", "vss"),
    "bo1": ("n", 1, 1.0, 1, "bq1", "bm1", "vss", "vss"),
    "sf1": ("p", 10, 0.13, 1, "vss", "bq1", "gb1", "gb1"),
    "si1": ("p", 3.6, 0.5, 1, "gb1", "vbp", "vdd", "vdd"),
    "bt2": ("p", 1.8, 0.5, 1, "bs2", "vbp", "vdd", "vdd"),
    "ba2": ("p", 4, 0.26, 1, "bq2", "f2", "bs2", "bs2"),
    "bb2": ("p", 4, 0.26, 1, "bm2", "vbnc", "bs2", "bs2"),
    "bn2": ("n", 1, 1.0, 1, "bm2", "bm2", "vss", "vss"),
    "bo2": ("n", 1, 1.0, 1, "bq2", "bm2", "vss", "vss"),
    "sf2": ("p", 10, 0.13, 1, "vss", "bq2", "gb2", "gb2"),
    "si2": ("p", 3.6, 0.5, 1, "gb2", "vbp", "vdd", "vdd"),
    # output chopper
    "co1n": ("n", 20, 0.13, 4, "d2", "chop", "outp", "vss"),
    "co1p": ("p", 12, 0.13, 7, "d2", "chopb", "outp", "vdd"),
    "co2n": ("n", 20, 0.13, 4, "d1", "chop", "outn", "vss"),
    "co2p": ("p", 12, 0.13, 7, "d1", "chopb", "outn", "vdd"),
    "co3n": ("n", 20, 0.13, 4, "d1", "chopb", "outp", "vss"),
    "co3p": ("p", 12, 0.13, 7, "d1", "chop", "outp", "vdd"),
    "co4n": ("n", 20, 0.13, 4, "d2", "chopb", "outn", "vss"),
    "co4p": ("p", 12, 0.13, 7, "d2", "chop", "outn", "vdd"),
    # common-mode feedback
    "s1an": ("n", 1, 0.13, 1, "ap", "p1", "vcm", "vss"),
    "s1ap": ("p", 1, 0.13, 1, "ap", "p1b", "vcm", "vdd"),
    "s2an": ("n", 1, 0.13, 1, "an", "p1", "vcm", "vss"),
    "s2ap": ("p", 1, 0.13, 1, "an", "p1b", "vcm", "vdd"),
    "s1b": ("n", 1, 0.13, 1, "bp", "p1", "vbn", "vss"),
    "s2b": ("n", 1, 0.13, 1, "bn", "p1", "vbn", "vss"),
    "s3an": ("n", 4, 0.13, 1, "ap", "p2", "outp", "vss"),
    "s3ap": ("p", 4, 0.13, 1, "ap", "p2b", "outp", "vdd"),
    "s4an": ("n", 4, 0.13, 1, "an", "p2", "outn", "vss"),
    "s4ap": ("p", 4, 0.13, 1, "an", "p2b", "outn", "vdd"),
    "s3b": ("n", 1, 0.13, 1, "bp", "p2", "cmfb", "vss"),
    "s4b": ("n", 1, 0.13, 1, "bn", "p2", "cmfb", "vss"),
    "rs": ("n", 10, 0.13, 1, "cmfb", "rstb", "ctrl", "vss"),
    # ota1 reset
    "r1": ("n", 1, 0.13, 1, "ctrl", "rst", "vbn", "vss"),
    "r2": ("n", 1, 0.13, 1, "cmfb", "rst", "vbn", "vss"),
    "r3n": ("n", 12, 0.13, 2, "outp", "rst", "vcm", "vss"),
    "r3p": ("p", 12, 0.13, 2, "outp", "rstb", "vcm", "vdd"),
    "r4n": ("n", 12, 0.13, 2, "outn", "rst", "vcm", "vss"),
    "r4p": ("p", 12, 0.13, 2, "outn", "rstb", "vcm", "vdd"),
}

# switch cells: (a, b, on, onb) for switch_tg, (a, b, on) for switch_n, (a, b, onb) for switch_p
TRANSMISSION_GATES = {
    "sap1": ("vinn", "lap", "e1d", "e1db"), "sap3": ("lap", "vcm", "o2d", "o2db"),
    "san1": ("vinp", "lan", "e1d", "e1db"), "san3": ("lan", "vcm", "o2d", "o2db"),
    "sbp1": ("vinn", "lbp", "o1d", "o1db"), "sbp3": ("lbp", "vcm", "e2d", "e2db"),
    "sbn1": ("vinp", "lbn", "o1d", "o1db"), "sbn3": ("lbn", "vcm", "e2d", "e2db"),
    "sdp1": ("ldp", "vcm", "p1d", "p1db"), "sdn1": ("ldn", "vcm", "p1d", "p1db"),
    "sro": ("outp", "outn", "rst", "rstb"),
}
NMOS_SWITCHES = {
    "sap2": ("rap", "vcmi", "e1"), "sap4": ("rap", "sp", "o2"),
    "san2": ("ran", "vcmi", "e1"), "san4": ("ran", "sn", "o2"),
    "sbp2": ("rbp", "vcmi", "o1"), "sbp4": ("rbp", "sp", "e2"),
    "sbn2": ("rbn", "vcmi", "o1"), "sbn4": ("rbn", "sn", "e2"),
    "sdp2": ("rdp", "vcmi", "p1"), "sdp3": ("ldp", "vrefn", "fbp"), "sdp5": ("rdp", "sp", "p2"),
    "sdn2": ("rdn", "vcmi", "p1"), "sdn4": ("ldn", "vrefn", "fbn"), "sdn5": ("rdn", "sn", "p2"),
    "srp": ("sp", "vcmi", "rst"), "srn": ("sn", "vcmi", "rst"),
}
PMOS_SWITCHES = {"sdp4": ("ldp", "vrefp", "fbnb"), "sdn3": ("ldn", "vrefp", "fbpb")}

for switch, (a, b, on, onb) in TRANSMISSION_GATES.items():
    DEVICES[switch + "n"] = ("n", 20, 0.13, 3, a, on, b, "vss")
    DEVICES[switch + "p"] = ("p", 12, 0.13, 5, a, onb, b, "vdd")
for switch, (a, b, on) in NMOS_SWITCHES.items():
    DEVICES[switch] = ("n", 20, 0.13, 1, a, on, b, "vss")
for switch, (a, b, onb) in PMOS_SWITCHES.items():
    DEVICES[switch] = ("p", 10, 0.13, 4, a, onb, b, "vdd")

# CAPACITORS
# name: (side in um, top plate, bottom plate)
UNIT = 25.78
CAPACITORS = {
    "cip": (UNIT, "sp", "outn"), "cin": (UNIT, "sn", "outp"),
    "cap": (UNIT, "lap", "rap"), "can": (UNIT, "lan", "ran"),
    "cbp": (UNIT, "lbp", "rbp"), "cbn": (UNIT, "lbn", "rbn"),
    "cdp": (UNIT, "ldp", "rdp"), "cdn": (UNIT, "ldn", "rdn"),
    "dummy": (UNIT, "vss", "vss"),
    "cb1": (5.77, "bq1", "vss"), "cb2": (5.77, "bq2", "vss"),
    "cc1": (10, "cmfb", "outp"), "cc2": (10, "cmfb", "outn"),
    "cs1": (5.77, "bp", "ap"), "cs2": (5.77, "bn", "an"),
}

# common-centroid core, point-symmetric about its centre, bottom row first, with a ring of dummies around it
CORE = [
    ["cap", "cdp", "cip", "cin", "cip", "cin", "cbp"],
    ["cbn", "cin", "cip", "cin", "cip", "cdn", "can"],
]
COLUMN_GAP = 5.0  # three spines between the Metal5 plates of neighbouring columns

# ROWS OF DEVICES, BOTTOM UP
# each entry is (device, fingers in this unit); interleaved entries are the matched pairs
SUMMING = [("sap4", 1), ("sbp4", 1), ("sdp5", 1), ("srp", 1), ("srn", 1), ("sdn5", 1), ("sbn4", 1), ("san4", 1)]
ROWS = [
    ("c", ["cs1", "cc1", "|", "cc2", "cs2"]),
    ("p", [("sdp4", 4)] + [(name + "p", 5) for name in ("sap1", "sap3", "sbp1", "sbp3", "sdp1")]
     + [("s1ap", 1), ("r3p", 2), ("s3ap", 1), ("co1p", 7), ("co3p", 7), ("srop", 5), ("co2p", 7), ("co4p", 7),
        ("s4ap", 1), ("r4p", 2), ("s2ap", 1)]
     + [(name + "p", 5) for name in ("sdn1", "sbn3", "sbn1", "san3", "san1")] + [("sdn3", 4)]),
    ("n", [(name, 1) for name in ("sap2", "sbp2", "sdp2", "sdp3")]
     + [(name + "n", 3) for name in ("sap1", "sap3", "sbp1", "sbp3", "sdp1")]
     + [(name, 1) for name in ("s1an", "s1b", "s3b", "r1", "rs", "r2")] + [("r3n", 2), ("s3an", 1)]
     + [("co1n", 4), ("co3n", 4)]
     + SUMMING[:4] + [("ci1", 1), ("ci3", 1), ("ci2", 1), ("ci4", 1)] + SUMMING[4:]
     + [("co2n", 4), ("co4n", 4), ("s4an", 1), ("r4n", 2), ("sron", 3), ("s4b", 1), ("s2b", 1), ("s2an", 1)]
     + [(name + "n", 3) for name in ("sdn1", "sbn3", "sbn1", "san3", "san1")]
     + [(name, 1) for name in ("sdn4", "sdn2", "sbn2", "san2")]),
    ("p", [("tail", 9)] + alternate("in1", "in2", 3, 4) + [("tail", 9)]),
    ("n", alternate("sink1", "sink2", 3, 3)),
    ("n", [("nc1", 4), ("nc2", 4)]),
    ("p", [("top1", 3), ("top2", 3), ("top1", 3), ("pc1", 8), ("pc2", 8), ("top2", 3), ("top1", 3), ("top2", 3)]),
    ("p", [("bt1", 1), ("si1", 1), ("bb1", 1), ("ba1", 1), ("sf1", 1), ("sf2", 1), ("ba2", 1), ("bb2", 1), ("si2", 1),
           ("bt2", 1)]),
    ("n", [("bn1", 1), ("bo1", 1), ("bo2", 1), ("bn2", 1)]),
    ("c", ["cb1", "cb2"]),
]
# The bar above a unit crosses its gate fingers, so a node that must stay light takes the bar below.
DRAIN_DOWN = {"sink1", "sink2", "in1", "in2", "pc1", "pc2", "top1", "top2"}
GUARDED = range(1, 10)  # the OTA's rows and the switches, inside the guard rings

# nets that keep a wider space to other tracks and spines: the summing nodes and outputs, the OTA's inner signal
# nodes, the cascode boosters, whose compensation and mirror nodes are only tens of fF, and the common-mode
# feedback's held nodes, where charge from a neighbouring clock line stays and shifts the output common mode
QUIET = ("sp", "sn", "outp", "outn", "g1", "g2", "f1", "f2", "d1", "d2", "bq1", "bq2", "gb1", "gb2", "bm1", "bm2",
         "cmfb", "ctrl", "ap", "an", "bp", "bn")
# The common-mode feedback's switches take their held node (drain, and the source of s3b and s4b) up beside their
# own clocked gate stub. A grounded Metal2 stub between them keeps the clock's edges off the held node, whose
# charge would otherwise stay on the refresh capacitors and move the output common mode.
HELD = ("cmfb", "ctrl", "ap", "an", "bp", "bn")
CLOCKED = ("p1", "p1b", "p2", "p2b")


if __name__ == "__main__":
    common.main(sys.modules[__name__])
