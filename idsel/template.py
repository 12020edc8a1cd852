# ----------------------------------------------------------------------
# template.py  Row template and tap geometry of the library
# ----------------------------------------------------------------------

from dataclasses import dataclass, fields, replace

from idsel.kit import RULES


class TemplateError(ValueError):
    pass


# Metal1 and Metal2 pitches of the kit's technology LEF
METAL1_PITCH = 0.42
METAL2_PITCH = 0.48
GRID         = 0.005

# Complementary clocks switch in opposite senses, so their coupling counts
# about twice in the clock's delay and energy (design review X1).
CLOCK_COUPLING = 1.0e-15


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
    psd_overhang:        float = 0.16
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
    def rail_edges(self):
        half = self.rail_width / 2
        return (-half, half, self.height - half, self.height + half)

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
    def tap_psd_bar(self):
        """Full-width pSD of the tap from just above its N+ tie to the band's top."""
        return (0.0, self.ntie_box[3] + RULES["pSD.d1"], self.tap_width, self.height + self.psd_overhang)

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


def violations(template):
    """Each band, edge or keep-out of the template that breaks its rule, as (rule, text)."""
    tolerance = 1e-6
    found = []

    def need(rule, value, minimum, text, unit="um"):
        if value < minimum - tolerance:
            places = 4 if unit == "um2" else 3
            found.append((rule, f"{text}: {value:.{places}f} {unit}, rule {minimum:.{places}f}"))

    # grid and tracks
    for item in fields(template):
        value = getattr(template, item.name)
        if isinstance(value, float) and not _on_grid(value):
            found.append(("grid", f"{item.name} {value} is off the {GRID} um grid"))
    for box in ("rail_edges", "ntie_box", "tap_psd_bar", "ptie_psd_box", "ptie_box"):
        if not all(_on_grid(edge) for edge in getattr(template, box)):
            edges = ", ".join(f"{edge:.4f}" for edge in getattr(template, box))
            found.append(("grid", f"{box} ({edges}) is off the {GRID} um grid"))
    if abs(template.site_width - METAL2_PITCH) > tolerance:
        found.append(("site", f"site width {template.site_width} is not the Metal2 pitch {METAL2_PITCH}"))
    if abs(template.height - template.tracks * METAL1_PITCH) > tolerance:
        found.append(("tracks", f"height {template.height} is not a whole number of {METAL1_PITCH} um tracks"))

    # rails and device bands
    half_rail = template.rail_width / 2
    need("M1.a", template.rail_width, RULES["M1.a"], "rail width")
    need("M1.e", template.nmos_bottom + template.contact_inset - half_rail, RULES["M1.e"],
         "NMOS source and drain Metal1 to the VSS rail")
    need("M1.e", template.height - half_rail - (template.pmos_top - template.contact_inset), RULES["M1.e"],
         "PMOS source and drain Metal1 to the VDD rail")
    need("NW.d1", template.nwell_bottom - template.nmos_top, RULES["NW.d1"], "NWell to the NMOS band")
    need("NW.c1", template.pmos_bottom - template.nwell_bottom, RULES["NW.c1"], "NWell below the PMOS band")
    need("NW.c1", template.height + template.nwell_overhang - template.pmos_top, RULES["NW.c1"], "NWell above the PMOS band")
    need("NW.a", template.height + template.nwell_overhang - template.nwell_bottom, RULES["NW.a"], "NWell band height")
    need("pSD.i1", template.pmos_bottom - template.psd_bottom, RULES["pSD.i1"], "pSD below the PMOS gates")
    need("pSD.i1", template.height + template.psd_overhang - template.pmos_top, RULES["pSD.i1"], "pSD above the PMOS gates")
    need("pSD.j1", template.psd_bottom - template.nmos_top, RULES["pSD.j1"], "pSD to the NMOS gates")
    need("pSD.a", 2 * template.psd_overhang, RULES["pSD.a"],
         "pSD of cells mirrored across VDD where their corners meet")
    need("TGO.c", template.thickox_overhang + template.nmos_bottom - RULES["Gat.c"], RULES["TGO.c"],
         "ThickGateOx below the NMOS gate poly")
    need("TGO.c", template.thickox_overhang + template.height - template.pmos_top - RULES["Gat.c"], RULES["TGO.c"],
         "ThickGateOx above the PMOS gate poly")
    need("Gat.a3", template.gate_length, RULES["Gat.a3"], "gate length")
    need("Gat.b", 2 * (template.nmos_bottom - RULES["Gat.c"]), RULES["Gat.b"],
         "NMOS gate poly of rows mirrored across VSS")
    need("Gat.b", 2 * (template.height - template.pmos_top - RULES["Gat.c"]), RULES["Gat.b"],
         "PMOS gate poly of rows mirrored across VDD")

    # side keep-outs
    need("Act.b", 2 * template.activ_keepout, RULES["Act.b"], "Activ of side neighbours")
    need("Gat.b", 2 * template.poly_keepout, RULES["Gat.b"], "GatPoly of side neighbours")
    need("Gat.b1", 2 * template.gate_keepout, RULES["Gat.b1"], "gates of side neighbours")
    need("M1.b", 2 * template.metal1_keepout, RULES["M1.b"], "Metal1 of side neighbours")
    need("M1.e", 2 * template.metal1_wide_keepout, RULES["M1.e"], "wide Metal1 of side neighbours")
    need("pSD.c", template.psd_strip + template.activ_keepout, RULES["pSD.c"],
         "tap pSD strip around a neighbour's P+Activ")
    need("pSD.i1", template.psd_strip + template.gate_keepout, RULES["pSD.i1"],
         "tap pSD strip around a neighbour's PMOS gate")

    # tap, N+ tie to VDD
    ntie_left, ntie_bottom, _, ntie_top = template.ntie_box
    need("Act.d", template.ntie_width * template.ntie_height, RULES["Act.d"], "N+ tie area", "um2")
    need("Cnt.c", (template.ntie_height - RULES["Cnt.a"]) / 2, RULES["Cnt.c"], "N+ tie around its contacts")
    need("Cnt.b", template.ntie_width - 2 * RULES["Cnt.c"] - 2 * RULES["Cnt.a"], RULES["Cnt.b"],
         "the N+ tie's two contacts apart")
    need("pSD.d1", template.ntie_top_gap - template.psd_overhang, RULES["pSD.d1"],
         "N+ tie to the pSD of the row above")
    need("pSD.d1", ntie_left - template.psd_strip, RULES["pSD.d1"], "N+ tie to the pSD strips")
    need("NW.e1", ntie_left + template.tap_nwell_overhang, RULES["NW.e1"], "NWell beside the N+ tie")
    need("NW.e1", ntie_bottom - template.nwell_bottom, RULES["NW.e1"], "NWell below the N+ tie")
    need("NW.e1", template.height + template.nwell_overhang - ntie_top, RULES["NW.e1"], "NWell above the N+ tie")
    need("Act.b", 2 * template.ntie_top_gap, RULES["Act.b"], "N+ ties of taps mirrored across VDD")
    need("pSD.a", template.psd_strip, RULES["pSD.a"], "pSD strip width")

    # tap, P+ tie to VSS
    psd_left, psd_bottom, psd_right, _ = template.ptie_psd_box
    ptie_left, ptie_bottom, _, ptie_top = template.ptie_box
    need("pSD.k", template.ptie_psd_width * template.ptie_psd_height, RULES["pSD.k"], "P+ tie pSD area", "um2")
    need("pSD.b", 2 * template.ptie_psd_bottom, RULES["pSD.b"], "P+ tie pSD of taps mirrored across VSS")
    need("pSD.j1", template.ptie_psd_bottom + template.nmos_bottom, RULES["pSD.j1"],
         "P+ tie pSD to the NMOS gates of the row below")
    need("pSD.j1", psd_left + template.gate_keepout, RULES["pSD.j1"],
         "P+ tie pSD to the left neighbour's NMOS gates")
    need("pSD.c1", min(ptie_left - psd_left, ptie_bottom - psd_bottom), RULES["pSD.c1"], "pSD around the P+ tie")
    need("Act.d", template.ptie_width * template.ptie_height, RULES["Act.d"], "P+ tie area", "um2")
    need("Cnt.c", (template.ptie_height - RULES["Cnt.a"]) / 2, RULES["Cnt.c"], "P+ tie around its contact")
    need("Cnt.g2", (template.ptie_psd_height - RULES["Cnt.a"]) / 2, RULES["Cnt.g2"], "pSD over the P+ tie contact")
    need("NW.f1", template.nwell_bottom - ptie_top, RULES["NW.f1"], "NWell to the P+ tie")
    need("pSD.j1", template.tap_width - psd_right + template.gate_keepout, RULES["pSD.j1"],
         "P+ tie pSD to the right neighbour's NMOS gates")

    return found


def check(template):
    found = violations(template)
    if found:
        error = TemplateError("template breaks " + "; ".join(f"{rule} ({text})" for rule, text in found))
        error.found = found
        raise error
    return template


# Check the template in each command before it draws, not at import, so
# that a refused value ends in one line of the command's error.
TEMPLATE = Template()


def with_values(**values):
    """A copy of the template with some numbers changed, checked."""
    return check(replace(TEMPLATE, **values))
