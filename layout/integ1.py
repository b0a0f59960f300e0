# First integrator core layout

import math
import os
import re
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "layout", "integ1.gds")
NETLISTS = {"integ1": "cells/integ1.spice", "ota1": "cells/ota1.spice", "cmfb": "cells/cmfb.spice"}

# Device table
# Nets are those of the flattened subckt integ1: ota1's inner nets carry the prefix o., the
# CMFB's c. Each MOS row lists drain, gate, source, width, length, fingers and the number of
# units it is split into for matching; units of one device sit in one row and connect in
# parallel. Bulks are VSSA for nmos and VDDA for pmos, the substrate for rppd.
DEVICES = """
xota1.xmn0    nmos  IBIAS     IBIAS     o.foot    5     0.5   1   1
xota1.xmn1    nmos  o.vbp     IBIAS     o.foot    5     0.5   1   1
xota1.xmp0    pmos  o.vbp     o.vbp     VDDA      20    0.5   4   1
xota1.xmn2    nmos  o.vcasp   IBIAS     o.foot    2.5   0.5   1   1
xota1.xmpcd   pmos  o.vcasp   o.vcasp   o.spc     13    0.5   2   1
xota1.xmp1    pmos  o.vrefx   o.vbp     VDDA      10    0.5   2   1
xota1.xmrt    pmos  VNOM      o.vbp     VDDA      52    0.5   10  1
xota1.xmrn    nmos  o.rnom    VNOM      VSSA      14.5  0.5   3   1
xota1.xmp2    pmos  o.vcb     o.vbp     VDDA      8     0.5   2   1
xota1.xmncb   nmos  o.vcb     o.vcb     VSSA      1     2     1   1
xota1.xmt     pmos  o.tail    o.vbp     VDDA      480   0.5   48  2
xota1.xmip    pmos  o.xm      o.gp      o.tail    160   0.3   16  4
xota1.xmin    pmos  o.xp      o.gn      o.tail    160   0.3   16  4
xota1.xmsp    nmos  o.xp      CTLO      VSSA      116   0.5   24  2
xota1.xmsm    nmos  o.xm      CTLO      VSSA      116   0.5   24  2
xota1.xmcp    nmos  OUTP      o.gbp     o.cp      70    0.3   14  2
xota1.xmcm    nmos  OUTN      o.gbm     o.cm      70    0.3   14  2
xota1.xmpcp   pmos  OUTP      o.vcasp   o.qp      290   0.5   50  2
xota1.xmpcm   pmos  OUTN      o.vcasp   o.qm      290   0.5   50  2
xota1.xmtp    pmos  o.tp      o.vbp     VDDA      440   1     44  2
xota1.xmtm    pmos  o.tm      o.vbp     VDDA      440   1     44  2
xota1.xmbtp   pmos  o.bsp     o.vbp     VDDA      32    0.5   8   1
xota1.xmbap   pmos  o.fap     o.xp      o.bsp     8     0.3   2   1
xota1.xmbbp   pmos  o.fbp     o.vrefx   o.bsp     8     0.3   2   1
xota1.xmbnap  nmos  o.fap     IBIAS     o.foot    8     0.5   2   1
xota1.xmbnbp  nmos  o.fbp     IBIAS     o.foot    8     0.5   2   1
xota1.xmbcap  nmos  o.bop     o.vcb     o.fap     8     0.3   2   1
xota1.xmbcbp  nmos  o.dbp     o.vcb     o.fbp     8     0.3   2   1
xota1.xmbpap  pmos  o.bop     o.dbp     VDDA      16    0.5   4   1
xota1.xmbpbp  pmos  o.dbp     o.dbp     VDDA      16    0.5   4   1
xota1.xmbtm   pmos  o.bsm     o.vbp     VDDA      32    0.5   8   1
xota1.xmbam   pmos  o.fam     o.xm      o.bsm     8     0.3   2   1
xota1.xmbbm   pmos  o.fbm     o.vrefx   o.bsm     8     0.3   2   1
xota1.xmbnam  nmos  o.fam     IBIAS     o.foot    8     0.5   2   1
xota1.xmbnbm  nmos  o.fbm     IBIAS     o.foot    8     0.5   2   1
xota1.xmbcam  nmos  o.bom     o.vcb     o.fam     8     0.3   2   1
xota1.xmbcbm  nmos  o.dbm     o.vcb     o.fbm     8     0.3   2   1
xota1.xmbpam  pmos  o.bom     o.dbm     VDDA      16    0.5   4   1
xota1.xmbpbm  pmos  o.dbm     o.dbm     VDDA      16    0.5   4   1
xota1.xsrq1   nmos  o.qp      R1        VSSA      4     0.13  1   1
xota1.xsrq2   nmos  o.qm      R1        VSSA      4     0.13  1   1
xota1.xsrc4   nmos  o.gbp     R1        VSSA      1     0.13  1   1
xota1.xsrc5   nmos  o.gbm     R1        VSSA      1     0.13  1   1
xota1.xmf     nmos  o.foot    PDAB      VSSA      16    0.13  4   1
xota1.xpd1    nmos  IBIAS     PDA       VSSA      0.5   0.13  1   1
xota1.xpd2    pmos  o.vbp     PDAB      VDDA      1     0.13  1   1
xota1.xpd8    nmos  OUTP      PDA       VSSA      0.5   0.13  1   1
xota1.xpd9    nmos  OUTN      PDA       VSSA      0.5   0.13  1   1
xota1.xchi1   nmos  GATEN     CHB       o.gp      10    0.13  2   1
xota1.xchi2   nmos  GATEP     CHB       o.gn      10    0.13  2   1
xota1.xchi3   nmos  GATEN     CH        o.gn      10    0.13  2   1
xota1.xchi4   nmos  GATEP     CH        o.gp      10    0.13  2   1
xota1.xchf1   nmos  o.xp      CHB       o.cp      20    0.13  4   1
xota1.xchf2   nmos  o.xm      CHB       o.cm      20    0.13  4   1
xota1.xchf3   nmos  o.xp      CH        o.cm      20    0.13  4   1
xota1.xchf4   nmos  o.xm      CH        o.cp      20    0.13  4   1
xota1.xcht1   pmos  o.tp      CH        o.qp      40    0.13  8   1
xota1.xcht2   pmos  o.tm      CH        o.qm      40    0.13  8   1
xota1.xcht3   pmos  o.tp      CHB       o.qm      40    0.13  8   1
xota1.xcht4   pmos  o.tm      CHB       o.qp      40    0.13  8   1
xota1.xchbn1  nmos  o.bop     CHB       o.gbp     4     0.13  1   1
xota1.xchbp1  pmos  o.bop     CH        o.gbp     40    0.13  8   1
xota1.xchbn2  nmos  o.bom     CHB       o.gbm     4     0.13  1   1
xota1.xchbp2  pmos  o.bom     CH        o.gbm     40    0.13  8   1
xota1.xchbn3  nmos  o.bop     CH        o.gbm     4     0.13  1   1
xota1.xchbp3  pmos  o.bop     CHB       o.gbm     40    0.13  8   1
xota1.xchbn4  nmos  o.bom     CH        o.gbp     4     0.13  1   1
xota1.xchbp4  pmos  o.bom     CHB       o.gbp     40    0.13  8   1
xcmfb.xs1c    nmos  c.crc     C1        VNOM      1     0.13  1   1
xcmfb.xs1pn   nmos  c.crpo    C1        VCMO      4     0.13  2   1
xcmfb.xs1pp   pmos  c.crpo    C1B       VCMO      8     0.13  2   1
xcmfb.xs1mn   nmos  c.crmo    C1        VCMO      4     0.13  2   1
xcmfb.xs1mp   pmos  c.crmo    C1B       VCMO      8     0.13  2   1
xcmfb.xs2c    nmos  c.crc     C2        CTLC      1     0.13  1   1
xcmfb.xs2pn   nmos  c.crpo    C2        OUTP      4     0.13  2   1
xcmfb.xs2pp   pmos  c.crpo    C2B       OUTP      8     0.13  2   1
xcmfb.xs2mn   nmos  c.crmo    C2        OUTN      4     0.13  2   1
xcmfb.xs2mp   pmos  c.crmo    C2B       OUTN      8     0.13  2   1
xcmfb.xsr     nmos  CTLC      R1        VNOM      3     0.13  1   1
xcmfb.xpd     nmos  CTLC      PDA       VSSA      0.5   0.13  1   1
xsfpn         nmos  BOTP      SF        INP       160   0.13  32  1
xsfpp         pmos  BOTP      SFB       INP       240   0.13  48  1
xsfnn         nmos  BOTN      SF        INN       160   0.13  32  1
xsfnp         pmos  BOTN      SFB       INN       240   0.13  48  1
xsspn         nmos  BOTP      SS        INN       160   0.13  32  1
xsspp         pmos  BOTP      SSB       INN       240   0.13  48  1
xssnn         nmos  BOTN      SS        INP       160   0.13  32  1
xssnp         pmos  BOTN      SSB       INP       240   0.13  48  1
xszn          nmos  BOTP      SZ        BOTN      40    0.13  8   1
xszp          pmos  BOTP      SZB       BOTN      80    0.13  16  1
xdpp          pmos  BOTP      DPB       REFP      20    0.13  4   1
xdpn          nmos  BOTN      DP        REFN      10    0.13  2   1
xdnp          nmos  BOTP      DN        REFN      10    0.13  2   1
xdnn          pmos  BOTN      DNB       REFP      20    0.13  4   1
xt1p          nmos  TOPP      T1        VCMI      40    0.13  8   1
xt1n          nmos  TOPN      T1        VCMI      40    0.13  8   1
xt2p          nmos  TOPP      T2        SUMP      10    0.13  2   1
xt2n          nmos  TOPN      T2        SUMN      10    0.13  2   1
xropn         nmos  OUTP      R1        VCMO      40    0.13  8   1
xropp         pmos  OUTP      R1B       VCMO      80    0.13  16  1
xronn         nmos  OUTN      R1        VCMO      40    0.13  8   1
xronp         pmos  OUTN      R1B       VCMO      80    0.13  16  1
xrsn          nmos  OUTP      R1        OUTN      20    0.13  4   1
xrsp          pmos  OUTP      R1B       OUTN      40    0.13  8   1
xrip          nmos  SUMP      R1        VCMI      20    0.13  4   1
xrin          nmos  SUMN      R1        VCMI      20    0.13  4   1
"""

# Resistors: name, ends, width, length
RESISTORS = """
xota1.xrp     VDDA      o.spc     0.5   135
xota1.xrx     o.vrefx   VSSA      0.5   69
xota1.xrnom   VNOM      o.rnom    0.5   7.3
"""

# Capacitors: name, top plate, bottom plate, side of one unit, units
CAPACITORS = """
xcsp          TOPP      BOTP      22.36   2
xcsn          TOPN      BOTN      22.36   2
xcip          SUMP      OUTP      22.36   6
xcin          SUMN      OUTN      22.36   6
xclp          OUTP      VSSA      18.26   1
xcln          OUTN      VSSA      18.26   1
xcmfb.xccp    CTLC      OUTP      11.5    1
xcmfb.xccm    CTLC      OUTN      11.5    1
xcmfb.xcrp    c.crc     c.crpo    3.65    1
xcmfb.xcrm    c.crc     c.crmo    3.65    1
"""

# Common-centroid array of Cs and Ci
# Each letter is one unit: A and B are Cs, C and D are Ci, of the positive and negative side.
# A ring of dummy strips DUMMY um wide, both plates on VSSA, gives every unit the same
# neighbourhood.
DUMMY = 5.0
CAP_ARRAY = ["DCDC", "CABD", "DBAC", "CDCD"]
CAP_GROUPS = {"A": "xcsp", "B": "xcsn", "C": "xcip", "D": "xcin"}

# Rows from bottom to top
# A name stands for all units of a device; name:k for its k-th unit, which lets a row
# interleave matched units. A row that fits joins the row of its kind below it, and a long
# one wraps at ROW_LIMIT. A device that no row names gets a row of its own, so a new
# device needs only its line in the table. The array rows count up from the bottom dummy line.
ROWS = [
    ("resistors", ["xota1.xrp"]),
    ("resistors", ["xota1.xrx", "xota1.xrnom"]),
    ("nmos", ["xota1.xmn0", "xota1.xmn1", "xota1.xmn2", "xota1.xmbnap", "xota1.xmbnbp",
              "xota1.xmbnam", "xota1.xmbnbm", "xota1.xmrn", "xota1.xmncb", "xota1.xmf",
              "xota1.xpd1"]),
    ("nmos", ["xota1.xmsp:0", "xota1.xmsm:0", "xota1.xmsm:1", "xota1.xmsp:1"]),
    ("nmos", ["xota1.xchi1", "xota1.xchi4", "xota1.xchf1", "xota1.xchf4", "xota1.xchf2",
              "xota1.xchf3", "xota1.xchi2", "xota1.xchi3"]),
    ("nmos", ["xota1.xmbcap", "xota1.xmbcbp", "xota1.xmcp:0", "xota1.xmcm:0", "xota1.xmcm:1",
              "xota1.xmcp:1", "xota1.xmbcbm", "xota1.xmbcam", "xota1.xsrc4", "xota1.xsrc5",
              "xota1.xpd8", "xota1.xpd9", "xota1.xsrq1", "xota1.xsrq2", "xota1.xchbn1",
              "xota1.xchbn4", "xota1.xchbn2", "xota1.xchbn3"]),
    ("pmos", ["xota1.xmbap", "xota1.xmbbp", "xota1.xmpcp:0", "xota1.xmpcm:0", "xota1.xmpcm:1",
              "xota1.xmpcp:1", "xota1.xmbbm", "xota1.xmbam", "xota1.xmpcd", "xota1.xpd2"]),
    ("pmos", ["xota1.xcht1", "xota1.xcht4", "xota1.xcht2", "xota1.xcht3", "xota1.xchbp1",
              "xota1.xchbp4", "xota1.xchbp2", "xota1.xchbp3"]),
    ("pmos", ["xota1.xmtp:0", "xota1.xmtm:0", "xota1.xmtm:1", "xota1.xmtp:1", "xota1.xmbtp",
              "xota1.xmbtm", "xota1.xmbpap", "xota1.xmbpbp", "xota1.xmbpam", "xota1.xmbpbm"]),
    ("pmos", ["xota1.xmt:0", "xota1.xmip:0", "xota1.xmin:0", "xota1.xmin:1", "xota1.xmip:1",
              "xota1.xmin:2", "xota1.xmip:2", "xota1.xmip:3", "xota1.xmin:3", "xota1.xmt:1",
              "xota1.xmp0", "xota1.xmp1", "xota1.xmrt", "xota1.xmp2"]),
    ("pmos", ["xsfpp", "xsfnp", "xsspp", "xssnp", "xszp", "xdpp", "xdnn", "xropp",
              "xronp", "xrsp", "xcmfb.xs1pp", "xcmfb.xs1mp", "xcmfb.xs2pp", "xcmfb.xs2mp"]),
    ("nmos", ["xsfpn", "xsfnn", "xsspn", "xssnn", "xszn", "xdpn", "xdnp", "xropn",
              "xronn", "xrsn", "xcmfb.xs1c", "xcmfb.xs1pn", "xcmfb.xs1mn", "xcmfb.xs2c",
              "xcmfb.xs2pn", "xcmfb.xs2mn", "xcmfb.xsr", "xcmfb.xpd"]),
    ("nmos", ["xt1p", "xt2p", "xt2n", "xt1n", "xrip", "xrin"]),
    ("caps", ["xclp", "xcmfb.xccp", "xcmfb.xcrp", "xcmfb.xcrm", "xcmfb.xccm", "xcln"]),
    ("array", [0]),
    ("array", [1]),
    ("array", [2]),
    ("array", [3]),
    ("array", [4]),
    ("array", [5]),
]

SUPPLIES = ("VDDA", "VSSA")

# Nets that carry the integrator's charge, and the switch phases that must not run beside them
# An edge coupled into one side only is a charge of one sign every clock, which the premodulator
# does not cancel: C2B beside OUTP's spine put 11.8 fF on OUTP and 0.2 fF on OUTN.
QUIET = {"SUMP", "SUMN", "GATEP", "GATEN", "OUTP", "OUTN", "TOPP", "TOPN", "BOTP", "BOTN",
         "REFP", "REFN", "o.gp", "o.gn", "o.xp", "o.xm", "o.cp", "o.cm", "o.qp", "o.qm", "o.tp",
         "o.tm", "o.gbp", "o.gbm", "o.bop", "o.bom", "o.dbp", "o.dbm"}
PHASES = {"T1", "T1B", "SF", "SFB", "SS", "SSB", "SZ", "SZB", "T2", "T2B", "DP", "DPB", "DN",
          "DNB", "R1", "R1B", "C1", "C1B", "C2", "C2B", "CH", "CHB"}

# Layers
L = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "NWell": (31, 0),
}
PIN = {"Metal3": (30, 2), "Metal4": (50, 2)}
TEXT = {"Metal3": (30, 25), "Metal4": (50, 25)}

# Wiring dimensions in um
# KEEP is the least distance between the centres of a quiet spine and a phase spine, and the
# least gap between the spans of a quiet track and a phase track on neighbouring lines.
STUB = 0.22
TRACK = 0.22
SPINE = 0.30
POWER = 0.60
GAP = 0.30
TILE_GAP = 0.80
TAP_EVERY = 15.0
ROW_LIMIT = 140.0
CHANNEL_MARGIN = 0.50
KEEP = 3.0


def grid(value):
    return round(value / 0.005) * 0.005


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {}

    def layer(self, spec):
        if spec not in self.index:
            self.index[spec] = self.layout.layer(spec[0], spec[1])
        return self.index[spec]

    def box(self, name, x0, y0, x1, y1, spec=None):
        spec = spec or L[name]
        box = db.DBox(grid(min(x0, x1)), grid(min(y0, y1)), grid(max(x0, x1)), grid(max(y0, y1)))
        self.cell.shapes(self.layer(spec)).insert(box)

    def centred(self, name, x, y, width, height):
        x, y = grid(x), grid(y)
        self.box(name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def via(self, name, x, y):
        self.centred(name, x, y, 0.19, 0.19)

    def label(self, metal, text, x0, y0, x1, y1):
        self.box(metal, x0, y0, x1, y1, PIN[metal])
        self.cell.shapes(self.layer(TEXT[metal])).insert(
            db.DText(text, db.DTrans(db.DVector(grid((x0 + x1) / 2), grid((y0 + y1) / 2)))))


def load_library():
    if db.Library.library_by_name("SG13_dev") is None:
        base = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
        sys.path.append(base)
        sys.path.append(os.path.join(base, "pycell4klayout-api", "source", "python"))
        import sg13g2_pycell_lib  # noqa: F401
    if db.Library.library_by_name("SG13_dev") is None:
        raise SystemExit("layout: the kit's PCell library SG13_dev is not available")


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


# Netlist check
def read_subckts():
    subckts = {}
    for name, path in NETLISTS.items():
        lines = []
        for raw in open(os.path.join(ROOT, path)):
            raw = raw.split("$")[0].rstrip()
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            elif raw and not raw.startswith("*"):
                lines.append(raw)
        ports, body, params = None, [], {}
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt" and words[1] == name:
                ports = [w for w in words[2:] if "=" not in w and w != "params:"]
                params = dict(w.split("=") for w in words[2:] if "=" in w)
            elif words[0].lower() == ".ends":
                break
            elif ports is not None:
                body.append(words)
        subckts[name] = (ports, body, params)
    return subckts


def flatten(subckts, name, prefix, mapping, out):
    ports, body, params = subckts[name]
    local = {"integ1": "", "ota1": "o.", "cmfb": "c."}[name]

    def net(n):
        return mapping.get(n, local + n)

    for words in body:
        args = [w for w in words[1:] if "=" not in w]
        values = dict(params)
        values.update(dict(w.split("=") for w in words[1:] if "=" in w))
        model = args[-1]
        if model in subckts:
            inner = dict(zip(subckts[model][0], [net(a) for a in args[:-1]]))
            flatten(subckts, model, prefix + words[0] + ".", inner, out)
            continue
        size = {k: number(v.strip("{}")) if not v.startswith("{") else
                number(values.get(v.strip("{}"), "0")) for k, v in values.items()
                if k in ("w", "l", "ng")}
        out[prefix + words[0]] = (model, [net(a) for a in args[:-1]], size)


def check_netlist(mos, resistors, capacitors):
    subckts = read_subckts()
    flat = {}
    flatten(subckts, "integ1", "", {}, flat)
    problems = []
    drawn = set()
    for name, d in mos.items():
        drawn.add(name)
        kind = "sg13_lv_" + d["kind"]
        want = (kind, [d["d"], d["g"], d["s"]], {"w": d["w"] * 1e-6, "l": d["l"] * 1e-6, "ng": d["ng"]})
        have = flat.get(name)
        if have is None:
            problems.append(f"{name} is not in the netlist")
            continue
        if have[0] != kind or have[1][:3] != want[1]:
            problems.append(f"{name}: table {kind} {want[1]}, netlist {have[0]} {have[1][:3]}")
        for key in ("w", "l", "ng"):
            if not math.isclose(have[2].get(key, 1.0), want[2][key], rel_tol=1e-3):
                problems.append(f"{name}: {key} is {want[2][key]:g} in the table, "
                                f"{have[2].get(key, 1.0):g} in the netlist")
    for name, r in resistors.items():
        drawn.add(name)
        have = flat.get(name)
        if have is None or have[1][:2] != [r["a"], r["b"]]:
            problems.append(f"{name}: resistor differs from the netlist")
        elif not (math.isclose(have[2]["l"], r["l"] * 1e-6, rel_tol=1e-3)
                  and math.isclose(have[2]["w"], r["w"] * 1e-6, rel_tol=1e-3)):
            problems.append(f"{name}: resistor size differs from the netlist")
    for name, c in capacitors.items():
        drawn.add(name)
        have = flat.get(name)
        area = c["side"] ** 2 * c["units"] * 1e-12
        if have is None or have[1][:2] != [c["top"], c["bottom"]]:
            problems.append(f"{name}: capacitor differs from the netlist")
        elif not math.isclose(have[2]["w"] * have[2]["l"], area, rel_tol=0.01):
            problems.append(f"{name}: {area * 1e12:.1f} um2 drawn, "
                            f"{have[2]['w'] * have[2]['l'] * 1e12:.1f} um2 in the netlist")
    for name, (model, nets, size) in flat.items():
        if name not in drawn:
            problems.append(f"{name} ({model}) is in the netlist but not in the table")
    return problems, subckts["integ1"][0]


# Tables
def read_tables():
    mos, resistors, capacitors = {}, {}, {}
    for line in DEVICES.strip().splitlines():
        name, kind, d, g, s, w, l, ng, units = line.split()
        mos[name] = {"kind": kind, "d": d, "g": g, "s": s, "w": float(w), "l": float(l),
                     "ng": int(ng), "units": int(units)}
    for line in RESISTORS.strip().splitlines():
        name, a, b, w, l = line.split()
        resistors[name] = {"a": a, "b": b, "w": float(w), "l": float(l)}
    for line in CAPACITORS.strip().splitlines():
        name, top, bottom, side, units = line.split()
        capacitors[name] = {"top": top, "bottom": bottom, "side": float(side), "units": int(units)}
    return mos, resistors, capacitors


class Tile:
    """One placed piece: its own shapes, drawn at an offset, and its terminals."""

    def __init__(self):
        self.pcell = None
        self.trans = db.DTrans()
        self.boxes = []
        self.down = []
        self.up = []
        self.nwell = False
        self.x0 = self.x1 = self.y0 = self.y1 = 0.0

    def add(self, name, x0, y0, x1, y1):
        self.boxes.append((name, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def centred(self, name, x, y, width, height):
        x, y = grid(x), grid(y)
        self.add(name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def extent(self, layout):
        boxes = [db.DBox(b[1], b[2], b[3], b[4]) for b in self.boxes]
        if self.pcell is not None:
            boxes.append(self.pcell.dbbox().transformed(self.trans))
        whole = boxes[0]
        for b in boxes[1:]:
            whole = whole + b
        self.x0, self.y0, self.x1, self.y1 = whole.left, whole.bottom, whole.right, whole.top


def pcell_boxes(cell, layout, spec):
    index = layout.find_layer(spec[0], spec[1])
    if index is None:
        return []
    found = {}
    for shape in cell.shapes(index).each():
        if shape.is_box() or shape.is_polygon():
            b = shape.dbbox()
            found[(round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3))] = b
    return sorted(found.values(), key=lambda b: (b.left, b.bottom))


def mos_tile(layout, d, unit_w, ng):
    tile = Tile()
    tile.pcell = layout.create_cell(d["kind"], "SG13_dev", {
        "w": f"{unit_w:.4g}u", "l": f"{d['l']:.4g}u", "ng": str(ng)})
    finger = max(b.height() for b in pcell_boxes(tile.pcell, layout, L["Activ"]))
    strips = [b for b in pcell_boxes(tile.pcell, layout, L["Metal1"])
              if math.isclose(b.height(), finger, abs_tol=0.01)]
    xs = sorted({round(b.center().x, 3) for b in strips})
    gates = pcell_boxes(tile.pcell, layout, L["GatPoly"])
    gx0 = min(b.left for b in gates)
    gx1 = max(b.right for b in gates)
    gc = (gx0 + gx1) / 2

    # Tie the gates above the channel
    bar0, bar1 = min(gx0, gc - 0.25), max(gx1, gc + 0.25)
    tile.add("GatPoly", bar0, finger + 0.18, bar1, finger + 0.60)
    tile.add("Metal1", bar0, finger + 0.29, bar1, finger + 0.55)
    count = max(1, int((bar1 - bar0 - 0.30) / 0.40) + 1)
    start = (bar0 + bar1) / 2 - (count - 1) * 0.20
    for k in range(count):
        tile.centred("Cont", start + 0.40 * k, finger + 0.42, 0.16, 0.16)
    tile.up.append((d["g"], gc, finger + 0.42))
    tile.centred("Via1", gc, finger + 0.42, 0.19, 0.19)
    tile.centred("Metal2", gc, finger + 0.42, STUB, 0.30)

    # Join the sources below the channel
    sources = xs[0::2]
    drains = xs[1::2]
    for x in sources:
        tile.add("Metal1", x - 0.08, -0.40, x + 0.08, 0.0)
    tile.add("Metal1", sources[0] - 0.08, -0.66, sources[-1] + 0.08, -0.40)
    tile.centred("Metal1", sources[0], -0.53, 0.21, 0.29)
    tile.centred("Via1", sources[0], -0.53, 0.19, 0.19)
    tile.centred("Metal2", sources[0], -0.53, STUB, 0.30)
    tile.down.append((d["s"], sources[0], -0.53))

    # Join the drains across the middle
    for x in drains:
        tile.centred("Metal1", x, finger / 2, 0.21, 0.29)
        tile.centred("Via1", x, finger / 2, 0.19, 0.19)
    tile.add("Metal2", drains[0] - 0.15, finger / 2 - 0.15, drains[-1] + 0.15, finger / 2 + 0.15)
    tile.down.append((d["d"], drains[0], finger / 2))
    if d["kind"] == "pmos":
        tile.add("pSD", gx0 - 0.70, -0.30, gx1 + 0.70, finger + 0.90)
        tile.nwell = True
    tile.extent(layout)
    return tile


def tap_tile(kind, height):
    tile = Tile()
    height = max(height, 1.0)
    tile.add("Activ", 0.0, 0.0, 0.50, height)
    tile.add("Metal1", 0.09, 0.0, 0.41, height)
    count = int((height - 0.30) / 0.36) + 1
    for k in range(count):
        tile.centred("Cont", 0.25, 0.15 + 0.08 + 0.36 * k, 0.16, 0.16)
    tile.centred("Via1", 0.25, 0.25, 0.19, 0.19)
    tile.centred("Metal2", 0.25, 0.25, STUB, 0.30)
    if kind == "nmos":
        tile.add("pSD", -0.10, -0.10, 0.60, height + 0.10)
        tile.down.append(("VSSA", 0.25, 0.25))
    else:
        tile.nwell = True
        tile.down.append(("VDDA", 0.25, 0.25))
    tile.x0, tile.y0, tile.x1, tile.y1 = -0.10, -0.10, 0.60, height + 0.10
    return tile


def resistor_tile(layout, r):
    tile = Tile()
    tile.pcell = layout.create_cell("rppd", "SG13_dev", {
        "w": f"{r['w']:.4g}u", "l": f"{r['l']:.4g}u", "b": "0"})
    heads = pcell_boxes(tile.pcell, layout, L["Metal1"])
    # Lay the body along x so that a long resistor makes a long row rather than a tall one.
    tile.trans = db.DTrans(db.DTrans.R270)
    ends = sorted((b.transformed(tile.trans) for b in heads), key=lambda b: b.center().x)
    for net, head in zip((r["a"], r["b"]), (ends[0], ends[-1])):
        c = head.center()
        tile.centred("Via1", c.x, c.y, 0.19, 0.19)
        tile.centred("Metal2", c.x, c.y, STUB, 0.30)
        tile.down.append((net, c.x, c.y))
    tile.extent(layout)
    return tile


def cap_tile(layout, width, height, top, bottom):
    tile = Tile()
    tile.pcell = layout.create_cell("cmim", "SG13_dev", {"w": f"{width:.4g}u", "l": f"{height:.4g}u"})
    xb, xt = (1.0, 4.0) if width >= 6.0 else (width / 2 - 1.2, width / 2)

    # Bring the bottom plate down a stack
    tile.add("Metal5", xb - 0.30, -2.70, xb + 0.30, -0.30)
    for name in ("Via4", "Via3", "Via2"):
        tile.centred(name, xb, -2.30, 0.19, 0.19)
    for name in ("Metal4", "Metal3"):
        tile.centred(name, xb, -2.30, 0.40, 0.40)
    tile.centred("Metal2", xb, -2.30, STUB, 0.30)
    tile.down.append((bottom, xb, -2.30))

    # Bring the top plate out through a tab
    # The kit's plate sits inside the MIM on larger units, so the tab reaches 1.5 um in.
    tile.add("TopMetal1", xt - 0.82, -2.90, xt + 0.82, 1.50)
    tile.centred("TopVia1", xt, -2.10, 0.42, 0.42)
    tile.centred("Metal5", xt, -2.10, 0.62, 0.62)
    tile.centred("Via4", xt, -2.10, 0.19, 0.19)
    tile.centred("Metal4", xt, -2.10, 0.40, 0.40)
    tile.centred("Via3", xt, -2.10, 0.19, 0.19)
    tile.centred("Metal3", xt, -2.10, 0.40, 0.40)
    tile.centred("Via2", xt, -2.10, 0.19, 0.19)
    tile.centred("Metal2", xt, -2.10, STUB, 0.30)
    tile.down.append((top, xt, -2.10))
    tile.blocks = [(xb - 0.20, xb + 0.20), (xt - 0.20, xt + 0.20)]
    tile.extent(layout)
    return tile


# Placement
def plan_rows(mos, resistors, capacitors):
    tables = {"nmos": mos, "pmos": mos, "resistors": resistors, "caps": capacitors}
    plan, placed = [], set()
    for kind, members in ROWS:
        if kind != "array":
            unknown = [m for m in members if m.partition(":")[0] not in tables[kind]]
            for m in unknown:
                print(f"layout: row member {m} is in no table and is left out")
            members = [m for m in members if m not in unknown]
            placed |= {m.partition(":")[0] for m in members}
        plan.append((kind, members))

    # Give devices that no row names rows of their own below the capacitors
    extra = {
        "nmos": [n for n, d in mos.items() if d["kind"] == "nmos" and n not in placed],
        "pmos": [n for n, d in mos.items() if d["kind"] == "pmos" and n not in placed],
        "resistors": [n for n in resistors if n not in placed],
        "caps": [n for n in capacitors if n not in placed and n not in CAP_GROUPS.values()],
    }
    last = max(k for k, (kind, members) in enumerate(plan) if kind in ("nmos", "pmos"))
    for kind, members in extra.items():
        if members:
            print(f"layout: no row names {', '.join(members)}, placed in a row of their own")
            last += 1
            plan.insert(last, (kind, members))
    return plan


def build_rows(layout, mos, resistors, capacitors):
    rows = []
    for kind, members in plan_rows(mos, resistors, capacitors):
        tiles = []
        if kind in ("nmos", "pmos"):
            names = []
            for member in members:
                base, _, unit = member.partition(":")
                d = mos[base]
                units = [int(unit)] if unit else range(d["units"])
                for k in units:
                    names.append((base, d, k))
            for base, d, k in names:
                if d["ng"] % d["units"]:
                    raise SystemExit(f"layout: {base} has {d['ng']} fingers for {d['units']} units")
                tiles.append(mos_tile(layout, d, d["w"] / d["units"], d["ng"] // d["units"]))
        elif kind == "resistors":
            tiles = [resistor_tile(layout, resistors[m]) for m in members]
        elif kind == "caps":
            for m in members:
                c = capacitors[m]
                for _ in range(c["units"]):
                    tiles.append(cap_tile(layout, c["side"], c["side"], c["top"], c["bottom"]))
        else:
            line = members[0]
            side = capacitors["xcsp"]["side"]
            if 1 <= line <= len(CAP_ARRAY):
                tiles.append(cap_tile(layout, DUMMY, side, "VSSA", "VSSA"))
                for letter in CAP_ARRAY[len(CAP_ARRAY) - line]:
                    c = capacitors[CAP_GROUPS[letter]]
                    tiles.append(cap_tile(layout, side, side, c["top"], c["bottom"]))
                tiles.append(cap_tile(layout, DUMMY, side, "VSSA", "VSSA"))
            else:
                # A dummy strip spans the whole line, the side strips and their gaps included.
                units = len(CAP_ARRAY[0])
                span = units * (side + 1.2 + TILE_GAP) + 2 * (DUMMY + 1.2 + TILE_GAP) - TILE_GAP - 1.2
                tiles.append(cap_tile(layout, span, DUMMY, "VSSA", "VSSA"))
        if kind not in ("nmos", "pmos"):
            rows.append((kind, tiles))
            continue

        # Fill the last row of this kind, then wrap into new ones
        line, width = [], 0.0
        if rows and rows[-1][0] == kind:
            line = rows.pop()[1]
            width = sum(t.x1 - t.x0 + TILE_GAP for t in line)
            if width + sum(t.x1 - t.x0 + TILE_GAP for t in tiles) > ROW_LIMIT:
                rows.append((kind, line))
                line, width = [], 0.0
        for tile in tiles:
            size = tile.x1 - tile.x0 + TILE_GAP
            if line and width + size > ROW_LIMIT:
                rows.append((kind, line))
                line, width = [], 0.0
            line.append(tile)
            width += size
        rows.append((kind, line))
    return rows


def place_row(kind, tiles):
    """Return the placed tiles with their offsets, taps added every TAP_EVERY um."""
    placed = []
    x = 0.0
    height = max([t.y1 for t in tiles] + [1.0]) if kind in ("nmos", "pmos") else 0.0
    last_tap = None
    for tile in tiles:
        if kind in ("nmos", "pmos") and (last_tap is None or x + (tile.x1 - tile.x0) - last_tap > TAP_EVERY):
            tap = tap_tile(kind, min(height, 4.0))
            placed.append((tap, grid(x - tap.x0)))
            last_tap = x
            x += tap.x1 - tap.x0 + TILE_GAP
        placed.append((tile, grid(x - tile.x0)))
        x += tile.x1 - tile.x0 + TILE_GAP
    if kind in ("nmos", "pmos"):
        tap = tap_tile(kind, min(height, 4.0))
        placed.append((tap, grid(x - tap.x0)))
    return placed


def apart(a, b):
    """True if a quiet net and a switch phase must not lie side by side."""
    return (a in QUIET and b in PHASES) or (a in PHASES and b in QUIET)


def pack(segments):
    """Left-edge packing of (net, x0, x1) into lines; returns net -> line index.

    A quiet net and a switch phase never take neighbouring lines where their spans come within KEEP.
    """
    lines, held, where = [], [], {}
    segments = [s for s in segments if s[0] in SUPPLIES] + [s for s in segments if s[0] not in SUPPLIES]

    def beside(k, net, x0, x1):
        return any(apart(net, n) and a < x1 + KEEP and b > x0 - KEEP
                   for j in (k - 1, k + 1) if 0 <= j < len(held) for n, a, b in held[j])

    for net, x0, x1 in sorted(segments, key=lambda s: s[1]):
        width = POWER if net in SUPPLIES else TRACK
        for k, end in enumerate(lines):
            if end + GAP + width < x0 and not beside(k, net, x0, x1):
                lines[k] = x1 + width
                held[k].append((net, x0, x1))
                where[net] = k
                break
        else:
            k = len(lines)
            if beside(k, net, x0, x1):
                # leave an empty line between them
                lines.append(-1e9)
                held.append([])
                k += 1
            lines.append(x1 + width)
            held.append([(net, x0, x1)])
            where[net] = k
    return where, len(lines)


def main():
    load_library()
    mos, resistors, capacitors = read_tables()
    problems, ports = check_netlist(mos, resistors, capacitors)
    print(f"layout: device table checked against the netlist, {len(problems)} differences")
    for p in problems:
        print("layout:   " + p)

    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("integ1")
    canvas = Canvas(layout, top)

    # Place every row, centred on the widest
    rows = [(kind, place_row(kind, tiles)) for kind, tiles in build_rows(layout, mos, resistors, capacitors)]
    widths = [max(dx + t.x1 for t, dx in placed) for kind, placed in rows]
    rows = [(kind, [(t, grid(dx + (max(widths) - width) / 2)) for t, dx in placed])
            for (kind, placed), width in zip(rows, widths)]
    print(f"layout: {sum(len(r[1]) for r in rows)} tiles in {len(rows)} rows")

    # Gather terminals per channel
    # Channel 2r lies below row r and takes its down stubs, channel 2r + 1 above it takes the up stubs.
    terminals = {}
    for r, (kind, placed) in enumerate(rows):
        for tile, dx in placed:
            for net, x, y in tile.down:
                terminals.setdefault(net, []).append((2 * r, x + dx, y, r))
            for net, x, y in tile.up:
                terminals.setdefault(net, []).append((2 * r + 1, x + dx, y, r))
    for port in ports:
        terminals.setdefault(port, [])

    # Choose spine columns
    blocks = []
    for r, (kind, placed) in enumerate(rows):
        for tile, dx in placed:
            for b0, b1 in getattr(tile, "blocks", []):
                blocks.append((r, b0 + dx, b1 + dx))
    spines = {}
    taken = []
    order = sorted(terminals, key=lambda n: (n not in SUPPLIES, -len({t[0] for t in terminals[n]})))
    for net in order:
        channels = sorted({t[0] for t in terminals[net]})
        if net not in ports and len(channels) < 2:
            continue
        low = -1 if net in ports else channels[0]
        high = channels[-1] if channels else -1
        width = POWER if net in SUPPLIES else SPINE
        xs = [t[1] for t in terminals[net]]
        want = grid(sum(xs) / len(xs)) if xs else grid(max(widths) / 2)
        step = 0.05
        for k in range(0, 100000):
            x = want + (k // 2 + 1) * step * (1 if k % 2 else -1) if k else want
            x0, x1 = x - width / 2 - GAP - 0.15, x + width / 2 + GAP + 0.15
            clash = any(a < x1 and b > x0 and lo <= high and hi >= low for a, b, lo, hi in taken)
            clash = clash or any(apart(net, other) and abs(sx - x) < KEEP and sl <= high and sh >= low
                                 for other, (sx, sl, sh, sw) in spines.items())
            clash = clash or any(a < x1 and b > x0 and low <= 2 * r and high >= 2 * r + 1 for r, a, b in blocks)
            if not clash:
                break
        taken.append((x - width / 2, x + width / 2, low, high))
        spines[net] = (x, low, high, width)

    # Pack the tracks of every channel
    count = 2 * len(rows)
    lanes = []
    for c in range(count):
        segments = []
        for net, items in terminals.items():
            xs = [t[1] for t in items if t[0] == c]
            if not xs:
                continue
            if net in spines and spines[net][1] <= c <= spines[net][2]:
                xs.append(spines[net][0])
            if len(xs) < 2 and net not in spines:
                xs.append(xs[0])
            segments.append((net, min(xs) - 0.3, max(xs) + 0.3))
        where, lines = pack(segments)
        lanes.append((segments, where, lines))

    # Stack channels and rows upwards
    y = 1.0
    channel_y = {}
    row_y = {}

    def stack(c, y):
        segments, where, lines = lanes[c]
        if not lines:
            return y
        widths = [TRACK] * lines
        for net, k in where.items():
            if net in SUPPLIES:
                widths[k] = POWER
        centres = []
        edge = y + CHANNEL_MARGIN - GAP
        for width in widths:
            centres.append(grid(edge + GAP + width / 2))
            edge = centres[-1] + width / 2
        channel_y[c] = {net: centres[k] for net, k in where.items()}
        return edge + CHANNEL_MARGIN

    for r, (kind, placed) in enumerate(rows):
        y = stack(2 * r, y)
        row_y[r] = grid(y + CHANNEL_MARGIN - min(t.y0 for t, dx in placed))
        y = row_y[r] + max(t.y1 for t, dx in placed) + CHANNEL_MARGIN
        y = stack(2 * r + 1, y)

    # Draw the tiles
    for r, (kind, placed) in enumerate(rows):
        oy = row_y[r]
        well = None
        for tile, dx in placed:
            if tile.pcell is not None:
                index = tile.pcell.cell_index()
                trans = db.DCplxTrans(db.DVector(dx, oy)) * db.DCplxTrans(tile.trans)
                top.insert(db.DCellInstArray(index, trans))
            for name, x0, y0, x1, y1 in tile.boxes:
                canvas.box(name, x0 + dx, y0 + oy, x1 + dx, y1 + oy)
            if tile.nwell:
                box = db.DBox(tile.x0 + dx - 0.40, tile.y0 + oy - 0.40, tile.x1 + dx + 0.40, tile.y1 + oy + 0.40)
                well = box if well is None else well + box
        if well is not None:
            canvas.box("NWell", well.left, well.bottom, well.right, well.top)

    # Draw stubs to the tracks
    for net, items in terminals.items():
        for c, x, ylocal, r in items:
            ty = channel_y[c][net]
            y0 = ylocal + row_y[r]
            canvas.box("Metal2", x - STUB / 2, min(y0, ty) - 0.15, x + STUB / 2, max(y0, ty) + 0.15)
            canvas.via("Via2", x, ty)

    # Draw the tracks
    for c, (segments, where, lines) in enumerate(lanes):
        for net, x0, x1 in segments:
            width = POWER if net in SUPPLIES else TRACK
            ty = channel_y[c][net]
            canvas.box("Metal3", x0 - 0.05, ty - width / 2, x1 + 0.05, ty + width / 2)

    # Draw the spines and their pins
    for net, (x, low, high, width) in spines.items():
        ys = [channel_y[c][net] for c in range(max(low, 0), high + 1) if net in channel_y.get(c, {})]
        y0 = 0.0 if low < 0 else min(ys)
        y1 = max(ys) if ys else 2.0
        canvas.box("Metal4", x - width / 2, y0 - 0.15, x + width / 2, y1 + 0.15)
        for ty in ys:
            canvas.via("Via3", x, ty)
            canvas.box("Metal3", x - 0.25, ty - TRACK / 2, x + 0.25, ty + TRACK / 2)
        if net in ports:
            canvas.label("Metal4", net, x - width / 2, y0, x + width / 2, y0 + 0.8)

    bbox = top.dbbox()
    print(f"layout: integ1 is {bbox.width():.1f} um by {bbox.height():.1f} um")
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_libname = "integ1 generated by layout/integ1.py"
    layout.write(OUTPUT, options)
    print(f"layout: wrote {os.path.relpath(OUTPUT, ROOT)}")


main()
