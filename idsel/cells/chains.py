# ----------------------------------------------------------------------
# chains.py  Diffusion chains, gap tracks and GatPoly jumpers
# ----------------------------------------------------------------------

import math

from idsel.devices import generate
from idsel.kit import RULES
from idsel.layout import CellLayout, LayoutError
from idsel.template import GRID, METAL2_PITCH

LEFT, RIGHT = 0, 1


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Chains:
    """Devices of a cell placed in diffusion chains, with tracks between the rows."""

    def __init__(self, cell, names, run_folder):
        self.name     = cell.name
        self.sites    = cell.sites
        self.layout   = CellLayout(cell.name, cell.sites)
        self.template = self.layout.template
        self.devices  = {name: cell.device(name) for name in names}
        self.gds      = generate(list(self.devices.values()), run_folder)
        self.placed   = {}
        self.track    = {}

        # rule values
        self.contact = RULES["Cnt.a"]
        self.half    = self.contact / 2
        self.endcap  = RULES["M1.c1"]
        self.space   = RULES["M1.b"]
        self.poly    = self.contact + 2 * RULES["Cnt.d"]
        self.narrow  = RULES["Gat.a"]
        self.landing = RULES["V1.a"] / 2 + RULES["V1.c1"]
        self.pitch   = self.template.gate_length + 2 * RULES["Cnt.f"] + self.contact

    # ------------------------------------------------------------------
    # Placement
    # ------------------------------------------------------------------

    def place_chain(self, chain, left):
        """Place a chain of single-finger (NMOS, PMOS) columns from x = left, returning its right edge."""
        for index, (nmos, pmos) in enumerate(chain):
            x = snap(left + index * self.pitch)
            self.placed[nmos] = self.layout.place(self.gds[self.devices[nmos]], x, self.template.nmos_bottom)
            self.placed[pmos] = self.layout.place(self.gds[self.devices[pmos]], x, self.template.pmos_bottom)
        return max(self.placed[name].activ[2] for pair in chain for name in pair)

    def output_track(self):
        """The rightmost Metal2 track on which a drain at the Activ keepout can stand centred."""
        drain = RULES["Cnt.c"] + self.half
        return snap(math.floor((self.layout.width - self.template.activ_keepout - drain) / METAL2_PITCH + 1e-6)
                    * METAL2_PITCH)

    def place_rows(self, chains):
        """Place the chains Act.b apart from the left, the last with its output drain on a Metal2
        track, then draw the template bands and rails and set the gap tracks. Returns that track."""
        left = self.template.activ_keepout
        for chain in chains[:-1]:
            left = self.place_chain(chain, left) + RULES["Act.b"]
        first = self.placed[chains[0][0][0]].activ
        last = chains[-1]
        track = self.output_track()
        start = snap(track + RULES["Cnt.c"] + self.half - (len(last) - 1) * self.pitch - (first[2] - first[0]))
        if start < left - 1e-6:
            raise LayoutError(f"{self.name}: {self.sites} sites are too narrow for the diffusion chains")
        self.place_chain(last, start)
        self.layout.template_bands()
        self.layout.rails()
        self.gap_tracks(chains)
        return track

    def pad(self, name, side):
        return self.placed[name].pads[side]

    def gate(self, name):
        return self.placed[name].gates[0]

    def centre(self, name):
        box = self.gate(name)
        return snap((box[0] + box[2]) / 2)

    def gap_tracks(self, chains):
        """Five tracks between the rows, T1 and T5 the lowest and highest poly contacts that keep
        Cnt.e to the Activ bands. T3 keeps M1.b to T2 and T4 around a pin's Via1 landing."""
        nmos_top = max(self.placed[pair[0]].activ[3] for chain in chains for pair in chain)
        pmos_bottom = min(self.placed[pair[1]].activ[1] for chain in chains for pair in chain)
        track = self.track
        track[1] = snap(nmos_top + RULES["Cnt.e"] + self.half)
        track[2] = snap(track[1] + self.contact + self.space)
        track[3] = snap(track[2] + self.half + self.space + self.landing)
        track[4] = snap(track[3] + self.landing + self.space + self.half)
        track[5] = snap(pmos_bottom - RULES["Cnt.e"] - self.half)
        if track[5] - track[4] < self.contact + self.space - 1e-6:
            raise LayoutError(f"{self.name}: the gap between the device rows holds no five tracks")
        return track

    # ------------------------------------------------------------------
    # Metal1
    # ------------------------------------------------------------------

    def line(self, net, number, start, end):
        y = self.track[number]
        self.layout.metal(net, start, y - self.half, end, y + self.half)

    def ends(self, x):
        """Edges of a Metal1 line ending on a contact at x, endcap included."""
        return snap(x - self.half - self.endcap), snap(x + self.half + self.endcap)

    def rise(self, net, box, number):
        """Extend an NMOS pad up to a track, or a PMOS pad down to it."""
        y = self.track[number]
        if y > box[3]:
            self.layout.metal(net, box[0], box[1], box[2], y + self.half)
        else:
            self.layout.metal(net, box[0], y - self.half, box[2], box[3])

    def bridge(self, net, first, second):
        self.layout.metal(net, first[0], max(first[1], second[1]), second[2], min(first[3], second[3]))

    def rail_pad(self, net, box):
        """Extend a source pad to the VSS or VDD rail."""
        if net == "VSS":
            self.layout.metal(net, box[0], 0, box[2], box[3])
        else:
            self.layout.metal(net, box[0], box[1], box[2], self.template.height)

    def stack_node(self, net, box):
        """A stack node carries no wire, so its pad grows upward until it meets M1.d."""
        height = snap(RULES["M1.d"] / (box[2] - box[0]) + GRID)
        self.layout.metal(net, box[0], box[1], box[2], max(box[3], box[1] + height))

    def centred_strip(self, net, nmos_box, pmos_box, x):
        """Join a column's drains by a strip centred on the Metal2 track at x."""
        if abs((nmos_box[0] + nmos_box[2]) / 2 - x) > 1e-6:
            raise LayoutError(f"{self.name}: the {net} drain is not centred on the Metal2 track at x = {x}")
        strip = (snap(x - self.landing), snap(x + self.landing))
        self.layout.metal(net, strip[0], nmos_box[1], strip[1], pmos_box[3])
        return strip

    def landing_pair(self, low, high, west, east):
        """Two neighbouring Metal2 tracks between x = low and high whose Via1 landings, together with
        the stretch from west to east, make the shortest bar, as (first track index, left, right)."""
        best = None
        index = math.ceil((low + self.landing) / METAL2_PITCH - 1e-6)
        while (index + 1) * METAL2_PITCH + self.landing <= high + 1e-6:
            left = snap(min(index * METAL2_PITCH - self.landing, west))
            right = snap(max((index + 1) * METAL2_PITCH + self.landing, east))
            if best is None or right - left < best[2] - best[1] - 1e-6:
                best = (index, left, right)
            index += 1
        return best

    # ------------------------------------------------------------------
    # GatPoly
    # ------------------------------------------------------------------

    def neck(self, x, bottom, top):
        """GatPoly of the least width, where it only passes under Metal1."""
        self.layout.rect("GatPoly", snap(x - self.narrow / 2), snap(bottom), snap(x + self.narrow / 2), snap(top))

    def full_column(self, nmos, pmos):
        box = self.gate(nmos)
        self.layout.rect("GatPoly", box[0], self.placed[nmos].activ[3], box[2], self.placed[pmos].activ[1])

    def narrow_column(self, nmos, pmos, side):
        """Join two gates on a neck along one edge, away from the drain strip on the other."""
        box = self.gate(nmos)
        x = box[0] + self.narrow / 2 if side == LEFT else box[2] - self.narrow / 2
        self.neck(snap(x), self.placed[nmos].activ[3], self.placed[pmos].activ[1])

    def gate_contact(self, name, number, x=None):
        x = self.centre(name) if x is None else snap(x)
        self.layout.poly_contact(x, self.track[number])
        return x

    def stubs(self, x, low, high, rising_track, falling_track):
        """A stub rising from y = low left of x to one track, and one falling from high right of x
        to a lower track. Each passes the other's track on a neck along its outer edge."""
        poly = self.poly
        offset, spread = snap((RULES["Gat.b"] + poly) / 2), snap((poly - self.narrow) / 2)
        rising = snap(x - offset)
        self.layout.rect("GatPoly", rising - poly / 2, low, rising + poly / 2, low + poly)
        self.neck(rising - spread, low, self.track[rising_track])
        self.layout.poly_contact(rising, self.track[rising_track])
        falling = snap(x + offset)
        self.layout.rect("GatPoly", falling - poly / 2, high - poly, falling + poly / 2, high)
        self.neck(falling + spread, self.track[falling_track], high)
        self.layout.poly_contact(falling, self.track[falling_track])
        return rising, falling

    def split_column(self, nmos, pmos, nmos_track, pmos_track):
        """Carry the NMOS gate up to its track and the PMOS gate down to its own.

        Where the NMOS track lies higher, the two stubs pass each other and
        any track between. They then stand on the column's left and right."""
        poly, track = self.poly, self.track
        low = self.placed[nmos].activ[3] + RULES["Gat.d"]
        high = self.placed[pmos].activ[1] - RULES["Gat.d"]
        if track[nmos_track] < track[pmos_track]:
            x = self.centre(nmos)
            self.layout.rect("GatPoly", x - poly / 2, low, x + poly / 2, track[nmos_track] + poly / 2)
            self.layout.rect("GatPoly", x - poly / 2, track[pmos_track] - poly / 2, x + poly / 2, high)
            self.layout.poly_contact(x, track[nmos_track])
            self.layout.poly_contact(x, track[pmos_track])
            return x, x
        return self.stubs(self.centre(nmos), low, high, nmos_track, pmos_track)

    def crossing(self, x, *numbers):
        """A GatPoly bar under the tracks with a poly contact on each track named."""
        self.neck(x, self.track[min(numbers)], self.track[max(numbers)])
        for number in numbers:
            self.layout.poly_contact(x, self.track[number])

    def jumper_between(self, left_edge, right_edge):
        """The middle of the room for a jumper between two GatPoly edges."""
        low = left_edge + RULES["Gat.b"] + self.poly / 2
        high = right_edge - RULES["Gat.b"] - self.poly / 2
        if high < low - 1e-6:
            raise LayoutError(f"{self.name}: no room for a jumper between x = {left_edge} and {right_edge}")
        return snap((low + high) / 2)

    def jumper(self, net, x, nmos_pads, pmos_pads, *numbers):
        """Join a net's NMOS and PMOS pads on a GatPoly bar, with contacts on T1, T5 and any track named."""
        self.crossing(x, 1, 5, *numbers)
        left, right = self.ends(x)
        self.layout.metal(net, left, min(box[3] for box in nmos_pads), right, self.track[1] + self.half)
        self.layout.metal(net, left, self.track[5] - self.half, right, max(box[1] for box in pmos_pads))

    def join_gap(self, net, left, right, x, *numbers):
        """Bridge the facing pads of two (NMOS, PMOS) columns on each row and join the rows on a jumper."""
        nmos_pads = (self.pad(left[0], RIGHT), self.pad(right[0], LEFT))
        pmos_pads = (self.pad(left[1], RIGHT), self.pad(right[1], LEFT))
        self.bridge(net, *nmos_pads)
        self.bridge(net, *pmos_pads)
        self.jumper(net, x, nmos_pads, pmos_pads, *numbers)
