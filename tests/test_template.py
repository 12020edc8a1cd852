# ----------------------------------------------------------------------
# test_template.py  Cases just past each rule of the template
# ----------------------------------------------------------------------

import ast
import inspect
from dataclasses import replace

import pytest

from idsel.kit import RULES
from idsel.template import Template, TemplateError, check, violations, with_values


def past(rule, figure, text, **changes):
    """Changes that put one checked figure one grid step past its rule."""
    line = f"{text}: {figure:.3f} um, rule {RULES[rule]:.3f}"
    return pytest.param(rule, line, changes, id=f"{rule} {text}")


def past_area(rule, figure, text, **changes):
    line = f"{text}: {figure:.4f} um2, rule {RULES[rule]:.4f}"
    return pytest.param(rule, line, changes, id=f"{rule} {text}")


def off(rule, line, **changes):
    return pytest.param(rule, line, changes, id=f"{rule} {line}")


# ----------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------

# Some figures cannot move alone: the NWell band height, the tap's pSD
# strip and a few others are bounded by tighter rules of the same
# fields, so their cases also break those rules.
PAST = [
    # rails and device bands
    past("M1.a",   0.155, "rail width",                                     rail_width=0.155),
    past("M1.e",   0.215, "NMOS source and drain Metal1 to the VSS rail",   nmos_bottom=0.385),
    past("M1.e",   0.215, "PMOS source and drain Metal1 to the VDD rail",   pmos_top=4.655),
    past("NW.d1",  0.615, "NWell to the NMOS band",                         nmos_top=1.635),
    past("NW.c1",  0.615, "NWell below the PMOS band",                      pmos_bottom=2.865),
    past("NW.c1",  0.615, "NWell above the PMOS band",                      nwell_overhang=0.225, ntie_top_gap=0.395),
    past("NW.a",   0.615, "NWell band height",                              nwell_bottom=4.425, nwell_overhang=0.0),
    past("pSD.i1", 0.395, "pSD below the PMOS gates",                       psd_bottom=2.475),
    past("pSD.i1", 0.395, "pSD above the PMOS gates",                       psd_overhang=0.005),
    past("pSD.j1", 0.395, "pSD to the NMOS gates",                          psd_bottom=2.025),
    past("pSD.a",  0.300, "pSD of cells mirrored across VDD where their corners meet", psd_overhang=0.150),
    past("TGO.c",  0.335, "ThickGateOx below the NMOS gate poly",           thickox_overhang=0.125, pmos_top=4.645),
    past("TGO.c",  0.335, "ThickGateOx above the PMOS gate poly",           thickox_overhang=0.125, nmos_bottom=0.395),
    past("Gat.a3", 0.445, "gate length",                                    gate_length=0.445),
    past("Gat.b",  0.170, "NMOS gate poly of rows mirrored across VSS",     nmos_bottom=0.265, contact_inset=0.195),
    past("Gat.b",  0.170, "PMOS gate poly of rows mirrored across VDD",     pmos_top=4.775, contact_inset=0.195),

    # side keep-outs
    past("Act.b",  0.200, "Activ of side neighbours",                       activ_keepout=0.100),
    past("Gat.b",  0.170, "GatPoly of side neighbours",                     poly_keepout=0.085),
    past("Gat.b1", 0.240, "gates of side neighbours",                       gate_keepout=0.120),
    past("M1.b",   0.170, "Metal1 of side neighbours",                      metal1_keepout=0.085),
    past("M1.e",   0.210, "wide Metal1 of side neighbours",                 metal1_wide_keepout=0.105),
    past("pSD.c",  0.175, "tap pSD strip around a neighbour's P+Activ",     psd_strip=0.070, activ_keepout=0.105),
    past("pSD.i1", 0.395, "tap pSD strip around a neighbour's PMOS gate",   psd_strip=0.270),

    # tap, N+ tie to VDD
    past_area("Act.d", 0.34 * 0.35, "N+ tie area",                          ntie_width=0.340),
    past("Cnt.c",  (0.295 - 0.16) / 2, "N+ tie around its contacts",        ntie_height=0.295),
    past("Cnt.b",  0.170, "the N+ tie's two contacts apart",                ntie_width=0.630),
    past("pSD.d1", 0.025, "N+ tie to the pSD of the row above",             psd_overhang=0.165),
    past("pSD.d1", 0.025, "N+ tie to the pSD strips",                       psd_strip=0.375),
    past("NW.e1",  0.615, "NWell beside the N+ tie",                        tap_nwell_overhang=0.215),
    past("NW.e1",  0.615, "NWell below the N+ tie",                         ntie_top_gap=1.825),
    past("NW.e1",  0.615, "NWell above the N+ tie",                         nwell_overhang=0.425),
    past("Act.b",  0.200, "N+ ties of taps mirrored across VDD",            ntie_top_gap=0.100, psd_overhang=0.070),
    past("pSD.a",  0.305, "pSD strip width",                                psd_strip=0.305),

    # tap, P+ tie to VSS
    past_area("pSD.k", 0.64 * 0.39, "P+ tie pSD area",                      ptie_psd_height=0.390),
    past("pSD.b",  0.300, "P+ tie pSD of taps mirrored across VSS",         ptie_psd_bottom=0.150),
    past("pSD.j1", 0.395, "P+ tie pSD to the NMOS gates of the row below",  ptie_psd_bottom=0.005),
    past("pSD.j1", 0.395, "P+ tie pSD to the left neighbour's NMOS gates",  ptie_psd_inset=0.270),
    past("pSD.c1", 0.025, "pSD around the P+ tie",                          ptie_width=0.590),
    past("pSD.c1", 0.025, "pSD around the P+ tie",                          ptie_height=0.390),
    past_area("Act.d", 0.40 * 0.30, "P+ tie area",                          ptie_width=0.400),
    past("Cnt.c",  (0.295 - 0.16) / 2, "P+ tie around its contact",         ptie_height=0.295),
    past("Cnt.g2", (0.335 - 0.16) / 2, "pSD over the P+ tie contact",       ptie_psd_height=0.335),
    past("NW.f1",  0.615, "NWell to the P+ tie",                            ptie_psd_bottom=1.265),
    past("pSD.j1", 0.395, "P+ tie pSD to the right neighbour's NMOS gates", ptie_psd_width=0.770),
]

OFF = [
    off("grid",   "psd_overhang 0.102 is off the 0.005 um grid",            psd_overhang=0.102),
    off("site",   "site width 0.475 is not the Metal2 pitch 0.48",          site_width=0.475),
    off("tracks", "height 5.045 is not a whole number of 0.42 um tracks",   height=5.045),
    off("grid",   "ntie_box (0.3975, 4.5000, 1.0425, 4.8500) is off the 0.005 um grid",
        ntie_width=0.645, tap_nwell_overhang=0.225),
    off("grid",   "rail_edges (-0.2375, 0.2375, 4.8025, 5.2775) is off the 0.005 um grid",
        rail_width=0.475),
]

AT_LIMIT = [
    pytest.param({"rail_width": 0.160},      id="M1.a rail width 0.160"),
    pytest.param({"activ_keepout": 0.105},   id="Act.b side Activ 2 x 0.105"),
    pytest.param({"ptie_psd_bottom": 0.155}, id="pSD.b mirrored P+ tie pSD 2 x 0.155"),
]


# ----------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------

def test_default_template_passes():
    assert violations(Template()) == []
    assert check(Template()) == Template()


@pytest.mark.parametrize("rule, line, changes", PAST + OFF)
def test_just_past_the_rule_fails(rule, line, changes):
    with pytest.raises(TemplateError) as caught:
        check(replace(Template(), **changes))
    assert (rule, line) in caught.value.found, str(caught.value)
    assert f"{rule} ({line})" in str(caught.value)
    assert "\n" not in str(caught.value)


@pytest.mark.parametrize("changes", AT_LIMIT)
def test_at_the_limit_passes(changes):
    template = replace(Template(), **changes)
    assert violations(template) == []
    assert with_values(**changes) == template


def test_every_rule_has_a_case():
    tree = ast.parse(inspect.getsource(violations))
    rules = {(call.args[0].value, call.args[3].value)
             for call in ast.walk(tree)
             if isinstance(call, ast.Call) and getattr(call.func, "id", None) == "need"}
    cased = {(case.values[0], case.values[1].split(":")[0]) for case in PAST}
    assert len(rules) >= 40
    assert rules == cased
