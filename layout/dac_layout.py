import os
import sys

import klayout.db as db

# device sizes in um, as in cells/dac_p_half.spice and cells/dac_n_half.spice
# (width, length); a multi-finger device keeps the total width
# The kit's models change a device's current with its finger width, so the bias's
# mirror references must be fingers of the source units' width (40 um in the P half,
# 2 um in the N half). Single wide references moved every level by 3 % and 15 % with
# the earlier 10 um fingers of the P half.
SIZES = {
    "p": {
        "source": (320, 4),
        "cascode": (80, 1),
        "switch": (16, 0.35),
        "driver_up": (0.42, 0.6),
        "driver_down": (1, 0.15),
        "segment_driver_up": (1, 0.15),
        "segment_driver_down": (0.42, 0.6),
        "inverter_up": (0.84, 0.15),
        "inverter_down": (0.42, 0.15),
        "divider": (8, 4),
        "steer": ((8, 0.35), (4, 0.35), (2, 0.35), (1, 0.35)),
        "spare_switch": (1, 0.35),
        "half_source": (10, 4),
        "half_cascode": (2.5, 1),
        "half_switch": (0.5, 0.35),
        "decap": (30, 15),
        "dump_decap": (16, 16),
        "filter_length": 75,
    },
    "n": {
        "source": (16, 10),
        "cascode": (16, 0.5),
        "switch": (4, 0.15),
        "driver_up": (2, 0.15),
        "driver_down": (0.42, 1),
        "segment_driver_up": (1, 1),
        "segment_driver_down": (1, 0.15),
        "inverter_up": (0.84, 0.15),
        "inverter_down": (0.42, 0.15),
        "divider": (16, 2),
        "steer": ((2, 0.15), (2, 0.15), (2, 0.15), (2, 0.15)),
        "spare_switch": (2, 0.15),
        "half_source": (0.5, 10),
        "half_cascode": (0.5, 0.5),
        "half_switch": (2, 0.15),
        "decap": (30, 15),
    },
}

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20), "polyres": (66, 13),
    "boundary": (235, 4),
}
LABEL = {"li": 67, "m1": 68, "m2": 69, "m3": 70, "m4": 71}

KIT_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
BUFFER = "sky130_fd_sc_hd__buf_1"
TAP_CELL = "sky130_fd_sc_hd__tapvpwrvgnd_1"

SD = 0.54        # source and drain strip
CONTACT = 0.17
PITCH = 0.36     # contact pitch along a strip
WIRE = 0.3
METAL_ORDER = ["li", "m1", "m2", "m3", "m4"]


def snap(value):
    return int(round(value * 200)) * 5


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*spec) for key, spec in LAYERS.items()}
        self.regions = {key: db.Region() for key in ("nwell", "nsdm", "psdm", "lvtn")}
        self.kit = None

    def box(self, layer, x0, y0, x1, y1):
        shape = db.Box(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        if layer in self.regions:
            self.regions[layer].insert(shape)
        else:
            self.top.shapes(self.index[layer]).insert(shape)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def hwire(self, layer, x0, x1, y, width=WIRE):
        self.box(layer, x0, y - width / 2, x1, y + width / 2)

    def vwire(self, layer, x, y0, y1, width=WIRE):
        self.box(layer, x - width / 2, y0, x + width / 2, y1)

    def via(self, x, y, low, high):
        """stack of cuts from metal low up to metal high, with pads"""
        pads = {"li": 0.33, "m1": 0.33, "m2": 0.38, "m3": 0.5, "m4": 0.5}
        cuts = {"m1": ("mcon", 0.17), "m2": ("via1", 0.15), "m3": ("via2", 0.2), "m4": ("via3", 0.2)}
        first, last = METAL_ORDER.index(low), METAL_ORDER.index(high)
        for level in range(first, last + 1):
            metal = METAL_ORDER[level]
            self.square(metal, x, y, pads[metal])
            if level > first:
                cut, size = cuts[metal]
                self.square(cut, x, y, size)

    def label(self, layer, x, y, text):
        number = LABEL[layer]
        self.top.shapes(self.layout.layer(number, 5)).insert(db.Text(text, snap(x), snap(y)))
        self.top.shapes(self.layout.layer(number, 16)).insert(
            db.Box(snap(x - 0.07), snap(y - 0.07), snap(x + 0.07), snap(y + 0.07)))

    def name(self, layer, x, y, text):
        """an inner net's name, as text alone: no pin, so no port"""
        self.top.shapes(self.layout.layer(LABEL[layer], 5)).insert(db.Text(text, snap(x), snap(y)))

    def contacts(self, x, y0, y1, cut):
        """a column of cuts between y0 and y1, centred"""
        count = max(1, int((y1 - y0 - CONTACT) / PITCH) + 1)
        span = (count - 1) * PITCH
        start = (y0 + y1) / 2 - span / 2
        for index in range(count):
            self.square(cut, x, start + index * PITCH, CONTACT)
        return start - CONTACT / 2, start + span + CONTACT / 2

    def mos(self, x0, y0, w, l, straps, pmos, lvt=False, flip=False, dummies=(),
            up_to=None, down_to=None, down_bar=True, pad="left"):
        """Fingers along x from x0, diffusion from y0 to y0 + w. straps says for each
        source or drain strip whether its metal 1 runs up ('u') to a bar above the device
        or down ('d') to one below, past the gates' poly bar and gate pad. flip mirrors
        the device in y. Dummy gates take a poly contact under the upper bar instead."""
        fingers = len(straps) - 1
        y1 = y0 + w
        sign = -1 if flip else 1
        low, high = (y1, y0) if flip else (y0, y1)

        def y(offset, side):
            # offset beyond the diffusion edge on the 'u' side (side 1) or 'd' side (side -1)
            return high + sign * offset if side > 0 else low - sign * offset

        up_y = up_to if up_to is not None else y(0.6, 1)
        down_y = down_to if down_to is not None else y(1.3, -1)
        gate_y = y(0.535, -1)
        width = (fingers + 1) * SD + fingers * l
        self.box("diff", x0, y0, x0 + width, y1)
        self.box("psdm" if pmos else "nsdm", x0 - 0.125, y0 - 0.125, x0 + width + 0.125, y1 + 0.125)
        if lvt:
            self.box("lvtn", x0 - 0.18, y0 - 0.18, x0 + width + 0.18, y1 + 0.18)

        centres = [x0 + SD / 2 + index * (SD + l) for index in range(fingers + 1)]
        for centre, strap in zip(centres, straps):
            bottom, top = self.contacts(centre, y0 + 0.04, y1 - 0.04, "licon")
            self.contacts(centre, y0 + 0.04, y1 - 0.04, "mcon")
            self.box("li", centre - CONTACT / 2, bottom - 0.08, centre + CONTACT / 2, top + 0.08)
            if strap == "u":
                ends = (bottom - 0.06, up_y + 0.15) if not flip else (up_y - 0.15, top + 0.06)
            elif strap == "d":
                ends = (down_y - 0.15, top + 0.06) if not flip else (bottom - 0.06, down_y + 0.15)
            else:
                ends = (bottom - 0.06, top + 0.06)
            self.vwire("m1", centre, ends[0], ends[1], 0.29)
        ups = [c for c, s in zip(centres, straps) if s == "u"]
        downs = [c for c, s in zip(centres, straps) if s == "d"]
        if ups:
            self.hwire("m1", ups[0] - 0.145, ups[-1] + 0.145, up_y)
        if downs and down_bar:
            self.hwire("m1", downs[0] - 0.145, downs[-1] + 0.145, down_y)

        gates = [x0 + SD + index * (SD + l) for index in range(fingers)]
        real = [g for index, g in enumerate(gates) if index not in dummies]
        for index, gate in enumerate(gates):
            if index in dummies:
                contact_y = y(0.6, 1)
                self.box("poly", gate, y(0.13, -1), gate + l, contact_y + sign * 0.185)
                self.gate_contact(gate + l / 2, contact_y)
            else:
                self.box("poly", gate, y(0.13, 1), gate + l, gate_y)
        if real:
            if pad is None:
                self.box("poly", real[0], gate_y - 0.185, real[-1] + l, gate_y + 0.185)
                return {"x": centres, "up": up_y, "down": down_y, "pad": None,
                        "left": x0, "right": x0 + width, "y0": y0, "y1": y1}
            if pad == "left":
                pad_x = x0 - 0.685
                self.box("poly", pad_x - 0.185, gate_y - 0.185, real[-1] + l, gate_y + 0.185)
            else:
                pad_x = x0 + width + 0.685
                self.box("poly", real[0], gate_y - 0.185, pad_x + 0.185, gate_y + 0.185)
            self.gate_contact(pad_x, gate_y)
        else:
            pad_x = None
        return {"x": centres, "up": up_y, "down": down_y, "pad": (pad_x, gate_y),
                "left": x0, "right": x0 + width, "y0": y0, "y1": y1}

    def gate_contact(self, x, y):
        self.square("poly", x, y, 0.37)
        self.square("licon", x, y, CONTACT)
        self.square("npc", x, y, 0.37)
        self.square("li", x, y, 0.33)
        self.square("mcon", x, y, CONTACT)
        self.square("m1", x, y, 0.33)

    def tap_strip(self, x0, y0, x1, y1, ntype, metal=True):
        """substrate or well tap with contacts up to metal 1, or up to li alone"""
        self.box("tap", x0, y0, x1, y1)
        self.box("nsdm" if ntype else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        self.box("li", x0, y0, x1, y1)
        if metal:
            self.box("m1", x0, y0, x1, y1)
        if x1 - x0 > y1 - y0:
            count = int((x1 - x0 - 1.2) / 0.5)
            for index in range(count):
                x = x0 + 0.6 + CONTACT / 2 + index * 0.5
                self.square("licon", x, (y0 + y1) / 2, CONTACT)
                if metal:
                    self.square("mcon", x, (y0 + y1) / 2, CONTACT)
        else:
            count = int((y1 - y0 - 1.2) / 0.5)
            for index in range(count):
                y = y0 + 0.6 + CONTACT / 2 + index * 0.5
                self.square("licon", (x0 + x1) / 2, y, CONTACT)
                if metal:
                    self.square("mcon", (x0 + x1) / 2, y, CONTACT)

    def ring(self, x0, y0, x1, y1, ntype, sides="lrbt"):
        strip = 0.41
        if "b" in sides:
            self.tap_strip(x0, y0, x1, y0 + strip, ntype)
        if "t" in sides:
            self.tap_strip(x0, y1 - strip, x1, y1, ntype)
        if "l" in sides:
            self.tap_strip(x0, y0, x0 + strip, y1, ntype)
        if "r" in sides:
            self.tap_strip(x1 - strip, y0, x1, y1, ntype)

    def kit_cell(self, name):
        if self.kit is None:
            self.kit = db.Layout()
            self.kit.read(KIT_GDS)
        existing = self.layout.cell(name)
        if existing is not None:
            return existing
        cell = self.layout.create_cell(name)
        cell.copy_tree(self.kit.cell(name))
        return cell

    def place(self, name, x, y):
        cell = self.kit_cell(name)
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(snap(x), snap(y))))

    def finish(self, path):
        # small gaps closed; an implant yields where the other one is drawn
        def closed(region, distance):
            grow = snap(distance)
            return region.merged().sized(grow).sized(-grow)
        nsdm = closed(self.regions["nsdm"], 0.2)
        psdm = closed(self.regions["psdm"], 0.2)
        psdm_raw = self.regions["psdm"].merged()
        nsdm_raw = self.regions["nsdm"].merged()
        final = {
            "nwell": closed(self.regions["nwell"], 0.7),
            "lvtn": closed(self.regions["lvtn"], 0.2),
            "nsdm": nsdm - psdm_raw,
            "psdm": psdm - nsdm_raw,
        }
        for key, region in final.items():
            self.top.shapes(self.index[key]).insert(region)
        for key in ("m1", "m2", "m3", "m4", "li", "poly"):
            merged = db.Region(self.top.shapes(self.index[key])).merged()
            self.top.shapes(self.index[key]).clear()
            self.top.shapes(self.index[key]).insert(merged)
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)


def fingers_for(width):
    return 2 if width >= 2 else 1


def build(half):
    """draws dac_p_half (half 'p') or dac_n_half (half 'n')"""
    sizes = SIZES[half]
    pmos_half = half == "p"
    canvas = Canvas("dac_%s_half" % half)

    # floorplan in x
    left_ring = 4.0
    array_x = 84.0
    steer_x = 7.5
    steer_pitch = 12.5
    column_pitch = 19.0 if pmos_half else 23.5
    block_pitch = 3.6 if pmos_half else 3.4

    # coarse source array
    # Each source has one two-finger unit in every row, and units at (row, column) and
    # (3 - row, 7 - column) belong to the same source, so linear gradients cancel in both
    # directions. The outer rows hold all eight sources alike and need no dummy row; a
    # dummy gate ends each row. Dummies are tied to the rail on every terminal, so LVS
    # drops them.
    source_w, source_l = sizes["source"]
    unit_w = source_w / 8.0
    order = [[0, 1, 2, 3, 4, 5, 6, 7], [4, 5, 6, 7, 0, 1, 2, 3],
             [3, 2, 1, 0, 7, 6, 5, 4], [7, 6, 5, 4, 3, 2, 1, 0]]
    array_y = 8.0
    row_pitch = unit_w + 7.0
    # Fingers taller than 15 um lie out of the channel taps' reach, so each row splits
    # into four pieces of two units, each with its own dummies, and well taps stand
    # between the pieces and at both ends.
    pieces = 4 if unit_w > 15 else 1
    piece_units = 8 // pieces
    straps = ["u", "u"] + ["d", "u"] * piece_units + ["u"]
    tap_gap = 0.5
    rows = []
    row_taps = []
    for row, units in enumerate(order):
        y0 = array_y + row * row_pitch
        x0 = array_x
        parts = []
        for piece in range(pieces):
            part = canvas.mos(x0, y0, unit_w, source_l, straps, pmos_half,
                              dummies=(0, len(straps) - 2), down_bar=False,
                              pad="left" if piece == 0 else None)
            parts.append(part)
            x0 = part["right"] + 2 * tap_gap + 0.41
        device = dict(parts[0])
        device["right"] = parts[-1]["right"]
        device["drains"] = [part["x"][2 + 2 * unit] for part in parts for unit in range(piece_units)]
        if pieces > 1:
            edges = [parts[0]["left"] - tap_gap - 0.41] + [part["right"] + tap_gap for part in parts]
            row_taps.append((edges, y0, device["up"]))
            device["start"] = edges[0]
            canvas.box("poly", parts[0]["x"][1], device["pad"][1] - 0.185,
                       parts[-1]["x"][-2], device["pad"][1] + 0.185)
        else:
            device["start"] = device["x"][-1]
        rows.append((device, units))
    array_right = max(device["right"] for device, _ in rows) + (tap_gap + 0.41 if pieces > 1 else 0)
    array_top = rows[-1][0]["up"] + 0.15

    # divider, interdigitated about its centre
    divider_w, divider_l = sizes["divider"]
    pattern = [0, 1, 0, 2, 0, 1, 0, 3, 4, 0, 1, 0, 2, 0, 1, 0]
    divider_y = array_top + 0.5 + 3.85
    divider = canvas.mos(array_x, divider_y, divider_w / 2, divider_l,
                         ["u", "u"] + ["d", "u"] * 16 + ["u"], pmos_half, lvt=True,
                         dummies=(0, 33), down_bar=False, pad="left" if pmos_half else "right")
    ring_right = max(array_right, divider["right"]) + 1.5

    # cascode row
    cascode_w, cascode_l = sizes["cascode"]
    cascode_finger = cascode_w / 4
    row_finger = max(cascode_finger, sizes["half_cascode"][0])
    cascode_y = divider["up"] + 0.15 + 0.5 + 1.45
    tap_y = cascode_y + row_finger + 0.6
    vbc_y = cascode_y - 0.535

    # switch row and buses
    switch_y = tap_y + 1.3
    switch_fingers = [sizes["switch"][0] / fingers_for(sizes["switch"][0])]
    for width, _ in sizes["steer"]:
        switch_fingers.append(width / fingers_for(width))
    switch_fingers += [sizes["half_switch"][0], sizes["spare_switch"][0]]
    switch_top = switch_y + max(switch_fingers) + 0.6
    # the dump bus runs between sum and segment and shields one from the other
    sum_y = switch_top + 0.8
    dump_y = sum_y + 0.8
    segment_y = dump_y + 0.8

    # driver rows
    vdd_y = segment_y + 1.0
    kinds = ("driver", "segment_driver", "inverter")
    up_width = max(sizes[kind + "_up"][0] for kind in kinds)
    down_width = max(sizes[kind + "_down"][0] for kind in kinds)
    pfet_top = vdd_y + 0.6 + up_width
    middle_y = pfet_top + 1.3
    nfet_y = middle_y + 1.3
    substrate_tap_y = nfet_y + down_width + 0.6
    vss_y = nfet_y + down_width + 1.6
    low_y = vss_y + 0.8
    # the P half's coarse dump drivers pull down to dump_level, a rail of its own
    level_y = low_y + 0.8
    hop_y = (level_y if pmos_half else low_y) + 0.8
    buffer_y = hop_y + 0.9
    label_y = buffer_y + 4.1
    top_y = label_y + 0.7

    buffers = []

    def block(x0, kind, low_net_y):
        """driver or inverter: pull-up below, pull-down above, output bar between them"""
        up_w, up_l = sizes[kind + "_up"]
        down_w, down_l = sizes[kind + "_down"]
        pull_up = canvas.mos(x0, pfet_top - up_w, up_w, up_l, ["u", "d"], True, flip=True,
                             up_to=vdd_y, down_to=middle_y, down_bar=False)
        pull_down = canvas.mos(x0, nfet_y, down_w, down_l, ["u", "d"], False,
                               up_to=low_net_y, down_to=middle_y, down_bar=False)
        pad_x = x0 - 0.685
        canvas.vwire("m1", pad_x, pull_up["pad"][1] - 0.165, pull_down["pad"][1] + 0.165, 0.33)
        outs = [pull_up["x"][1], pull_down["x"][1]]
        canvas.hwire("m1", min(outs) - 0.145, max(outs + [x0 + 1.2]) + 0.145, middle_y)
        canvas.via(pull_up["x"][0], vdd_y, "m1", "m2")
        canvas.via(pull_down["x"][0], low_net_y, "m1", "m2")
        return {"pad_x": pad_x, "out_x": x0 + 1.2}

    def chain(inverter, driver):
        canvas.hwire("m1", inverter["out_x"], driver["pad_x"] + 0.165, middle_y)

    def from_buffer(blocks_fed, buffer_x, port):
        xs = [b["pad_x"] for b in blocks_fed]
        for x in xs:
            canvas.vwire("m1", x, middle_y, hop_y + 0.165, 0.33)
            canvas.via(x, hop_y, "m1", "m2")
        canvas.hwire("m2", min(xs) - 0.19, max(xs) + 0.19, hop_y, 0.38)
        x_pin = buffer_x + 1.14
        canvas.vwire("m2", x_pin, hop_y, buffer_y + 1.87, 0.3)
        canvas.square("mcon", x_pin, buffer_y + 1.87, CONTACT)
        canvas.via(x_pin, buffer_y + 1.87, "m1", "m2")
        a_pin = buffer_x + 0.275
        canvas.square("mcon", a_pin, buffer_y + 1.17, CONTACT)
        canvas.via(a_pin, buffer_y + 1.17, "m1", "m2")
        canvas.vwire("m2", a_pin, buffer_y + 1.17, label_y + 0.3, 0.3)
        canvas.label("m2", a_pin, label_y, port)
        canvas.place(BUFFER, buffer_x, buffer_y)
        buffers.append(buffer_x)

    def switch(x0, width, length, drain_bus_y):
        """steering switch, its gate risen to the driver's output bar straight above"""
        nf = fingers_for(width)
        straps = ["u", "d", "u"] if nf == 2 else ["u", "d"]
        device = canvas.mos(x0, switch_y, width / nf, length, straps, pmos_half, lvt=True,
                            up_to=switch_top, down_to=tap_y)
        canvas.vwire("m1", device["x"][0], switch_top, drain_bus_y + 0.165, 0.29)
        canvas.via(device["x"][0], drain_bus_y, "m1", "m2")
        pad_x, pad_y = device["pad"]
        canvas.via(pad_x, pad_y, "m1", "m3")
        canvas.vwire("m3", pad_x, pad_y, middle_y, 0.4)
        canvas.via(pad_x, middle_y, "m1", "m3")
        return device

    # coarse source columns
    switch_w, switch_l = sizes["switch"]
    # tests/faults/layout_dropped_via.patch finds the node via by the lines around it:
    # keep those lines as they are.
    node_x = {}
    tap_x = {}
    for column in range(8):
        left = array_x + column * column_pitch
        cascode = canvas.mos(left + 1.2, cascode_y, cascode_finger, cascode_l,
                             ["u", "d", "u", "d", "u"], pmos_half, lvt=pmos_half, up_to=tap_y)
        node_x[column] = cascode["x"][2]
        canvas.via(cascode["x"][2], cascode["down"], "m1", "m3")
        canvas.via(cascode["pad"][0], cascode["pad"][1], "m1", "m2")
        base = left + 1.0 + 0.87
        drains = (sum_y, segment_y, dump_y)
        names = ("out_sel", "seg_sel", "dump_sel")
        tap_x[column] = cascode["x"][0]
        last = None
        for index in range(3):
            kind = "segment_driver" if names[index] == "seg_sel" else "driver"
            if pmos_half:
                driver_x = base + block_pitch * index
                driver = block(driver_x, kind, level_y if names[index] == "dump_sel" else vss_y)
                from_buffer([driver], driver["pad_x"] - 1.14, "%s%d" % (names[index], column))
            else:
                inverter_x = base + block_pitch * 2 * index
                driver_x = inverter_x + block_pitch
                inverter = block(inverter_x, "inverter", vss_y)
                driver = block(driver_x, kind, vss_y)
                chain(inverter, driver)
                from_buffer([inverter], inverter["pad_x"] - 1.14, "%s%d" % (names[index], column))
            last = switch(driver_x + 1.885, switch_w, switch_l, drains[index])
        canvas.hwire("m1", cascode["x"][0] - 0.145, last["x"][1] + 0.145, tap_y)
        canvas.place(TAP_CELL, buffers[-3] - 0.46, buffer_y)
        canvas.place(TAP_CELL, buffers[-1] + 1.38, buffer_y)

    # array drains, one track a source
    for device, units in rows:
        for unit, source in enumerate(units):
            x = device["drains"][unit]
            track = device["y0"] - 1.3 - 0.6 * source
            canvas.vwire("m1", x, track - 0.2, device["y0"] - 1.3, 0.29)
            canvas.via(x, track, "m1", "m2")
            canvas.hwire("m2", min(x, node_x[source]) - 0.2, max(x, node_x[source]) + 0.2, track)
            canvas.via(node_x[source], track, "m2", "m3")
    bottom_track = rows[0][0]["y0"] - 1.3 - 0.6 * 7
    for source in range(8):
        canvas.vwire("m3", node_x[source], bottom_track - 0.25, cascode_y - 1.3, 0.4)
    for device, _ in rows:
        canvas.hwire("m1", device["start"], ring_right, device["up"])
    for edges, y0, up_y in row_taps:
        for x in edges:
            canvas.tap_strip(x, y0, x + 0.41, up_y + 0.15, pmos_half)

    # mirror gate line
    vb_x = array_x - 0.685
    for device, _ in rows:
        canvas.via(vb_x, device["pad"][1], "m1", "m3")
    dump_low_x = left_ring + 1.2
    if pmos_half:
        # The P divider's gates sit on dump_low, off the mirror line.
        canvas.via(vb_x, divider["pad"][1], "m1", "m2")
        canvas.hwire("m2", dump_low_x, vb_x, divider["pad"][1], 0.38)
        canvas.via(dump_low_x, divider["pad"][1], "m2", "m3")
    else:
        canvas.via(vb_x, divider["pad"][1], "m1", "m3")
    canvas.vwire("m3", vb_x, rows[0][0]["pad"][1], rows[-1][0]["pad"][1], 0.4)
    canvas.label("m3", vb_x, rows[0][0]["pad"][1] + 1.0, "vb")

    # steering columns, then the half-unit's
    steer_sizes = list(sizes["steer"]) + [sizes["half_switch"]]
    leg_x = []
    leg_bars = []
    for index, (width, length) in enumerate(steer_sizes):
        base = steer_x + index * steer_pitch + 0.87
        first = block(base, "driver", vss_y)
        inverter = block(base + block_pitch, "inverter", vss_y)
        second = block(base + 2 * block_pitch, "driver", low_y if pmos_half else vss_y)
        chain(inverter, second)
        port = "fine%d" % (3 - index) if index < 4 else "half_on"
        from_buffer([first, inverter], first["pad_x"] - 1.14, port)
        canvas.place(TAP_CELL, buffers[-1] - 0.46, buffer_y)
        canvas.place(TAP_CELL, buffers[-1] + 1.38, buffer_y)
        if pmos_half:
            first_switch = switch(base + 1.885, width, length, sum_y)
            second_switch = switch(base + 2 * block_pitch + 1.885, width, length, dump_y)
        else:
            first_switch = switch(base + 1.885, width, length, dump_y)
            second_switch = switch(base + 2 * block_pitch + 1.885, width, length, sum_y)
        canvas.hwire("m1", first_switch["x"][1] - 0.145, second_switch["x"][1] + 0.145, tap_y)
        leg_x.append(first_switch["x"][1])
        leg_bars.append(second_switch["x"][1])

    # the fifth divider output always dumps
    spare_w, spare_l = sizes["spare_switch"]
    spare_x0 = steer_x + 5 * steer_pitch + 1.2
    spare = canvas.mos(spare_x0, switch_y, spare_w, spare_l, ["u", "d"], pmos_half, lvt=True,
                       up_to=switch_top, down_to=tap_y)
    canvas.vwire("m1", spare["x"][0], switch_top, dump_y + 0.165, 0.29)
    canvas.via(spare["x"][0], dump_y, "m1", "m2")
    spare_gate_y = low_y if pmos_half else vdd_y
    canvas.via(spare["pad"][0], spare["pad"][1], "m1", "m3")
    canvas.vwire("m3", spare["pad"][0], spare["pad"][1], spare_gate_y, 0.4)
    canvas.via(spare["pad"][0], spare_gate_y, "m2", "m3")
    leg_x.insert(4, spare["x"][1])

    # divider outputs to their steering pairs
    for unit, leg in enumerate(pattern):
        x = divider["x"][2 + 2 * unit]
        track = divider["y0"] - 1.3 - 0.6 * leg
        canvas.vwire("m1", x, track - 0.2, divider["y0"] - 1.3, 0.29)
        canvas.via(x, track, "m1", "m2")
    for leg in range(5):
        track = divider["y0"] - 1.3 - 0.6 * leg
        xs = [divider["x"][2 + 2 * unit] for unit, value in enumerate(pattern) if value == leg]
        canvas.hwire("m2", leg_x[leg] - 0.2, max(xs) + 0.2, track)
        canvas.via(leg_x[leg], track, "m2", "m3")
        canvas.vwire("m3", leg_x[leg], track, tap_y, 0.4)
        canvas.via(leg_x[leg], tap_y, "m1", "m3")

    # half-unit cascode
    half_column = steer_x + 4 * steer_pitch + 0.87
    half_w, half_l = sizes["half_cascode"]
    half_cascode_x = half_column + 1.885 + 0.87 + 0.5
    half_cascode = canvas.mos(half_cascode_x, cascode_y, half_w, half_l, ["u", "d"], pmos_half,
                              lvt=pmos_half, up_to=tap_y)
    canvas.hwire("m1", half_cascode["x"][0] - 0.145, leg_bars[4] + 0.145, tap_y)
    canvas.via(half_cascode["pad"][0], vbc_y, "m1", "m2")
    canvas.via(half_cascode["x"][1], half_cascode["down"], "m1", "m3")

    # mirror line decaps
    decap_w, decap_l = sizes["decap"]
    decap_y = 8.0
    decap_pitch = decap_l + 2 * SD + 2.2
    decaps = []
    for index, gate in enumerate(("vbc", "vbc", "vb", "vb")):
        x0 = steer_x + index * decap_pitch
        lvt = gate == "vbc" or not pmos_half
        device = canvas.mos(x0, decap_y, decap_w, decap_l, ["u", "d"], pmos_half, lvt=lvt)
        decaps.append(device)
    canvas.hwire("m1", left_ring, decaps[-1]["x"][0] + 0.145, decaps[0]["up"])
    canvas.hwire("m1", left_ring, decaps[-1]["x"][1] + 0.145, decaps[0]["down"])
    gate_y = decaps[0]["pad"][1]
    for device in decaps:
        canvas.via(device["pad"][0], gate_y, "m1", "m2")
    canvas.hwire("m2", decaps[0]["pad"][0], decaps[1]["pad"][0], gate_y, 0.38)
    canvas.hwire("m2", decaps[2]["pad"][0], vb_x, gate_y, 0.38)
    canvas.via(vb_x, gate_y, "m2", "m3")
    canvas.vwire("m3", vb_x, gate_y, rows[0][0]["pad"][1], 0.4)
    vbc_x = decaps[1]["pad"][0]
    canvas.via(vbc_x, gate_y, "m2", "m3")
    canvas.vwire("m3", vbc_x, gate_y, vbc_y, 0.4)
    canvas.via(vbc_x, vbc_y, "m2", "m3")
    last_cascode_pad = array_x + 7 * column_pitch + 1.2 - 0.685
    canvas.hwire("m2", vbc_x, last_cascode_pad, vbc_y, 0.38)
    canvas.label("m2", vbc_x + 1.0, vbc_y, "vbc")

    # half-unit source, straight under its cascode
    upper_y = decaps[0]["up"] + 0.15 + 3.0
    half_source_w, half_source_l = sizes["half_source"]
    half_x = half_cascode["x"][1] - SD / 2 - half_source_l - SD
    half_source = canvas.mos(half_x, upper_y + 1.45, half_source_w, half_source_l, ["u", "d"],
                             pmos_half)
    canvas.via(half_source["x"][1], half_source["down"], "m1", "m3")
    canvas.vwire("m3", half_source["x"][1], half_source["down"], half_cascode["down"], 0.4)
    canvas.via(half_source["pad"][0], half_source["pad"][1], "m1", "m2")
    canvas.hwire("m2", half_source["pad"][0], vb_x, half_source["pad"][1], 0.38)
    canvas.via(vb_x, half_source["pad"][1], "m2", "m3")
    canvas.via(half_source["x"][0], half_source["up"], "m1", "m2")
    canvas.hwire("m2", left_ring + 0.2, half_source["x"][0], half_source["up"], 0.38)
    canvas.via(left_ring + 0.2, half_source["up"], "m1", "m2")

    # divider gate line and segment rail
    divider_pad_y = divider["pad"][1]
    if pmos_half:
        canvas.vwire("m3", vb_x, rows[-1][0]["pad"][1], divider_pad_y, 0.4)
    else:
        canvas.vwire("m3", vb_x, rows[-1][0]["pad"][1], half_source["pad"][1], 0.4)
        canvas.via(divider["pad"][0], divider_pad_y, "m1", "m3")
        canvas.vwire("m3", divider["pad"][0], divider_pad_y, vbc_y, 0.4)
        canvas.via(divider["pad"][0], vbc_y, "m2", "m3")
    segment_x = array_x - 2.0
    canvas.hwire("m1", segment_x - 0.2, divider["x"][0], divider["up"])
    canvas.via(segment_x, divider["up"], "m1", "m3")
    canvas.vwire("m3", segment_x, divider["up"], segment_y, 0.4)
    canvas.via(segment_x, segment_y, "m2", "m3")

    # dump_low filter and decap
    if pmos_half:
        dump_decap_w, dump_decap_l = sizes["dump_decap"]
        dump_decap = canvas.mos(steer_x, upper_y + 1.45, dump_decap_w, dump_decap_l, ["u", "d"], True)
        canvas.hwire("m1", left_ring, dump_decap["x"][0] + 0.145, dump_decap["up"])
        canvas.hwire("m1", left_ring, dump_decap["x"][1] + 0.145, dump_decap["down"])
        canvas.via(dump_decap["pad"][0], dump_decap["pad"][1], "m1", "m2")
        canvas.hwire("m2", dump_low_x, dump_decap["pad"][0], dump_decap["pad"][1], 0.38)
        canvas.via(dump_low_x, dump_decap["pad"][1], "m2", "m3")
        # Each head holds the kit's 0.19 um by 2 um contact, and Magic reads l as the
        # marked body plus 0.16 um.
        head = 2.16
        body = sizes["filter_length"] - 0.16
        resistor_x = 2.0
        top_head = vbc_y + 4.0
        bottom_head = top_head - body - head
        low, high = bottom_head - head / 2, top_head + head / 2
        for layer, margin in (("poly", 0), ("rpm", 0.2), ("psdm", 0.11), ("npc", 0.095)):
            half_width = max(0.175 + margin, 0.635) if layer == "rpm" else 0.175 + margin
            canvas.box(layer, resistor_x - half_width, low - margin, resistor_x + half_width, high + margin)
        canvas.box("polyres", resistor_x - 0.175, low + head - 0.08, resistor_x + 0.175, high - head + 0.08)
        for centre in (bottom_head, top_head):
            canvas.box("licon", resistor_x - 0.095, centre - 1.0, resistor_x + 0.095, centre + 1.0)
            for layer in ("li", "m1"):
                canvas.box(layer, resistor_x - 0.175, centre - head / 2, resistor_x + 0.175, centre + head / 2)
            for step in range(-2, 3):
                canvas.square("mcon", resistor_x, centre + step * 0.36, CONTACT)
            canvas.square("via1", resistor_x, centre, 0.15)
            canvas.square("m2", resistor_x, centre, 0.38)
        canvas.hwire("m2", resistor_x, dump_low_x, bottom_head, 0.38)
        canvas.via(dump_low_x, bottom_head, "m2", "m3")
        canvas.vwire("m3", dump_low_x, min(bottom_head, dump_decap["pad"][1]), low_y, 0.4)
        canvas.via(dump_low_x, low_y, "m2", "m3")
        canvas.hwire("m2", resistor_x, vb_x, top_head, 0.38)
        canvas.via(vb_x, top_head, "m2", "m3")
        canvas.vwire("m3", vb_x, divider_pad_y, top_head, 0.4)
        canvas.hwire("m2", dump_low_x, spare["pad"][0] + 0.3, low_y, 0.4)

    # buses toward sum
    right_edge = ring_right + 2.5
    canvas.hwire("m2", steer_x - 1.0, ring_right + 1.0, sum_y, 0.4)
    canvas.label("m2", ring_right + 0.8, sum_y, "sum")
    canvas.hwire("m2", segment_x - 0.25, array_x + 8 * column_pitch, segment_y, 0.4)
    canvas.hwire("m2", 0.0, right_edge, dump_y, 0.4)
    canvas.hwire("m2", 0.0, right_edge, vss_y, 0.4)
    if pmos_half:
        canvas.hwire("m2", array_x, right_edge, level_y, 0.4)
        canvas.label("m2", right_edge - 1.0, level_y, "dump_level")
    canvas.hwire("m2", left_ring, ring_right + 1.25, vdd_y, 0.4)
    for x in (0.205, right_edge - 0.205):
        canvas.via(x, vss_y, "m1", "m2")
        if pmos_half:
            canvas.via(x, dump_y, "m1", "m2")
    for x in (left_ring + 0.205, ring_right + 0.205):
        canvas.via(x, vdd_y, "m1", "m2")
    if not pmos_half:
        for x in (left_ring + 1.0, ring_right - 1.0):
            canvas.via(x, dump_y, "m2", "m3")
            canvas.vwire("m3", x, dump_y, vdd_y, 0.4)
            canvas.via(x, vdd_y, "m2", "m3")

    # buffer row rails and well
    # The supply riser stands beyond the ring, clear of every switch gate riser.
    first = min(buffers) - 0.46
    last = max(buffers) + 1.84
    canvas.hwire("m1", 0.0, right_edge, buffer_y, 0.48)
    supply_x = ring_right + 1.0
    canvas.hwire("m1", first, supply_x + 0.25, buffer_y + 2.72, 0.48)
    canvas.box("nwell", first - 0.19, buffer_y + 1.305, last + 0.19, buffer_y + 2.91)
    canvas.via(supply_x, buffer_y + 2.72, "m1", "m3")
    canvas.vwire("m3", supply_x, vdd_y, buffer_y + 2.72, 0.4)
    canvas.via(supply_x, vdd_y, "m2", "m3")

    # latch-up taps
    # Channel and driver taps stay in li, since metal 1 risers cross them.
    decap_strips = []
    for device in decaps:
        x = device["right"] + 0.4
        canvas.tap_strip(x, device["down"] - 0.15, x + 0.41, device["up"] + 0.15, pmos_half)
        decap_strips.append(x + 0.41)
    canvas.hwire("m1", decaps[-1]["x"][0], decap_strips[-1], decaps[0]["up"])
    canvas.hwire("m1", decaps[-1]["x"][1], decap_strips[-1], decaps[0]["down"])
    x = half_source["right"] + 0.4
    canvas.tap_strip(x, half_source["y0"] - 0.3, x + 0.41, half_source["up"] + 0.15, pmos_half)
    canvas.hwire("m1", half_source["x"][0], x + 0.41, half_source["up"])
    if pmos_half:
        x = dump_decap["right"] + 0.4
        canvas.tap_strip(x, dump_decap["down"] - 0.15, x + 0.41, dump_decap["up"] + 0.15, True)
        canvas.hwire("m1", dump_decap["x"][0], x + 0.41, dump_decap["up"])
        canvas.hwire("m1", dump_decap["x"][1], x + 0.41, dump_decap["down"])
    for device, _ in rows:
        y = device["y0"] - 3.4
        canvas.tap_strip(array_x, y - 0.205, ring_right + 0.41, y + 0.205, pmos_half, metal=False)
    y = divider["y0"] - 2.2
    canvas.tap_strip(array_x, y - 0.205, ring_right + 0.41, y + 0.205, pmos_half, metal=False)
    supply_y = vdd_y if pmos_half else vss_y
    for column in range(8):
        x = array_x + column * column_pitch + (8.5 if pmos_half else 9.9)
        canvas.tap_strip(x - 0.205, cascode_y - 0.3, x + 0.205, cascode_y + row_finger + 0.2, pmos_half)
        middle = cascode_y + row_finger / 2
        canvas.via(x, middle, "m1", "m3")
        canvas.vwire("m3", x, middle, supply_y, 0.4)
        canvas.via(x, supply_y, "m2", "m3")
    canvas.tap_strip(left_ring, cascode_y + 1.8, half_cascode_x - 1.2, cascode_y + 2.21, pmos_half)
    canvas.tap_strip(0.0, substrate_tap_y, right_edge, substrate_tap_y + 0.41, False, metal=False)

    # inner net names
    # The extracted netlist takes its inner nets' names from the match with the schematic.
    # These texts keep the probed nets findable by name when the match fails.
    for column in range(8):
        canvas.name("m3", node_x[column], cascode_y - 2.0, "xsource%d_node" % column)
        canvas.name("m1", tap_x[column], tap_y, "xsource%d_tap" % column)
    for leg, net in enumerate(("leg8", "leg4", "leg2", "leg1", "spare")):
        canvas.name("m3", leg_x[leg], tap_y - 1.0, net)
    canvas.name("m2", segment_x + 1.0, segment_y, "segment")
    canvas.name("m3", half_source["x"][1], half_cascode["down"] - 1.0, "half_node")
    canvas.name("m1", half_cascode["x"][0], tap_y, "half_tap")
    if pmos_half:
        canvas.name("m3", dump_low_x, low_y - 1.0, "dump_low")

    # wells and guard rings
    canvas.ring(0.0, 0.0, right_edge, top_y, False)
    inner_top = vdd_y if pmos_half else dump_y - 0.4
    canvas.ring(left_ring, 1.5, ring_right + 0.41, inner_top, pmos_half, sides="lrb")
    canvas.tap_strip(left_ring, vdd_y - 0.205, ring_right + 0.41, vdd_y + 0.205, True)
    if pmos_half:
        canvas.box("nwell", left_ring - 0.18, 1.32, ring_right + 0.59, pfet_top + 1.2)
        canvas.label("m1", left_ring + 0.2, 20.0, "vdd")
    else:
        canvas.box("nwell", left_ring - 0.18, vdd_y - 0.6, ring_right + 0.59, pfet_top + 1.2)
        canvas.label("m1", left_ring + 2.0, vdd_y, "vdd")
        canvas.hwire("m1", 0.0, left_ring + 0.41, 1.705, 0.41)
        canvas.hwire("m1", ring_right, right_edge, 1.705, 0.41)
    canvas.label("m1", 0.2, 20.0, "vss")
    canvas.box("boundary", 0.0, 0.0, right_edge, top_y)

    return canvas


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout"
    for half in ("p", "n"):
        canvas = build(half)
        canvas.finish(os.path.join(out, "dac_%s_half.gds" % half))


if __name__ == "__main__":
    main()
