#!/usr/bin/env python3
# ota_fd schematic writer
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit_values import farads_pf, ohms, si

out = sys.argv[1]

ports = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "INP"), ("ipin", "INN"),
         ("opin", "OUTP"), ("opin", "OUTN"), ("ipin", "VCM"), ("iopin", "IB")]

PMOS = "sg13g2_pr/sg13_hv_pmos.sym"
NMOS = "sg13g2_pr/sg13_hv_nmos.sym"
RPPD = "sg13g2_pr/rppd.sym"
RHIGH = "sg13g2_pr/rhigh.sym"
CMIM = "sg13g2_pr/cap_cmim.sym"
CAPA = "capa.sym"

pin_pos = {
    PMOS: {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    NMOS: {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    RPPD: {"P": (0, -30), "M": (0, 30)},
    RHIGH: {"P": (0, -30), "M": (0, 30)},
    CMIM: {"P": (0, -30), "M": (0, 30)},
    CAPA: {"P": (0, -30), "M": (0, 30)},
}

def microns(text):
    return float(text.rstrip("u")) if text.endswith("u") else float(text) * 1e6

# Notes may name {area}, {ratio}, {length} and mirror {units} of a MOS, {value} of a resistor or capacitor
MIRROR_UNIT_W = 20.0
def mos(sym, name, x, y, d, g, s, b, w, l, ng, note):
    model = "sg13_hv_pmos" if sym == PMOS else "sg13_hv_nmos"
    attrs = f"name={name} l={l} w={w} ng={ng} m=1 model={model} spiceprefix=X"
    width, length = microns(w), microns(l)
    note = note.format(area=f"{width * length:.0f} um2", ratio=f"W/L {width / length:.3g}",
                       length=f"{length:g} um", units=f"{width / MIRROR_UNIT_W:g} units")
    return (sym, x, y, attrs, {"D": d, "G": g, "S": s, "B": b}, note)

def res(sym, name, x, y, p, m, w, l, note):
    model = "rppd" if sym == RPPD else "rhigh"
    attrs = f"name={name} w={w} l={l} model={model} body=VSS spiceprefix=X b=0 m=1"
    note = note.format(value=si(ohms(model, float(w), float(l)), "Ohm"))
    return (sym, x, y, attrs, {"P": p, "M": m}, note)

def cmim(name, x, y, p, m, w, l, note):
    attrs = f"name={name} model=cap_cmim w={w} l={l} m=1 spiceprefix=X"
    note = note.format(value=f"{farads_pf(float(w) * 1e6, float(l) * 1e6):.2g} pF")
    return (CMIM, x, y, attrs, {"P": p, "M": m}, note)

def wire_load(name, x, y, net):
    attrs = f"name={name} m=1 value=10f"
    return (CAPA, x, y, attrs, {"P": net, "M": "VSS"}, "estimated wire load")

parts = [
    # PMOS mirror from IB
    mos(PMOS, "M10", -900, -600, "IB", "IB", "VDD", "VDD", "20u", "2u", 2,
        "IB diode, one 10 uA mirror unit, {ratio} for a low Vdsat"),
    mos(PMOS, "M5", -600, -600, "TAIL", "IB", "VDD", "VDD", "200u", "2u", 20,
        "tail, {units}, leaves 0.4 V of headroom at slow_cold"),
    mos(PMOS, "M8", -300, -600, "OP", "IB", "VDD", "VDD", "180u", "2u", 18,
        "output current source, {units}"),
    mos(PMOS, "M9", 0, -600, "ON", "IB", "VDD", "VDD", "180u", "2u", 18,
        "output current source, {units}"),
    mos(PMOS, "M11", 300, -600, "NBP", "IB", "VDD", "VDD", "40u", "2u", 4,
        "NB feed, {units} to average mismatch"),
    mos(PMOS, "M13", 600, -600, "CT", "IB", "VDD", "VDD", "40u", "2u", 4,
        "CMFB tail, {units}"),
    # input pair and CMFB pair
    mos(PMOS, "M1", -600, -300, "X1", "INP", "TAIL", "TAIL", "240u", "2u", 24,
        "input pair, {area} each for 1/f noise"),
    mos(PMOS, "M2", -300, -300, "X2", "INN", "TAIL", "TAIL", "240u", "2u", 24,
        "input pair, {area} each for 1/f noise"),
    mos(PMOS, "M12", 300, -300, "NB", "NB", "NBP", "NBP", "20u", "2u", 2,
        "level shift, so M11 sees about the Vsd of M5"),
    mos(PMOS, "M14", 600, -300, "X1", "VCM", "CT", "CT", "20u", "2u", 2,
        "CMFB injector into X1, {area} because its noise lands on X1"),
    mos(PMOS, "M15", 900, -300, "X2", "VCM", "CT", "CT", "20u", "2u", 2,
        "CMFB injector into X2, same as M14"),
    mos(PMOS, "M16", 1200, -300, "VSS", "CMS", "CT", "CT", "40u", "2u", 4,
        "CMFB sense, W of M14 and M15 together"),
    # NMOS
    mos(NMOS, "M3", -600, 300, "X1", "NB", "VSS", "VSS", "66u", "12u", 11,
        "first stage load, L of {length} for low 1/f noise"),
    mos(NMOS, "M4", -300, 300, "X2", "NB", "VSS", "VSS", "66u", "12u", 11,
        "first stage load, L of {length} for low 1/f noise"),
    mos(NMOS, "M17", 0, 300, "NB", "NB", "VSS", "VSS", "24u", "12u", 4,
        "NB diode, same finger as M3 and M4"),
    mos(NMOS, "M6", 300, 300, "OP", "X1", "VSS", "VSS", "40u", "1u", 4,
        "second stage, gm sets the output pole"),
    mos(NMOS, "M7", 600, 300, "ON", "X2", "VSS", "VSS", "40u", "1u", 4,
        "second stage, gm sets the output pole"),
    # compensation
    res(RPPD, "R1", -600, 0, "X1", "Z1", "4e-6", "30.5e-6",
        "{value} nulling resistor, above 1/gm of M6. Kept long, because a short one left the first OP iteration singular at -40 C"),
    cmim("C1", -300, 0, "Z1", "OP", "18e-6", "18e-6",
         "{value} Miller cap, loop crossover near 7 MHz"),
    res(RPPD, "R2", 0, 0, "X2", "Z2", "4e-6", "30.5e-6",
        "{value} nulling resistor, same shape as R1"),
    cmim("C2", 300, 0, "Z2", "ON", "18e-6", "18e-6",
         "{value} Miller cap, same as C1"),
    # output resistors
    res(RPPD, "R5", 1800, 0, "OP", "OUTP", "4e-6", "1.5e-6",
        "{value}, the one pin between the output stage and its loads, where loop probes go"),
    res(RPPD, "R6", 2100, 0, "ON", "OUTN", "4e-6", "1.5e-6",
        "{value}, same as R5"),
    # common-mode sense
    res(RHIGH, "R3", 600, 0, "OUTP", "CMS", "0.5e-6", "110e-6",
        "{value} sense, light load on the outputs"),
    res(RHIGH, "R4", 900, 0, "OUTN", "CMS", "0.5e-6", "110e-6",
        "{value} sense, same as R3"),
    cmim("C3", 1200, 0, "OUTP", "CMS", "14e-6", "14e-6",
         "{value} bypass, keeps the sense flat past crossover"),
    cmim("C4", 1500, 0, "OUTN", "CMS", "14e-6", "14e-6",
         "{value} bypass, same as C3"),
]
for index, net in enumerate(["X1", "X2", "CMS", "CT", "TAIL", "NB"]):
    parts.append(wire_load(f"C{5 + index}", -600 + 300 * index, 600, net))

lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
         "T {Typed out by ota_fd_sch.py. Edit that script, not this file.} -400 -1000 0 0 0.3 0.3 {}"]
for index, (kind, net) in enumerate(ports):
    lines.append(f"C {{{kind}.sym}} -1500 {-600 + 60 * index} 0 0 {{name=p{index + 1} lab={net}}}")

def wrap(text, width=34):
    words, rows, row = text.split(), [], ""
    for word in words:
        if row and len(row) + 1 + len(word) > width:
            rows.append(row)
            row = word
        else:
            row = f"{row} {word}" if row else word
    rows.append(row)
    return "\n".join(rows)

label = 1
for sym, x, y, attrs, nets, note in parts:
    x = round(x * 1.4 / 10) * 10
    lines.append(f"C {{{sym}}} {x} {y} 0 0 {{{attrs}}}")
    for pin, net in nets.items():
        dx, dy = pin_pos[sym][pin]
        flip = 1 if dx >= 0 else 0
        lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{label} lab={net}}}")
        label += 1
    if sym == CAPA:
        note = "estimated wire load"
    lines.append(f"T {{{wrap(note)}}} {x - 80} {y + 55} 0 0 0.15 0.15 {{}}")

open(out, "w").write("\n".join(lines) + "\n")
print(f"wrote {len(parts)} devices to {out}")
