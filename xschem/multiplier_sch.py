#!/usr/bin/env python3
# Multiplier schematic writer
import sys

P = dict(
    wn=5.25, ln=6, wp=9.3, lp=5.4, ngp=1,
    wr=2, lr=52.5,
    wt=5, lt=0.5, ngt=20, wd=5, ngd=1,          # tail and its diode finger
    wi=10, li=1, ngi=1, skew=4,                            # regulator pair
    wm=1, lm=1, mir=4,                            # nmos mirror finger, ratio
    wbias=2, lbias=2, ngbias=4, ngtp=1,           # IB diode and pair tails
    cc_w=70, cc_l=70, rz_l=12,                             # compensation cap (um)
    wire=10,
)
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
nmos_in = dict(w=p["wn"], l=p["ln"], ng=1)
pmos_cell = dict(w=p["wp"], l=p["lp"], ng=p["ngp"])
tail = dict(w=p["wt"] * p["ngt"], l=p["lt"], ng=p["ngt"])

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
    0: f"betap 20 uA/V2 per core, W*L {p['wp'] * p['lp']:.0f} um2 for offset",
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
        mos("n", name, x0 + column * 700, 250, drain, gate, "VSS", "VSS", nmos_in["w"], nmos_in["l"], 1,
            "betan 45 uA/V2 per core, long L for flicker noise")

text(0, -850, "The second core takes both ports inverted and cancels the V12*V34^2 term of mobility reduction.", 0.3)

# loads
text(3000, -750, "loads", 0.3)
for index, net in enumerate(["OP", "ON"]):
    two_pin("sg13g2_pr/rppd.sym", f"R{index + 1}", 3000 + index * 300, -500, net, "VSS",
            f"w={p['wr']}e-6 l={p['lr']}e-6 model=rppd body=VSS spiceprefix=X b=0 m=1",
            "6.8k, betap*RL 0.27 V at 27 C keeps OP low at -40 C")

# regulators
text(0, 600, "drain regulators", 0.3)
regulators = [("A", "DA", "TA"), ("B", "DB", "TB"), ("C", "DC", "TC"), ("D", "DD", "TD")]
for index, (letter, drain, gate) in enumerate(regulators):
    x = index * 1200
    common = f"CS{letter}"
    mirror = f"G{letter}"
    mos("p", f"MR{letter}1", x, 800, common, "IB", "VDD", "VDD", p["wbias"], p["lbias"], p["ngtp"],
        "2.5 uA, a quarter of the IB diode")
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
            "3.1k, zero near 7 MHz for phase margin")
    two_pin("sg13g2_pr/cap_cmim.sym", f"C{letter}", x, 1450, f"Z{letter}", "VSS",
            f"model=cap_cmim w={p['cc_w']}e-6 l={p['cc_l']}e-6 m=1 spiceprefix=X",
            f"7.4 pF, dominant pole of the {drain} loop")

# bias input
text(4900, 600, "bias input", 0.3)
mos("p", "MB", 4900, 800, "IB", "IB", "VDD", "VDD", p["wbias"] * p["ngbias"], p["lbias"], p["ngbias"],
    "10 uA drawn out of IB, one finger per pair tail")

# estimated wire loads
text(4900, 1100, "estimated wire loads", 0.3)
wires = ["DA", "DB", "DC", "DD", "TA", "TB", "TC", "TD", "IB"]
for index, net in enumerate(wires):
    two_pin("capa.sym", f"CW{index + 1}", 4900 + (index % 5) * 250, 1300 + (index // 5) * 200, net, "VSS",
            f"value={p['wire']}f m=1", "estimated wire load")

open(OUT, "w").write("\n".join(lines) + "\n")
