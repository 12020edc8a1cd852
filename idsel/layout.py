# ----------------------------------------------------------------------
# layout.py  Cell assembly with klayout.db
# ----------------------------------------------------------------------

from collections import defaultdict

import klayout.db as db

from idsel.files import replacing
from idsel.kit import RULES
from idsel.template import GRID, TEMPLATE

LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "Metal1":      (8, 0),
    "Metal1.pin":  (8, 2),
    "Metal1.text": (8, 25),
    "pSD":         (14, 0),
    "NWell":       (31, 0),
    "ThickGateOx": (44, 0),
    "prBoundary":  (189, 4),
}

# device surrounds that the bands replace
BAND_LAYERS = ("NWell", "pSD", "ThickGateOx")

DBU = 0.001


class LayoutError(RuntimeError):
    pass


def _box(left, bottom, right, top):
    edges = [round(value / DBU) for value in (left, bottom, right, top)]
    step = round(GRID / DBU)
    if any(edge % step for edge in edges):
        drawn = ", ".join(f"{edge * DBU:.3f}" for edge in edges)
        raise LayoutError(f"box ({drawn}) is off the {GRID} um grid")
    return db.Box(*edges)


def _microns(box):
    return (box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU)


class PlacedDevice:
    """Where a device's Activ, gates and source/drain Metal1 landed, in um."""

    def __init__(self, activ, gates, pads):
        self.activ = activ
        self.gates = gates
        self.pads = pads


class CellLayout:

    def __init__(self, name, sites, template=TEMPLATE):
        self.name = name
        self.template = template
        self.width = round(sites * template.site_width, 3)
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.surrounds = defaultdict(db.Region)
        self.bands = defaultdict(db.Region)
        self.nets = defaultdict(db.Region)
        self.labels = {}

    # ------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------

    def rect(self, layer, left, bottom, right, top):
        try:
            self.top.shapes(self.index[layer]).insert(_box(left, bottom, right, top))
        except LayoutError as error:
            raise LayoutError(f"{self.name}: {layer} {error}") from None

    def metal(self, net, left, bottom, right, top):
        """Metal1 of a net, which becomes a pin where the net is a port."""
        self.rect("Metal1", left, bottom, right, top)
        self.nets[net].insert(_box(left, bottom, right, top))

    def contact(self, x, y):
        half = RULES["Cnt.a"] / 2
        self.rect("Cont", x - half, y - half, x + half, y + half)

    def poly_contact(self, x, y):
        """A contact on a GatPoly square that encloses it by Cnt.d on every side."""
        half = RULES["Cnt.a"] / 2 + RULES["Cnt.d"]
        self.rect("GatPoly", x - half, y - half, x + half, y + half)
        self.contact(x, y)

    def band(self, layer, left, bottom, right, top):
        try:
            self.bands[layer].insert(_box(left, bottom, right, top))
        except LayoutError as error:
            raise LayoutError(f"{self.name}: {layer} band {error}") from None

    def label(self, net, x, y):
        self.labels[net] = (x, y)

    # ------------------------------------------------------------------
    # Template
    # ------------------------------------------------------------------

    def rails(self):
        vss_bottom, vss_top, vdd_bottom, vdd_top = self.template.rail_edges
        self.metal("VSS", 0, vss_bottom, self.width, vss_top)
        self.metal("VDD", 0, vdd_bottom, self.width, vdd_top)
        self.label("VSS", self.width / 2, 0)
        self.label("VDD", self.width / 2, self.template.height)

    def template_bands(self, nwell_overhang=0.0, psd=True):
        template = self.template
        self.band("NWell", -nwell_overhang, template.nwell_bottom,
                  self.width + nwell_overhang, template.height + template.nwell_overhang)
        if psd:
            self.band("pSD", 0, template.psd_bottom, self.width, template.height + template.psd_overhang)
        self.band("ThickGateOx", 0, -template.thickox_overhang,
                  self.width, template.height + template.thickox_overhang)

    # ------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------

    def place(self, gds, activ_left, activ_bottom):
        """Flatten a Magic device so that its Activ starts at the given corner."""
        source = db.Layout()
        try:
            source.read(str(gds))
        except RuntimeError as error:
            raise LayoutError(f"{self.name}: cannot read device {gds}: {error}") from None
        tops = source.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{self.name}: device {gds} has {len(tops)} top cells")
        device = tops[0]
        device.flatten(True)

        def region(layer):
            info = source.find_layer(*LAYERS[layer])
            if info is None:
                return db.Region()
            return db.Region(device.shapes(info)).merged()

        activ = region("Activ")
        if activ.is_empty():
            raise LayoutError(f"{self.name}: device {gds} has no Activ")
        for index in source.layer_indexes():
            info = source.get_info(index)
            if (info.layer, info.datatype) not in LAYERS.values() and not device.shapes(index).is_empty():
                raise LayoutError(f"{self.name}: device {gds} draws on unexpected layer {info}")

        frame = activ.bbox()
        shift = db.Trans(round(activ_left / DBU) - frame.left, round(activ_bottom / DBU) - frame.bottom)
        for key, info in LAYERS.items():
            index = source.find_layer(*info)
            if index is None or key in ("Metal1.pin", "Metal1.text", "prBoundary"):
                continue
            shapes = db.Region(device.shapes(index)).transformed(shift)
            if key in BAND_LAYERS:
                self.surrounds[key] += shapes
            else:
                self.top.shapes(self.index[key]).insert(shapes)

        gates = (region("GatPoly") & activ).transformed(shift)
        pads = region("Metal1").transformed(shift)
        return PlacedDevice(
            _microns(activ.transformed(shift).bbox()),
            sorted(_microns(gate.bbox()) for gate in gates.each()),
            sorted(_microns(pad.bbox()) for pad in pads.each()),
        )

    # ------------------------------------------------------------------
    # Finish
    # ------------------------------------------------------------------

    def finish(self, ports):
        clip = _box(0, -10, self.width, self.template.height + 10)
        for layer in BAND_LAYERS:
            shapes = (self.surrounds[layer] & db.Region(clip)) + self.bands[layer]
            self.top.shapes(self.index[layer]).insert(shapes.merged())

        for layer in ("Activ", "GatPoly", "Metal1"):
            merged = db.Region(self.top.shapes(self.index[layer])).merged()
            self.top.shapes(self.index[layer]).clear()
            self.top.shapes(self.index[layer]).insert(merged)

        for port in ports:
            if port not in self.nets or port not in self.labels:
                raise LayoutError(f"{self.name}: port {port} has no Metal1 or no label")
            self.top.shapes(self.index["Metal1.pin"]).insert(self.nets[port].merged())
            x, y = self.labels[port]
            text = db.Text(port, db.Trans(round(x / DBU), round(y / DBU)))
            self.top.shapes(self.index["Metal1.text"]).insert(text)

        self.top.shapes(self.index["prBoundary"]).insert(_box(0, 0, self.width, self.template.height))
        return self

    def write(self, path):
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        with replacing(path) as partial:
            self.layout.write(partial, options)
        return path
