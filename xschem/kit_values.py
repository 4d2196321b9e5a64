# Typical values of the kit's passives

# sheet resistance (Ohm/sq), width offset (m) and head resistance (Ohm m)
FILMS = {"rppd": (260.0, 0.006e-6, 35e-6), "rhigh": (1360.0, -0.04e-6, 80e-6)}
CMIM_AREA = 1.5e-3        # pF/um2
CMIM_EDGE = 40e-6         # pF/um


def ohms(model, w, l):
    sheet, offset, head = FILMS[model]
    return sheet * l / (w + offset) + 2 * head / w


def farads_pf(w_um, l_um):
    return CMIM_AREA * w_um * l_um + CMIM_EDGE * 2 * (w_um + l_um)


def si(value, unit):
    for scale, prefix in ((1e6, "M"), (1e3, "k"), (1, "")):
        if abs(value) >= scale:
            return f"{value / scale:.3g} {prefix}{unit}"
    return f"{value:.3g} {unit}"
