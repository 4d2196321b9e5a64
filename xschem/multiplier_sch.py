#!/usr/bin/env python3
# Multiplier schematic writer
import sys

# Device sizes, repeated at the top of layout/multiplier.tcl
P = dict(
    wn=5.25, ln=6, ngn=2, wp=9.3, lp=5.4, ngp=2,  # input and cell devices, split in two fingers
    wr=2, lr=52.5, segments=2,                    # load, in series segments
    wt=5, lt=0.5, ngt=20, wd=5, ngd=1,          # tail and its diode finger
    wi=10, li=1, ngi=1, skew=4,                            # regulator pair
    wm=1, lm=1, mir=4,                            # nmos mirror finger, ratio
    wbias=2, lbias=2, ngbias=4, ngtp=1,           # IB diode and pair tails
    cc_w=70, cc_l=70, rz_l=12,                             # compensation cap (um)
)

# kit figures and the beta per square that the notes assume
RPPD_SHEET = 260          # Ohm per square
CMIM_AREA = 1.5           # fF/um2
CMIM_PERIMETER = 0.19     # fF/um
KP_N = 51.4               # hv nmos beta per square at 27 C, uA/V2
KP_P = 11.6               # hv pmos beta per square at 27 C, uA/V2
IB_UA = 10                # current drawn out of IB
OUT = sys.argv[1]

lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
         "T {Typed out by multiplier_sch.py. Edit that script, not this file.} -600 -1000 0 0 0.3 0.3 {}"]
count = {"l": 0}


def lab(x, y, net, right=True):
    count["l"] += 1
    flip = 1 if right else 0
    lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{count['l']} lab={net}}}")


def text(x, y, s, size=0.2):
    lines.append(f"T {{{s}}} {x} {y} 0 0 {size} {size} {{}}")


def mos(kind, name, x, y, d, g, s, b, w, l, ng, note):
    sym = "sg13_hv_nmos" if kind == "n" else "sg13_hv_pmos"
    lines.append(f"C {{sg13g2_pr/{sym}.sym}} {x} {y} 0 0 {{name={name} l={l}u w={w}u ng={ng} m=1 model={sym} spiceprefix=X}}")
    dy = -30 if kind == "n" else 30
    lab(x + 20, y + dy, d)
    lab(x - 20, y, g, right=False)
    lab(x + 20, y - dy, s)
    lab(x + 20, y, b)
    text(x + 70, y - 10, note)


def two_pin(sym, name, x, y, top, bottom, props, note):
    lines.append(f"C {{{sym}}} {x} {y} 0 0 {{name={name} {props}}}")
    lab(x, y - 30, top)
    lab(x, y + 30, bottom)
    text(x + 40, y - 10, note)


# ports, in subckt order
ports = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "XP"), ("ipin", "XN"), ("ipin", "YP"),
         ("ipin", "YN"), ("opin", "OP"), ("opin", "ON"), ("ipin", "VDA"), ("iopin", "IB")]
for index, (kind, net) in enumerate(ports):
    lines.append(f"C {{{kind}.sym}} -600 {-900 + 40 * index} 0 0 {{name=p{index + 1} lab={net}}}")

p = P
nmos_in = dict(w=p["wn"], l=p["ln"], ng=p["ngn"])
pmos_cell = dict(w=p["wp"], l=p["lp"], ng=p["ngp"])
tail = dict(w=p["wt"] * p["ngt"], l=p["lt"], ng=p["ngt"])
beta_n = KP_N * p["wn"] / p["ln"]
beta_p = KP_P * p["wp"] / p["lp"]

# square-rooting cores
cores = [
    # name, x, nmos (name, gate, drain), cells
    ("first core", 0,
     [("M1", "XP", "DA"), ("M2", "XN", "DB")],
     [("SA", "TA", "M9", [("M3", "YP", "DA"), ("M4", "YN", "OP"), ("M5", "YP", "ON")]),
      ("SB", "TB", "M10", [("M6", "YP", "DB"), ("M7", "YN", "ON"), ("M8", "YP", "OP")])]),
    ("second core", 1500,
     [("M11", "XN", "DC"), ("M12", "XP", "DD")],
     [("SC", "TC", "M19", [("M13", "YN", "DC"), ("M14", "YP", "OP"), ("M15", "YN", "ON")]),
      ("SD", "TD", "M20", [("M16", "YN", "DD"), ("M17", "YP", "ON"), ("M18", "YN", "OP")])]),
]
cell_notes = {
    0: f"betap {beta_p:.0f} uA/V2 per core, W*L {p['wp'] * p['lp']:.0f} um2 for offset",
    1: "equal to the input device of its cell",
    2: "equal to the input device of its cell",
}
for title, x0, inputs, cells in cores:
    text(x0, -750, title, 0.3)
    for column, (cell_source, gate, tail_name, devices) in enumerate(cells):
        cx = x0 + column * 700
        mos("p", tail_name, cx, -500, cell_source, gate, "VDD", "VDD", tail["w"], tail["l"], tail["ng"],
            "Vov under 0.2 V at the cold peak current")
        for row, (name, ygate, drain) in enumerate(devices):
            mos("p", name, cx, -300 + row * 150, drain, ygate, cell_source, cell_source,
                pmos_cell["w"], pmos_cell["l"], pmos_cell["ng"],
                cell_notes[row])
    for column, (name, gate, drain) in enumerate(inputs):
        mos("n", name, x0 + column * 700, 250, drain, gate, "VSS", "VSS", nmos_in["w"], nmos_in["l"], nmos_in["ng"],
            f"betan {beta_n:.0f} uA/V2 per core, long L for flicker noise")

text(0, -850, "The second core takes both ports inverted and cancels the V12*V34^2 term of mobility reduction.", 0.3)

# dummies at the row ends of the input row and of each cell
text(3000, 250, "dummies", 0.3)
dummies = [("n", "VSS", nmos_in)] * 2 + [("p", source, pmos_cell) for source in ("SA", "SB", "SC", "SD")
                                         for _ in range(2)]
for index, (kind, net, size) in enumerate(dummies):
    mos(kind, f"MD{index + 1}", 3000 + (index % 5) * 300, 400 + (index // 5) * 200, net, net, net, net,
        size["w"] / size["ng"], size["l"], 1, "row end, off")

# loads, in series segments interleaved with the other load
text(3000, -750, "loads", 0.3)
segment_l = p["lr"] / p["segments"]
load_ohm = RPPD_SHEET * p["lr"] / p["wr"]
for index, net in enumerate(["OP", "ON"]):
    nodes = [net] + [f"{net}{k + 1}" for k in range(p["segments"] - 1)] + ["VSS"]
    for k in range(p["segments"]):
        two_pin("sg13g2_pr/rppd.sym", f"R{index + 1}{chr(65 + k)}", 3000 + index * 300, -500 + k * 150,
                nodes[k], nodes[k + 1],
                f"w={p['wr']}e-6 l={segment_l}e-6 model=rppd body=VSS spiceprefix=X b=0 m=1",
                f"{load_ohm / 1000:.1f}k in all, betap*RL {2 * beta_p * 1e-6 * load_ohm:.2f} V at 27 C over both cores keeps OP low at -40 C")
for index in range(2):
    two_pin("sg13g2_pr/rppd.sym", f"RD{index + 1}", 3600 + index * 300, -500, "VSS", "VSS",
            f"w={p['wr']}e-6 l={segment_l}e-6 model=rppd body=VSS spiceprefix=X b=0 m=1", "row end")

# regulators
text(0, 600, "drain regulators", 0.3)
zero_ohm = RPPD_SHEET * p["rz_l"] / 1
cc_pf = (CMIM_AREA * p["cc_w"] * p["cc_l"] + CMIM_PERIMETER * 2 * (p["cc_w"] + p["cc_l"])) / 1000
zero_mhz = 1 / (2 * 3.14159265 * zero_ohm * cc_pf * 1e-12) / 1e6
regulators = [("A", "DA", "TA"), ("B", "DB", "TB"), ("C", "DC", "TC"), ("D", "DD", "TD")]
for index, (letter, drain, gate) in enumerate(regulators):
    x = index * 1200
    common = f"CS{letter}"
    mirror = f"G{letter}"
    mos("p", f"MR{letter}1", x, 800, common, "IB", "VDD", "VDD", p["wbias"], p["lbias"], p["ngtp"],
        f"{IB_UA * p['ngtp'] / p['ngbias']:.1f} uA, 1:{p['ngbias'] // p['ngtp']} with the IB diode")
    mos("p", f"MR{letter}2", x, 1000, mirror, drain, common, common, p["wi"], p["li"], p["ngi"],
        "wide for weak inversion, own well")
    mos("p", f"MR{letter}3", x + 550, 1000, "VSS", "VDA", common, common, p["wi"] * p["skew"], p["li"], p["skew"],
        f"{p['skew']} fingers so {drain} sits near VDA at rest")
    mos("n", f"MR{letter}4", x, 1250, mirror, mirror, "VSS", "VSS", p["wm"], p["lm"], 1, "short L, small gate load")
    mos("n", f"MR{letter}5", x + 550, 1250, gate, mirror, "VSS", "VSS", p["wm"] * p["mir"], p["lm"], p["mir"],
        f"1:{p['mir']}, covers the peak tail current")
    mos("p", f"MR{letter}6", x + 550, 800, gate, gate, "VDD", "VDD", p["wd"] * p["ngd"], p["lt"], p["ngd"],
        f"1:{p['ngt'] // p['ngd']} with the tail, low current")
    two_pin("sg13g2_pr/rppd.sym", f"RZ{letter}", x + 550, 1450, drain, f"Z{letter}",
            f"w=1e-6 l={p['rz_l']}e-6 model=rppd body=VSS spiceprefix=X b=0 m=1",
            f"{zero_ohm / 1000:.1f}k, zero near {zero_mhz:.0f} MHz for phase margin")
    two_pin("sg13g2_pr/cap_cmim.sym", f"C{letter}", x, 1450, f"Z{letter}", "VSS",
            f"model=cap_cmim w={p['cc_w']}e-6 l={p['cc_l']}e-6 m=1 spiceprefix=X",
            f"{cc_pf:.1f} pF, dominant pole of the {drain} loop")

# bias input
text(4900, 600, "bias input", 0.3)
mos("p", "MB", 4900, 800, "IB", "IB", "VDD", "VDD", p["wbias"] * p["ngbias"], p["lbias"], p["ngbias"],
    f"{IB_UA} uA drawn out of IB, one finger per pair tail")

open(OUT, "w").write("\n".join(lines) + "\n")
