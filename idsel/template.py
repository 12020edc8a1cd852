# ----------------------------------------------------------------------
# template.py  Row template and tap geometry of the library
# ----------------------------------------------------------------------

from dataclasses import dataclass, fields, replace


class TemplateError(ValueError):
    pass


# ----------------------------------------------------------------------
# Kit rules in use
# ----------------------------------------------------------------------

# Values inside ThickGateOx, from the SG13G2 layout rules, in um and um2.
RULES = {
    "NW.a":   0.62,
    "NW.c1":  0.62,
    "NW.d1":  0.62,
    "NW.e1":  0.62,
    "NW.f1":  0.62,
    "Act.b":  0.21,
    "Act.d":  0.122,
    "TGO.a":  0.27,
    "TGO.c":  0.34,
    "Gat.a3": 0.45,
    "Gat.b":  0.18,
    "Gat.b1": 0.25,
    "Gat.c":  0.18,
    "pSD.a":  0.31,
    "pSD.b":  0.31,
    "pSD.c":  0.18,
    "pSD.c1": 0.03,
    "pSD.d1": 0.03,
    "pSD.i1": 0.40,
    "pSD.j1": 0.40,
    "pSD.k":  0.25,
    "Cnt.a":  0.16,
    "Cnt.b":  0.18,
    "Cnt.c":  0.07,
    "Cnt.d":  0.07,
    "Cnt.g1": 0.09,
    "Cnt.g2": 0.09,
    "M1.a":   0.16,
    "M1.b":   0.18,
    "M1.e":   0.22,
}

METAL1_PITCH = 0.42
METAL2_PITCH = 0.48
GRID         = 0.005


# ----------------------------------------------------------------------
# Template
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Template:
    site_width:          float = 0.48
    height:              float = 5.04
    rail_width:          float = 0.48
    nmos_bottom:         float = 0.39
    nmos_top:            float = 1.63
    pmos_bottom:         float = 2.87
    pmos_top:            float = 4.65
    nwell_bottom:        float = 2.25
    nwell_overhang:      float = 0.62
    psd_bottom:          float = 2.25
    psd_overhang:        float = 0.10
    thickox_overhang:    float = 0.62
    gate_length:         float = 0.45
    contact_inset:       float = 0.07
    activ_keepout:       float = 0.155
    poly_keepout:        float = 0.09
    gate_keepout:        float = 0.125
    metal1_keepout:      float = 0.09
    metal1_wide_keepout: float = 0.11

    # tap
    tap_sites:           int   = 3
    ntie_width:          float = 0.64
    ntie_height:         float = 0.35
    ntie_top_gap:        float = 0.19
    tap_nwell_overhang:  float = 0.22
    psd_strip:           float = 0.31
    ptie_psd_width:      float = 0.64
    ptie_psd_height:     float = 0.44
    ptie_psd_bottom:     float = 0.16
    ptie_psd_inset:      float = 0.40
    ptie_width:          float = 0.58
    ptie_height:         float = 0.30

    @property
    def tracks(self):
        return round(self.height / METAL1_PITCH)

    @property
    def tap_width(self):
        return self.tap_sites * self.site_width

    @property
    def ntie_box(self):
        left = (self.tap_width - self.ntie_width) / 2
        top = self.height - self.ntie_top_gap
        return (left, top - self.ntie_height, left + self.ntie_width, top)

    @property
    def ptie_psd_box(self):
        left = self.ptie_psd_inset
        return (left, self.ptie_psd_bottom,
                left + self.ptie_psd_width, self.ptie_psd_bottom + self.ptie_psd_height)

    @property
    def ptie_box(self):
        x0, y0, x1, y1 = self.ptie_psd_box
        dx = (self.ptie_psd_width - self.ptie_width) / 2
        dy = (self.ptie_psd_height - self.ptie_height) / 2
        return (x0 + dx, y0 + dy, x1 - dx, y1 - dy)


# ----------------------------------------------------------------------
# Consistency check
# ----------------------------------------------------------------------

def _on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def violations(t):
    """Each band or keep-out of t that breaks its rule, as (rule, text)."""
    eps = 1e-6
    found = []

    def need(rule, value, minimum, text, unit="um"):
        if value < minimum - eps:
            places = 4 if unit == "um2" else 3
            found.append((rule, f"{text}: {value:.{places}f} {unit}, rule {minimum:.{places}f}"))

    # grid and tracks
    for f in fields(t):
        value = getattr(t, f.name)
        if isinstance(value, float) and not _on_grid(value):
            found.append(("grid", f"{f.name} {value} is off the {GRID} um grid"))
    for box in ("ntie_box", "ptie_psd_box", "ptie_box"):
        if not all(_on_grid(edge) for edge in getattr(t, box)):
            edges = ", ".join(f"{edge:.4f}" for edge in getattr(t, box))
            found.append(("grid", f"{box} ({edges}) is off the {GRID} um grid"))
    if abs(t.site_width - METAL2_PITCH) > eps:
        found.append(("site", f"site width {t.site_width} is not the Metal2 pitch {METAL2_PITCH}"))
    if abs(t.height - t.tracks * METAL1_PITCH) > eps:
        found.append(("tracks", f"height {t.height} is not a whole number of {METAL1_PITCH} um tracks"))

    # rails and device bands
    rail = t.rail_width / 2
    need("M1.a", t.rail_width, RULES["M1.a"], "rail width")
    need("M1.e", t.nmos_bottom + t.contact_inset - rail, RULES["M1.e"],
         "NMOS source and drain Metal1 to the VSS rail")
    need("M1.e", t.height - rail - (t.pmos_top - t.contact_inset), RULES["M1.e"],
         "PMOS source and drain Metal1 to the VDD rail")
    need("NW.d1", t.nwell_bottom - t.nmos_top, RULES["NW.d1"], "NWell to the NMOS band")
    need("NW.c1", t.pmos_bottom - t.nwell_bottom, RULES["NW.c1"], "NWell below the PMOS band")
    need("NW.c1", t.height + t.nwell_overhang - t.pmos_top, RULES["NW.c1"], "NWell above the PMOS band")
    need("NW.a", t.height + t.nwell_overhang - t.nwell_bottom, RULES["NW.a"], "NWell band height")
    need("pSD.i1", t.pmos_bottom - t.psd_bottom, RULES["pSD.i1"], "pSD below the PMOS gates")
    need("pSD.i1", t.height + t.psd_overhang - t.pmos_top, RULES["pSD.i1"], "pSD above the PMOS gates")
    need("pSD.j1", t.psd_bottom - t.nmos_top, RULES["pSD.j1"], "pSD to the NMOS gates")
    need("TGO.c", t.thickox_overhang + t.nmos_bottom - RULES["Gat.c"], RULES["TGO.c"],
         "ThickGateOx below the NMOS gate poly")
    need("TGO.c", t.thickox_overhang + t.height - t.pmos_top - RULES["Gat.c"], RULES["TGO.c"],
         "ThickGateOx above the PMOS gate poly")
    need("Gat.a3", t.gate_length, RULES["Gat.a3"], "gate length")
    need("Gat.b", 2 * (t.nmos_bottom - RULES["Gat.c"]), RULES["Gat.b"],
         "NMOS gate poly of rows mirrored across VSS")
    need("Gat.b", 2 * (t.height - t.pmos_top - RULES["Gat.c"]), RULES["Gat.b"],
         "PMOS gate poly of rows mirrored across VDD")

    # side keep-outs
    need("Act.b", 2 * t.activ_keepout, RULES["Act.b"], "Activ of side neighbours")
    need("Gat.b", 2 * t.poly_keepout, RULES["Gat.b"], "GatPoly of side neighbours")
    need("Gat.b1", 2 * t.gate_keepout, RULES["Gat.b1"], "gates of side neighbours")
    need("M1.b", 2 * t.metal1_keepout, RULES["M1.b"], "Metal1 of side neighbours")
    need("M1.e", 2 * t.metal1_wide_keepout, RULES["M1.e"], "wide Metal1 of side neighbours")
    need("pSD.c", t.psd_strip + t.activ_keepout, RULES["pSD.c"],
         "tap pSD strip around a neighbour's P+Activ")
    need("pSD.i1", t.psd_strip + t.gate_keepout, RULES["pSD.i1"],
         "tap pSD strip around a neighbour's PMOS gate")

    # tap, N+ tie to VDD
    nx0, ny0, nx1, ny1 = t.ntie_box
    need("Act.d", t.ntie_width * t.ntie_height, RULES["Act.d"], "N+ tie area", "um2")
    need("Cnt.c", (t.ntie_height - RULES["Cnt.a"]) / 2, RULES["Cnt.c"], "N+ tie around its contacts")
    need("Cnt.b", t.ntie_width - 2 * RULES["Cnt.c"] - 2 * RULES["Cnt.a"], RULES["Cnt.b"],
         "the N+ tie's two contacts apart")
    need("pSD.d1", t.ntie_top_gap - t.psd_overhang, RULES["pSD.d1"],
         "N+ tie to the pSD of the row above")
    need("pSD.d1", nx0 - t.psd_strip, RULES["pSD.d1"], "N+ tie to the pSD strips")
    need("NW.e1", nx0 + t.tap_nwell_overhang, RULES["NW.e1"], "NWell beside the N+ tie")
    need("NW.e1", ny0 - t.nwell_bottom, RULES["NW.e1"], "NWell below the N+ tie")
    need("NW.e1", t.height + t.nwell_overhang - ny1, RULES["NW.e1"], "NWell above the N+ tie")
    need("Act.b", 2 * t.ntie_top_gap, RULES["Act.b"], "N+ ties of taps mirrored across VDD")
    need("pSD.a", t.psd_strip, RULES["pSD.a"], "pSD strip width")

    # tap, P+ tie to VSS
    sx0, sy0, sx1, sy1 = t.ptie_psd_box
    px0, py0, px1, py1 = t.ptie_box
    need("pSD.k", t.ptie_psd_width * t.ptie_psd_height, RULES["pSD.k"], "P+ tie pSD area", "um2")
    need("pSD.b", 2 * t.ptie_psd_bottom, RULES["pSD.b"], "P+ tie pSD of taps mirrored across VSS")
    need("pSD.j1", t.ptie_psd_bottom + t.nmos_bottom, RULES["pSD.j1"],
         "P+ tie pSD to the NMOS gates of the row below")
    need("pSD.j1", sx0 + t.gate_keepout, RULES["pSD.j1"],
         "P+ tie pSD to the left neighbour's NMOS gates")
    need("pSD.c1", min(px0 - sx0, py0 - sy0), RULES["pSD.c1"], "pSD around the P+ tie")
    need("Act.d", t.ptie_width * t.ptie_height, RULES["Act.d"], "P+ tie area", "um2")
    need("Cnt.c", (t.ptie_height - RULES["Cnt.a"]) / 2, RULES["Cnt.c"], "P+ tie around its contact")
    need("Cnt.g2", (t.ptie_psd_height - RULES["Cnt.a"]) / 2, RULES["Cnt.g2"], "pSD over the P+ tie contact")
    need("NW.f1", t.nwell_bottom - py1, RULES["NW.f1"], "NWell to the P+ tie")
    need("pSD.j1", t.tap_width - sx1 + t.gate_keepout, RULES["pSD.j1"],
         "P+ tie pSD to the right neighbour's NMOS gates")

    return found


def check(t):
    found = violations(t)
    if found:
        lines = "\n".join(f"  {rule:7s} {text}" for rule, text in found)
        raise TemplateError(f"template breaks {len(found)} rule(s):\n{lines}")
    return t


TEMPLATE = check(Template())


def with_values(**values):
    """A copy of the template with some numbers changed, checked."""
    return check(replace(TEMPLATE, **values))
