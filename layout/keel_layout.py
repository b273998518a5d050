# ============================================================================
# keel_layout.py   Drawn bit column and read-write slice
# ============================================================================

import argparse
import os
import re

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ----------------------------------------------------------------------------
# Layers (sky130A.lyp)
# ----------------------------------------------------------------------------

LAYERS = {
    "nwell":  (64, 20),
    "diff":   (65, 20),
    "tap":    (65, 44),
    "poly":   (66, 20),
    "licon":  (66, 44),
    "npc":    (95, 20),
    "nsdm":   (93, 44),
    "psdm":   (94, 20),
    "li":     (67, 20),
    "mcon":   (67, 44),
    "met1":   (68, 20),
    "via":    (68, 44),
    "met2":   (69, 20),
}
LABELS = {
    "met1": (68, 5),
    "met2": (69, 5),
}
PINS = {
    "met1": (68, 16),
    "met2": (69, 16),
}

# ----------------------------------------------------------------------------
# Rules used for placement (um)
# ----------------------------------------------------------------------------

CONTACT      = 0.17    # licon and mcon
VIA          = 0.15
GATE_CONTACT = 0.055   # diffusion contact to gate
DIFF_END     = 0.06    # diffusion beyond its last contact
POLY_END     = 0.13    # poly beyond diffusion
PAD_TO_DIFF  = 0.235   # poly contact to p-diffusion (0.19 to n-diffusion)
DIFF_SPACE   = 0.27
IMPLANT      = 0.125   # nsdm and psdm beyond diffusion
WELL_P       = 0.18    # nwell beyond p-diffusion and n-tap
WELL_N       = 0.34    # n-diffusion to nwell
STUB         = 0.26    # met1 stub height at an mcon and a via
TRACK        = 0.26    # met2 track width
TRACK_PITCH  = 0.42
THIN_TRACK   = 0.14    # met2 supply track beside the wordline landing
MET1_SPACE   = 0.14
MET2_SPACE   = 0.14
STRAP_PITCH  = 0.65    # met3 wordline tracks of one row, one a leg
STRAPS       = 4
THIN         = 0.14    # met1 and met2 minimum width


# ----------------------------------------------------------------------------
# Schematic sizes
# ----------------------------------------------------------------------------
# Every drawn device takes W and L from the block's own subcircuit, so the
# layout cannot drift from the schematic.

def read_sizes(block):
    path = os.path.join(ROOT, "spice", block + ".spice")
    sizes = {}
    inside = False
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                inside = words[1] == block
                continue
            if words[0].lower() == ".ends":
                inside = False
                continue
            if inside and words[0].lower().startswith("x") and "sky130_fd_pr__" in line:
                params = dict(re.findall(r"(\w+)=([\d.eE+-]+)", line))
                model = [w for w in words if w.startswith("sky130_fd_pr__")][0]
                sizes[words[0].lower()] = {
                    "kind": "pfet" if "pfet" in model else "nfet",
                    "w": float(params["w"]),
                    "l": float(params["l"]),
                    "nets": [n.lower() for n in words[1:5]],
                }
    if not sizes:
        raise SystemExit(f"keel_layout: no devices read from {path}")
    return sizes


def read_ports(block):
    """Port names of a subcircuit, continuation lines included."""
    path = os.path.join(ROOT, "spice", block + ".spice")
    ports = None
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if ports is not None:
                if words and words[0] == "+":
                    ports += [w.lower() for w in words[1:]]
                    continue
                return ports
            if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == block:
                ports = [w.lower() for w in words[2:]]
    if ports is None:
        raise SystemExit(f"keel_layout: no subcircuit {block} in {path}")
    return ports


class Sizes:
    """Devices of one block, each looked up by its schematic name."""

    def __init__(self, block):
        self.block = block
        self.devices = read_sizes(block)
        self.used = set()

    def __call__(self, name):
        if name not in self.devices:
            raise SystemExit(f"keel_layout: {self.block} has no device {name}")
        self.used.add(name)
        return self.devices[name]

    def expect(self, name, kind, nets=None):
        device = self(name)
        if device["kind"] != kind or (nets and device["nets"] != nets):
            raise SystemExit(f"keel_layout: {self.block}.{name} is {device['kind']} on "
                             f"{' '.join(device['nets'])}, drawn as {kind} on {' '.join(nets or [])}")
        return device["w"], device["l"]

    def check_all_drawn(self):
        missing = sorted(set(self.devices) - self.used)
        if missing:
            raise SystemExit(f"keel_layout: {self.block} devices not drawn: {' '.join(missing)}")


# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------

def dbu(value):
    return int(round(value * 1000))


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
        self.label_index = {name: layout.layer(*spec) for name, spec in LABELS.items()}
        self.pin_index = {name: layout.layer(*spec) for name, spec in PINS.items()}
        self.labels = []

    def box(self, layer, x1, y1, x2, y2):
        if x2 < x1:
            x1, x2 = x2, x1
        if y2 < y1:
            y1, y2 = y2, y1
        if x2 - x1 < 1e-6 or y2 - y1 < 1e-6:
            raise SystemExit(f"keel_layout: empty {layer} box at {x1:.3f} {y1:.3f}")
        self.cell.shapes(self.index[layer]).insert(db.Box(dbu(x1), dbu(y1), dbu(x2), dbu(y2)))

    def square(self, layer, x, y, size):
        x, y = round(x / 0.005) * 0.005, round(y / 0.005) * 0.005
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.labels.append(text)
        self.cell.shapes(self.label_index[layer]).insert(db.Text(text, db.Trans(dbu(x), dbu(y))))
        self.cell.shapes(self.pin_index[layer]).insert(db.Text(text, db.Trans(dbu(x), dbu(y))))

    def place(self, child, x, y, mirror_x=False):
        trans = db.Trans(db.Trans.M0 if mirror_x else db.Trans.R0, dbu(x), dbu(y))
        self.cell.insert(db.CellInstArray(child.cell_index(), trans))

    # contacts and vias
    def licon(self, x, y):
        self.square("licon", x, y, CONTACT)

    def mcon(self, x, y):
        self.square("mcon", x, y, CONTACT)

    def via(self, x, y):
        self.square("via", x, y, VIA)

    def met1_pad(self, x, y, tall=False):
        """Met1 around an mcon and a via at one point."""
        if tall:
            self.box("met1", x - STUB / 2, y - 0.17, x + STUB / 2, y + 0.17)
        else:
            self.box("met1", x - 0.17, y - STUB / 2, x + 0.17, y + STUB / 2)

    def up_to_met2(self, x, y, tall=False):
        self.mcon(x, y)
        self.met1_pad(x, y, tall)
        self.via(x, y)

    def poly_contact(self, x, y):
        """Poly pad, licon, npc and a vertical li pad at one point."""
        self.licon(x, y)
        self.box("poly", x - 0.165, y - 0.135, x + 0.165, y + 0.135)
        self.box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.box("li", x - 0.085, y - 0.175, x + 0.085, y + 0.175)

    def tap(self, x, y, kind):
        """Contacted tap with its implant; kind 'n' sits in an nwell."""
        self.box("tap", x - 0.205, y - 0.125, x + 0.205, y + 0.125)
        self.box("nsdm" if kind == "n" else "psdm", x - 0.33, y - 0.25, x + 0.33, y + 0.25)
        self.licon(x, y)
        self.box("li", x - 0.165, y - 0.085, x + 0.165, y + 0.085)

    def check_ports(self, block):
        ports = read_ports(block)
        if sorted(self.labels) != sorted(ports):
            raise SystemExit(f"keel_layout: {block} labels {' '.join(sorted(self.labels))} "
                             f"differ from its ports {' '.join(sorted(ports))}")


# ----------------------------------------------------------------------------
# Bit cell
# ----------------------------------------------------------------------------
# The cell is mirror-symmetric about x = 0, with q on the left and qb on the
# right. The cross-coupled nets cannot both cross the axis on one layer, so
# each crosses on li over the other inverter's gate poly, q at y1 and qb at
# y2.
#
# The nwell edge steps at the axis. It sits at its highest on the q half and
# at its lowest on the qb half, so that the crossings, which lie on opposite
# sides of a level edge, share their fringe between the well (vdda) and the
# substrate (vss) alike. A level edge gives q some 30 aF more to vss and qb
# some 36 aF more to vdda, which the vdda ramp at each wake turns into a
# skew of the power-up value toward q = 0.
#
# Abutted columns sit on different local wordlines, so the met1 wordline stops
# short of the cell sides. A via on the axis lifts it to a met2 landing long
# enough for any of the four met3 wordline tracks of its row to drop a via2.
# The vss track forks around the landing, and the vdda pair is kept thin there
# to stay clear of the bitlines.

class Bitcell:
    def __init__(self, layout):
        sizes = Sizes("keel_bitcell")
        w_pd, l_pd = sizes.expect("xpd_q", "nfet", ["q", "qb", "vss", "vss"])
        w_pd_b, l_pd_b = sizes.expect("xpd_qb", "nfet", ["qb", "q", "vss", "vss"])
        w_pu, l_pu = sizes.expect("xpu_q", "pfet", ["q", "qb", "vdda", "vdda"])
        w_pu_b, l_pu_b = sizes.expect("xpu_qb", "pfet", ["qb", "q", "vdda", "vdda"])
        w_pg, l_pg = sizes.expect("xpg_q", "nfet", ["bl", "wl", "q", "vss"])
        w_pg_b, l_pg_b = sizes.expect("xpg_qb", "nfet", ["blb", "wl", "qb", "vss"])
        if (w_pd, l_pd, w_pu, l_pu, w_pg, l_pg) != (w_pd_b, l_pd_b, w_pu_b, l_pu_b, w_pg_b, l_pg_b):
            raise SystemExit("keel_layout: keel_bitcell halves differ in size, the drawn cell is symmetric")
        if w_pg > w_pd - 0.34:
            raise SystemExit("keel_layout: keel_bitcell pass gate must be narrower than its pull-down")
        sizes.check_all_drawn()

        # columns (right half, the left is mirrored)
        self.x_gate = max(0.25, l_pd / 2 + GATE_CONTACT + CONTACT / 2)
        self.x_node = self.x_gate + 0.34
        self.x_jog = self.x_node + 0.16
        self.x_pass = self.x_jog + 0.075 + l_pg / 2
        self.x_bit = self.x_pass + l_pg / 2 + GATE_CONTACT + CONTACT / 2
        self.x_end = self.x_bit + CONTACT / 2 + DIFF_END
        self.half = self.x_end + DIFF_SPACE / 2

        # met2: wordline landing on the axis, vss fork, vdda, bitline
        self.x_landing = 0.14
        self.x_fork = (self.x_landing + MET2_SPACE + 0.005, self.x_landing + MET2_SPACE + 0.005 + THIN_TRACK)
        self.x_vdda_track = (self.x_fork[1] + MET2_SPACE + 0.005, self.x_fork[1] + MET2_SPACE + 0.005 + THIN_TRACK)
        self.x_vdda = sum(self.x_vdda_track) / 2
        if self.x_bit - TRACK / 2 - (self.x_vdda + TRACK / 2) < MET2_SPACE:
            raise SystemExit("keel_layout: keel_bitcell has no room for its vdda via beside the bitline")

        # rows
        self.y_wl = 0.425
        self.y_n = self.y_wl + CONTACT / 2 + 0.19
        self.row1 = self.y_n + w_pg / 2
        self.row2 = self.row1 + 0.34
        self.n_top = self.y_n + w_pd
        self.y1 = self.n_top + PAD_TO_DIFF + CONTACT / 2
        self.y2 = self.y1 + 0.42
        self.y_mid = (self.y1 + self.y2) / 2
        self.p_bot = self.y2 + CONTACT / 2 + PAD_TO_DIFF
        self.p_top = self.p_bot + w_pu
        self.p_row = self.p_bot + w_pu / 2
        self.height = round(self.p_top + DIFF_SPACE + 0.125, 3)
        self.well_q = self.p_bot - WELL_P
        self.well_qb = self.n_top + WELL_N

        # wordline landing between the vss via at y = 0 and the fork's join;
        # straps are the via2 centres that the array's met3 tracks may use
        self.wl_end = self.x_pass + CONTACT / 2 + 0.06
        self.y_vss_join = VIA / 2 + 0.055
        low = self.y_vss_join + MET2_SPACE + 0.005
        self.landing = (low, low + (STRAPS - 1) * STRAP_PITCH + 0.2 + 2 * 0.085)
        self.y_lift = low + 0.085 + VIA / 2
        self.straps = [low + 0.085 + 0.1 + k * STRAP_PITCH for k in range(STRAPS)]
        self.y_fork_join = self.landing[1] + MET2_SPACE + 0.005
        if self.half - self.wl_end < MET1_SPACE:
            raise SystemExit("keel_layout: keel_bitcell wordline reaches the cell side")
        if self.y_fork_join + THIN_TRACK + MET2_SPACE > self.height - 0.16:
            raise SystemExit("keel_layout: keel_bitcell too short for its wordline landing")
        if self.row2 + CONTACT / 2 + 0.04 > self.n_top:
            raise SystemExit("keel_layout: keel_bitcell pull-down too narrow for two contacts")

        self.cell = layout.create_cell("keel_bitcell")
        self.draw(Canvas(layout, self.cell), l_pd, l_pu, l_pg, w_pg)

    def draw(self, c, l_pd, l_pu, l_pg, w_pg):
        xg, xq, xj, xp, xb, xe, half = (self.x_gate, self.x_node, self.x_jog, self.x_pass,
                                        self.x_bit, self.x_end, self.half)
        bottom, top = self.landing
        y_n, n_top, p_bot, p_top, h = self.y_n, self.n_top, self.p_bot, self.p_top, self.height
        y1, y2, yw = self.y1, self.y2, self.y_wl

        # diffusion and implants
        c.box("diff", -xj, y_n, xj, n_top)
        c.box("diff", -xe, y_n, xe, y_n + w_pg)
        c.box("nsdm", -half, y_n - IMPLANT, half, n_top + IMPLANT)
        x_p = xq + CONTACT / 2 + DIFF_END
        c.box("diff", -x_p, p_bot, x_p, p_top)
        c.box("psdm", -x_p - IMPLANT, p_bot - IMPLANT, x_p + IMPLANT, h - 0.25)
        c.box("nwell", -half, self.well_q, 0, h + 0.305)
        c.box("nwell", 0, self.well_qb, half, h + 0.305)
        c.tap(0, 0, "p")
        c.tap(0, h, "n")

        for side in (-1, 1):
            # pull-down and pull-up gate, one poly line
            c.box("poly", side * (xg - l_pd / 2), y_n - POLY_END, side * (xg + l_pd / 2), y1 - 0.135)
            c.box("poly", side * (xg - l_pu / 2), n_top, side * (xg + l_pu / 2), p_top + POLY_END)

            # pass gate and its wordline contact
            c.box("poly", side * (xp - l_pg / 2), yw, side * (xp + l_pg / 2), y_n + w_pg + POLY_END)
            c.poly_contact(side * xp, yw)
            c.mcon(side * xp, yw)

            # storage node contacts and strap
            for y in (self.row1, self.row2, self.p_row):
                c.licon(side * xq, y)
            c.box("li", side * (xq - 0.085), self.row1 - 0.165, side * (xq + 0.085), self.p_row + 0.165)

            # bitline contact
            c.licon(side * xb, self.row1)
            c.box("li", side * (xb - 0.175), self.row1 - 0.085, side * (xb + 0.175), self.row1 + 0.085)
            c.mcon(side * xb, self.row1)
            c.box("met1", side * (xb - 0.17), self.row1 - 0.13, side * (xb + 0.17), self.row1 + 0.13)
            c.via(side * xb, self.row1)
            c.box("met2", side * (xb - TRACK / 2), -0.16, side * (xb + TRACK / 2), h + 0.16)

            # vdda track, wide at its rail via
            inner, outer = self.x_vdda_track
            c.box("met2", side * inner, -0.16, side * outer, h + 0.16)
            c.box("met2", side * (self.x_vdda - TRACK / 2), h - 0.16, side * (self.x_vdda + TRACK / 2), h + 0.16)
            c.via(side * self.x_vdda, h)

            # vss fork around the landing
            inner, outer = self.x_fork
            c.box("met2", side * inner, -0.16, side * outer, self.y_fork_join + THIN_TRACK)

        # cross-coupling: q to the right gate at y1, qb to the left gate at y2
        for side, y in ((1, y1), (-1, y2)):
            c.licon(side * xg, y)
            c.box("poly", side * xg - 0.165, y - 0.135, side * xg + 0.165, y + 0.135)
            c.box("li", -side * (xq + 0.085), y - 0.085, side * (xg + 0.085), y + 0.085)
            c.box("li", side * xg - 0.085, y - 0.165, side * xg + 0.085, y + 0.165)
        c.box("npc", -xg - 0.185, y1 - 0.185, xg + 0.185, y2 + 0.185)

        # ground and vdda contacts on the axis
        for y in (self.row1, self.row2):
            c.licon(0, y)
        c.licon(0, self.p_row)
        vdda_bottom = self.p_row - 0.165
        c.box("li", -0.085, -0.085, 0.085, 2 * self.y_mid - vdda_bottom)
        c.box("li", -0.085, vdda_bottom, 0.085, h + 0.085)
        c.mcon(0, 0)
        c.mcon(0, h)

        # vss on the axis below and above the landing, joined to the fork
        # The join at the rail spans no more than the via needs, because the
        # mirrored cell's landing starts just beyond it.
        fork, low, join = self.x_fork[1], self.y_vss_join, self.y_fork_join
        c.via(0, 0)
        c.box("met2", -fork, -low, fork, low)
        c.box("met2", -fork, join, fork, join + THIN_TRACK)
        c.box("met2", -TRACK / 2, join, TRACK / 2, h + 0.16)

        # rails
        c.box("met1", -half, -0.13, half, 0.13)
        c.box("met1", -half, h - 0.13, half, h + 0.13)

        # wordline, stopped inside the cell, and its lift to the landing
        c.box("met1", -self.wl_end, yw - 0.115, self.wl_end, yw + 0.115)
        c.box("met1", -0.16, min(yw, self.y_lift) - 0.13, 0.16, max(yw, self.y_lift) + 0.13)
        c.via(0, self.y_lift)
        c.box("met2", -self.x_landing, bottom, self.x_landing, top)


# ----------------------------------------------------------------------------
# Column: 16 cells, precharge and mux leg
# ----------------------------------------------------------------------------
# Cells are tiled in mirrored pairs that share the vss rail and tap at even
# rows and the vdda rail, tap and nwell at odd rows. The precharge and the
# mux PMOS sit in their own nwell on vdd below the cells.

ROWS = 16


class Column:
    def __init__(self, layout, bitcell):
        pre = Sizes("keel_precharge")
        w_pc, l_pc = pre.expect("xpc_bl", "pfet", ["bl", "pre_n", "vdd", "vdd"])
        w_pcb, l_pcb = pre.expect("xpc_blb", "pfet", ["blb", "pre_n", "vdd", "vdd"])
        w_eq, l_eq = pre.expect("xeq", "pfet", ["bl", "pre_n", "blb", "vdd"])
        pre.check_all_drawn()
        leg = Sizes("keel_muxleg")
        w_n, l_n = leg.expect("xn_bl", "nfet", ["bl", "sel", "dl", "vss"])
        w_nb, l_nb = leg.expect("xn_blb", "nfet", ["blb", "sel", "dlb", "vss"])
        w_p, l_p = leg.expect("xp_bl", "pfet", ["bl", "sel_n", "dl", "vdd"])
        w_pb, l_pb = leg.expect("xp_blb", "pfet", ["blb", "sel_n", "dlb", "vdd"])
        leg.check_all_drawn()
        if (w_pc, l_pc) != (w_pcb, l_pcb) or (w_n, l_n) != (w_nb, l_nb) or (w_p, l_p) != (w_pb, l_pb):
            raise SystemExit("keel_layout: the column foot is drawn symmetric, its bl and blb devices must match")
        if w_eq > w_pc:
            raise SystemExit("keel_layout: the equalizer must be no wider than the precharge devices")

        self.bitcell = bitcell
        self.width = 2 * bitcell.half
        self.cell = layout.create_cell("keel_column")
        c = Canvas(layout, self.cell)
        h = bitcell.height
        half = bitcell.half
        xb = bitcell.x_bit

        # cells, each wordline labelled on its met2 landing
        middle = sum(bitcell.landing) / 2
        for row in range(ROWS):
            if row % 2 == 0:
                c.place(bitcell.cell, 0, row * h)
                y_wl = row * h + middle
            else:
                c.place(bitcell.cell, 0, (row + 1) * h, mirror_x=True)
                y_wl = (row + 1) * h - middle
            c.label("met2", f"wl{row}", 0, y_wl)
        self.top = ROWS * h

        # vdd rail and well tap
        y_tap = -0.57
        c.tap(0, y_tap, "n")
        c.box("met1", -half, y_tap - 0.13, half, y_tap + 0.13)
        c.mcon(0, y_tap)
        c.label("met1", "vdd", -half + 0.3, y_tap)

        # precharge: vdd | pre_n | bl | pre_n | blb | pre_n | vdd on one diffusion
        x_jog = l_eq / 2 + 0.09
        x_gate = max(x_jog + 0.25 + l_pc / 2, l_eq / 2 + 2 * GATE_CONTACT + CONTACT + l_pc / 2)
        x_line = (l_eq / 2 + x_gate - l_pc / 2) / 2
        x_vdd = x_gate + l_pc / 2 + GATE_CONTACT + CONTACT / 2
        x_end = x_vdd + CONTACT / 2 + DIFF_END
        p_top = y_tap - 0.125 - DIFF_SPACE
        p_bot = p_top - w_pc
        p_mid = (p_top + p_bot) / 2
        c.box("diff", -x_end, p_bot, -x_jog, p_top)
        c.box("diff", x_jog, p_bot, x_end, p_top)
        c.box("diff", -x_jog, p_mid - w_eq / 2, x_jog, p_mid + w_eq / 2)
        c.box("psdm", -x_end - IMPLANT, p_bot - IMPLANT, x_end + IMPLANT, p_top + IMPLANT)
        for side in (-1, 1):
            c.box("poly", side * (x_gate - l_pc / 2), p_bot - 0.30, side * (x_gate + l_pc / 2), p_top + POLY_END)
            for y in (p_mid - 0.17, p_mid + 0.17):
                c.licon(side * x_vdd, y)
            c.box("li", side * x_vdd - 0.085, p_mid - 0.335, side * x_vdd + 0.085, y_tap + 0.085)
            c.mcon(side * x_vdd, y_tap)
            c.licon(side * x_line, p_mid)
            c.box("li", side * x_line - 0.085, p_mid - 0.165, side * x_line + 0.085, p_mid + 0.165)
            c.mcon(side * x_line, p_mid)
            c.box("met1", side * (xb + 0.16), p_mid - 0.13, side * (x_line - 0.145), p_mid + 0.13)
            c.via(side * xb, p_mid)
        c.box("poly", -l_eq / 2, p_bot - 0.30, l_eq / 2, p_mid + w_eq / 2 + POLY_END)
        c.box("poly", -x_gate - l_pc / 2, p_bot - 0.30, x_gate + l_pc / 2, p_bot - 0.15)
        y_pre = p_bot - 0.40
        c.poly_contact(0, y_pre)
        c.mcon(0, y_pre)
        c.box("met1", -half, y_pre - 0.13, half, y_pre + 0.13)
        c.label("met1", "pre_n", -half + 0.3, y_pre)

        # mux leg: bl | gate | dl on each side, PMOS above NMOS
        x_gate = xb - CONTACT / 2 - GATE_CONTACT - l_p / 2
        x_dl = x_gate - l_p / 2 - GATE_CONTACT - CONTACT / 2
        x_in = x_dl - CONTACT / 2 - DIFF_END
        x_out = xb + CONTACT / 2 + DIFF_END
        mp_top = y_pre - CONTACT / 2 - PAD_TO_DIFF
        mp_bot = mp_top - w_p
        y_seln = mp_bot - CONTACT / 2 - PAD_TO_DIFF
        well_bot = mp_bot - WELL_P
        mn_top = min(y_seln - 0.135 - 0.21 - POLY_END, well_bot - WELL_N)
        mn_bot = mn_top - w_n
        y_sel = mn_bot - CONTACT / 2 - 0.19
        self.bottom = y_sel - 0.215
        c.box("nwell", -x_out - WELL_P, well_bot, x_out + WELL_P, y_tap + 0.125 + WELL_P)
        c.box("psdm", -half, mp_bot - IMPLANT, half, mp_top + IMPLANT)
        for side in (-1, 1):
            c.box("nsdm", side * 0.33, mn_bot - IMPLANT, side * half, mn_top + IMPLANT)
        for top, bot, y_gate, l in ((mp_top, mp_bot, y_seln, l_p), (mn_top, mn_bot, y_sel, l_n)):
            mid = (top + bot) / 2
            rows = contact_rows(top - bot)
            for side in (-1, 1):
                c.box("diff", side * x_in, bot, side * x_out, top)
                c.box("poly", side * (x_gate - l / 2), y_gate, side * (x_gate + l / 2), top + POLY_END)
                c.poly_contact(side * x_gate, y_gate)
                c.mcon(side * x_gate, y_gate)
                for x in (xb, x_dl):
                    for y in rows:
                        c.licon(side * x, mid + y)
                    c.box("li", side * x - 0.085, mid + rows[0] - 0.165, side * x + 0.085, mid + rows[-1] + 0.165)
                    c.up_to_met2(side * x, mid, tall=True)
        for y, name in ((y_seln, "sel_n"), (y_sel, "sel")):
            c.box("met1", -half, y - 0.13, half, y + 0.13)
            c.label("met1", name, -half + 0.3, y)
        mn_mid = (mn_top + mn_bot) / 2
        mp_mid = (mp_top + mp_bot) / 2
        c.tap(0, mn_mid, "p")
        c.up_to_met2(0, mn_mid)

        # vertical lines
        for side, bit, data in ((-1, "bl", "dl"), (1, "blb", "dlb")):
            c.box("met2", side * (xb - TRACK / 2), mn_mid - 0.2, side * (xb + TRACK / 2), 0.13)
            c.label("met2", bit, side * xb, p_bot)
            c.box("met2", side * (x_dl - TRACK / 2), self.bottom, side * (x_dl + TRACK / 2), mp_mid + 0.2)
            c.label("met2", data, side * x_dl, self.bottom + 0.2)
        c.box("met2", -TRACK / 2, self.bottom, TRACK / 2, 0.13)
        c.label("met2", "vss", 0, self.bottom + 0.2)
        c.label("met2", "vdda", bitcell.x_vdda, h)
        self.height = self.top - self.bottom
        c.check_ports("keel_column")


def contact_rows(width):
    """Licon centres across a diffusion of this width, relative to its middle."""
    count = max(1, int((width - 0.08 - CONTACT) / 0.34 + 1e-9) + 1)
    span = (count - 1) * 0.34
    return [-span / 2 + i * 0.34 for i in range(count)]


# ----------------------------------------------------------------------------
# Read-write slice
# ----------------------------------------------------------------------------
# Every device is a vertical stick: contacted nodes and horizontal gates, W
# across. Each net has vertical met2 tracks. Gates reach the outer tracks on
# poly, nodes reach the inner tracks on met1 stubs, and horizontal met1
# jumpers join the tracks of one net. The sense amplifier is drawn in mirrored
# pairs about x = 0, its a side on the left, with the tail on the axis.

OUTER = [5.36 - 0.42 * i for i in range(6)]      # distance from the axis
INNER = [0.42 * i for i in range(7)]
DIFF_EDGE = OUTER[-1] - CONTACT / 2 - PAD_TO_DIFF
TAP_HALF = 2.8
GAP = 0.285     # diffusion edge to the centre of a met1 jumper below or above it


def merged(centres, half):
    """Via pads around the centres, joined where the gap between two is under the spacing rule."""
    spans = []
    for centre in sorted(centres):
        if spans and centre - half < spans[-1][1] + 0.14:
            spans[-1][1] = max(spans[-1][1], centre + half)
        else:
            spans.append([centre - half, centre + half])
    return spans


class Tracks:
    def __init__(self):
        self.spans = {}
        self.vias = {}

    def touch(self, net, x, y):
        key = (net, round(x, 3))
        low, high = self.spans.get(key, (y, y))
        self.spans[key] = (min(low, y), max(high, y))
        self.vias.setdefault(key, []).append(y)

    def draw(self, c):
        keys = sorted(self.spans)
        for i, (net, x) in enumerate(keys):
            low, high = self.spans[(net, x)]
            for other, x2 in keys[i + 1:]:
                low2, high2 = self.spans[(other, x2)]
                if other != net and abs(x - x2) < TRACK_PITCH - 1e-6 and low < high2 + 0.6 and low2 < high + 0.6:
                    raise SystemExit(f"keel_layout: tracks {net} and {other} collide at x = {x}")
            # minimum width between vias, to keep the coupling of long tracks low
            if high > low:
                c.box("met2", x - THIN / 2, low, x + THIN / 2, high)
            for start, end in merged(self.vias[(net, x)], 0.16):
                c.box("met2", x - TRACK / 2, start, x + TRACK / 2, end)


class Stick:
    """One diffusion with its nodes, gates and their wiring, on one side of the axis."""

    def __init__(self, kind, width, nodes, gates, outer, inner, comb=None, centred=False, contact=None):
        self.kind, self.width = kind, width
        self.centred = centred
        self.contact = contact
        self.nodes, self.gates = nodes, gates
        self.outer, self.inner = outer, inner
        self.comb = comb
        self.height = 2 * (DIFF_END + CONTACT / 2) + sum(2 * (CONTACT / 2 + GATE_CONTACT) + l for _, l in gates)

    def draw(self, c, tracks, side, bottom):
        """side -1 draws left of the axis, +1 mirrors it to the right."""
        def x(distance):
            return side * distance

        near, far = DIFF_EDGE - self.width, DIFF_EDGE
        if self.centred:
            near, far = -self.width / 2, self.width / 2
        c.box("diff", x(far), bottom, x(near), bottom + self.height)

        # nodes
        count = max(1, int((self.width - 0.08 - CONTACT) / 0.34 + 1e-9) + 1)
        span = (count - 1) * 0.34
        centre = (near + far) / 2
        strip = (centre - span / 2 - 0.165, centre + span / 2 + 0.165)
        y = bottom + DIFF_END + CONTACT / 2
        node_y = []
        for i, net in enumerate(self.nodes):
            node_y.append(y)
            for k in range(count):
                c.licon(x(centre - span / 2 + k * 0.34), y)
            c.box("li", x(strip[0]), y - 0.085, x(strip[1]), y + 0.085)
            if net is not None:
                track = self.inner[net]
                at = min(max(track, strip[0] + 0.085), strip[1] - 0.085)
                c.mcon(x(at), y)
                pads = sorted([(at - 0.145, at + 0.145), (track - 0.16, track + 0.16)])
                if pads[1][0] - pads[0][1] < 0.14:
                    pads = [(pads[0][0], max(pads[0][1], pads[1][1]))]
                else:
                    c.box("met1", x(pads[0][1]), y - THIN / 2, x(pads[1][0]), y + THIN / 2)
                for start, end in pads:
                    c.box("met1", x(start), y - STUB / 2, x(end), y + STUB / 2)
                c.via(x(track), y)
                tracks.touch(net, x(track), y)
            if i < len(self.gates):
                y += 2 * (CONTACT / 2 + GATE_CONTACT) + self.gates[i][1]

        # gates
        comb = [i for i, (net, _) in enumerate(self.gates) if net == self.comb]
        for i, (net, length) in enumerate(self.gates):
            if net == "dummy":
                self.dummy(c, x, i, node_y, length, near, far, strip)
                continue
            track = self.outer[net]
            y_gate = node_y[i] + CONTACT / 2 + GATE_CONTACT + length / 2
            reach = near - POLY_END
            if i in comb:
                c.box("poly", x(far + POLY_END + 0.17), y_gate - length / 2, x(reach), y_gate + length / 2)
                if i != comb[len(comb) // 2 if self.contact is None else self.contact]:
                    continue
            c.box("poly", x(track), y_gate - length / 2, x(reach), y_gate + length / 2)
            c.box("poly", x(track) - 0.165, y_gate - 0.135, x(track) + 0.165, y_gate + 0.135)
            c.licon(x(track), y_gate)
            c.box("li", x(track) - 0.085, y_gate - 0.175, x(track) + 0.085, y_gate + 0.175)
            c.up_to_met2(x(track), y_gate, tall=True)
            tracks.touch(net, x(track), y_gate)
        if comb:
            first = node_y[comb[0]] + CONTACT / 2 + GATE_CONTACT
            last = node_y[comb[-1]] + CONTACT / 2 + GATE_CONTACT + self.gates[comb[-1]][1]
            c.box("poly", x(far + POLY_END), first, x(far + POLY_END + 0.17), last)
        return bottom + self.height

    def dummy(self, c, x, index, node_y, length, near, far, strip):
        """End gate tied on the inner side to the node outside it, so it is shorted."""
        end = 0 if index == 0 else len(self.nodes) - 1
        inner = 1 if index == 0 else len(self.nodes) - 2
        if self.nodes[end] != self.nodes[inner]:
            raise SystemExit("keel_layout: a dummy gate needs the same net on both sides")
        y_gate = node_y[index] + CONTACT / 2 + GATE_CONTACT + length / 2
        y_node = node_y[end]
        pad = near - PAD_TO_DIFF - CONTACT / 2
        c.box("poly", x(pad - 0.165), y_gate - length / 2, x(far + POLY_END), y_gate + length / 2)
        c.box("poly", x(pad) - 0.165, y_gate - 0.135, x(pad) + 0.165, y_gate + 0.135)
        c.licon(x(pad), y_gate)
        c.box("npc", x(pad) - 0.185, y_gate - 0.185, x(pad) + 0.185, y_gate + 0.185)
        c.box("li", x(pad - 0.085), min(y_gate - 0.175, y_node - 0.085),
              x(pad + 0.085), max(y_gate + 0.175, y_node + 0.085))
        c.box("li", x(pad - 0.085), y_node - 0.085, x(strip[0] + 0.1), y_node + 0.085)


def fingers(sizes, name, kind, nets, count):
    w, l = sizes.expect(name, kind, nets)
    return round(w / count, 4), l


class Slice:
    def __init__(self, layout, column_width):
        self.width = 4 * column_width
        self.half = self.width / 2
        if OUTER[0] + 0.22 > self.half:
            raise SystemExit("keel_layout: four columns are too narrow for the slice tracks")
        self.cell = layout.create_cell("keel_rwslice")
        c = Canvas(layout, self.cell)
        self.c = c
        tracks = Tracks()
        self.tracks = tracks
        self.rails = []

        pre = Sizes("keel_precharge")
        write = Sizes("keel_writedriver")
        sense = Sizes("keel_sense")

        # track maps: outer (gates) and inner (nodes), as distance from the axis
        o = OUTER
        i = INNER
        write_outer = {"dl": o[1], "wen": o[2], "pre_n": o[3], "din": o[4], "din_n": o[5]}
        write_outer_right = {"dlb": o[1], "wen": o[2], "pre_n": o[3], "din": o[4]}
        write_inner = {"dl": i[1], "din_n": i[6], "vdd": i[4], "vss": i[5]}
        write_inner_right = {"dlb": i[1], "vdd": i[4], "vss": i[5]}
        a_outer = {"lb": o[5], "q": o[3], "sae": o[2], "dl": o[1]}
        # la and lb run over their NMOS, where no track of a moving net is near
        a_inner = {"tail": 0, "xa": 0.42, "la": 1.60, "qb": 2.24, "vdd": 2.66, "vss": 2.66}
        b_outer = {"la": o[5], "qb": o[3], "sae": o[2], "dlb": o[1]}
        b_inner = {"tail": 0, "xb": 0.42, "lb": 1.60, "q": 2.24, "vdd": 2.66, "vss": 2.66, "dout": 1.26}

        def both(inner, right):
            """Node map for a left stick whose nodes may lie on tracks right of the axis."""
            merged = dict(inner)
            merged.update({net: -x for net, x in right.items() if net not in inner})
            return merged

        write_nodes = both(write_inner, write_inner_right)
        write_nodes_right = both(write_inner_right, write_inner)

        # write path sticks; a stick alone in its row may reach tracks across the axis
        def left(kind, width, nodes, gates):
            return Stick(kind, width, nodes, gates, write_outer, write_nodes)

        def right(kind, width, nodes, gates):
            return Stick(kind, width, nodes, gates, write_outer_right, write_nodes_right)

        w_pc, l_pc = pre.expect("xpc_bl", "pfet", ["bl", "pre_n", "vdd", "vdd"])
        w_pcb, l_pcb = pre.expect("xpc_blb", "pfet", ["blb", "pre_n", "vdd", "vdd"])
        w_eq, l_eq = pre.expect("xeq", "pfet", ["bl", "pre_n", "blb", "vdd"])
        pre.check_all_drawn()
        w_ip, l_ip = write.expect("xinv_p", "pfet", ["din_n", "din", "vdd", "vdd"])
        w_in, l_in = write.expect("xinv_n", "nfet", ["din_n", "din", "vss", "vss"])
        w_ud, l_ud = write.expect("xup_dl", "pfet", ["dl", "dlb", "vdd", "vdd"])
        w_udb, l_udb = write.expect("xup_dlb", "pfet", ["dlb", "dl", "vdd", "vdd"])
        w_ed, l_ed = write.expect("xen_dl", "nfet", ["dl", "wen", "sdl", "vss"])
        w_dd, l_dd = write.expect("xdat_dl", "nfet", ["sdl", "din_n", "vss", "vss"])
        w_edb, l_edb = write.expect("xen_dlb", "nfet", ["dlb", "wen", "sdlb", "vss"])
        w_ddb, l_ddb = write.expect("xdat_dlb", "nfet", ["sdlb", "din", "vss", "vss"])
        write.check_all_drawn()
        if w_ed != w_dd or w_edb != w_ddb:
            raise SystemExit("keel_layout: a write stack is drawn on one diffusion, its devices must be equally wide")

        if (w_pc, l_pc) != (w_pcb, l_pcb) or (w_ud, l_ud) != (w_udb, l_udb) or (w_ed, l_ed) != (w_edb, l_edb):
            raise SystemExit("keel_layout: the dl and dlb halves of the write path are drawn as mirrors and must match")
        write_p = [
            (left("p", w_pc, ["vdd", "dl"], [("pre_n", l_pc)]),
             right("p", w_pcb, ["vdd", "dlb"], [("pre_n", l_pcb)])),
            (Stick("p", w_eq, ["dl", "dlb"], [("pre_n", l_eq)], write_outer,
                   {"dl": i[1], "dlb": -i[1]}, centred=True), None),
            (left("p", w_udb, ["vdd", "dlb"], [("dl", l_udb)]), None),
            (None, right("p", w_ud, ["vdd", "dl"], [("dlb", l_ud)])),
            (left("p", w_ip, ["vdd", "din_n"], [("din", l_ip)]), None),
        ]
        write_n = [
            (left("n", w_in, ["din_n", "vss"], [("din", l_in)]), None),
            (left("n", w_ed, ["dl", None, "vss"], [("wen", l_ed), ("din_n", l_dd)]),
             right("n", w_edb, ["dlb", None, "vss"], [("wen", l_edb), ("din", l_ddb)])),
        ]

        # sense sticks, a side; the b side is its mirror
        w_lp, l_lp = fingers(sense, "xlp_a", "pfet", ["la", "lb", "vdd", "vdd"], 2)
        fingers(sense, "xlp_b", "pfet", ["lb", "la", "vdd", "vdd"], 2)
        w_rs, l_rs = sense.expect("xrs_la", "pfet", ["la", "sae", "vdd", "vdd"])
        for name, node in (("xrs_lb", "lb"), ("xrs_xa", "xa"), ("xrs_xb", "xb")):
            if sense.expect(name, "pfet", [node, "sae", "vdd", "vdd"]) != (w_rs, l_rs):
                raise SystemExit("keel_layout: the four resets share one drawing and must match")
        w_pa, l_pa = sense.expect("xnb_pa", "pfet", ["qb", "lb", "vdd", "vdd"])
        sense.expect("xna_pa", "pfet", ["q", "la", "vdd", "vdd"])
        w_pb, l_pb = sense.expect("xnb_pb", "pfet", ["qb", "q", "vdd", "vdd"])
        sense.expect("xna_pb", "pfet", ["q", "qb", "vdd", "vdd"])
        w_dp, l_dp = fingers(sense, "xdrv_p", "pfet", ["dout", "qb", "vdd", "vdd"], 2)
        w_ln, l_ln = fingers(sense, "xln_a", "nfet", ["la", "lb", "xa", "vss"], 4)
        fingers(sense, "xln_b", "nfet", ["lb", "la", "xb", "vss"], 4)
        w_ip2, l_ip2 = fingers(sense, "xin_a", "nfet", ["xa", "dl", "tail", "vss"], 2)
        fingers(sense, "xin_b", "nfet", ["xb", "dlb", "tail", "vss"], 2)
        w_t, l_t = fingers(sense, "xtail", "nfet", ["tail", "sae", "vss", "vss"], 2)
        w_nb, l_nb = sense.expect("xnb_nb", "nfet", ["qb", "q", "nb", "vss"])
        w_na, l_na = sense.expect("xnb_na", "nfet", ["nb", "lb", "vss", "vss"])
        sense.expect("xna_nb", "nfet", ["q", "qb", "na", "vss"])
        sense.expect("xna_na", "nfet", ["na", "la", "vss", "vss"])
        w_dn, l_dn = sense.expect("xdrv_n", "nfet", ["dout", "qb", "vss", "vss"])
        sense.check_all_drawn()
        if w_nb != w_na:
            raise SystemExit("keel_layout: a NAND stack is drawn on one diffusion, its devices must be equally wide")

        def pair(kind, width, nodes, gates, comb=None, contact=None):
            """A stick in its a and b forms; b swaps the a and b nets."""
            swap = {"la": "lb", "lb": "la", "xa": "xb", "q": "qb", "qb": "q", "dl": "dlb"}
            a = Stick(kind, width, nodes, gates, a_outer, a_inner, comb, contact=contact)
            b = Stick(kind, width, [swap.get(n, n) if n else n for n in nodes],
                      [(swap.get(n, n), l) for n, l in gates], b_outer, b_inner, swap.get(comb, comb),
                      contact=contact)
            return a, b

        # Each side holds the output-latch half gated by the other side's latch
        # node (xnb on the a side, xna on the b side), so that la and lb each
        # reach all their gates on one track. The driver sits on the b side
        # with the qb gates, its NMOS at the foot of the write path.
        drive_p = Stick("p", w_dp, ["vdd", "dout", "vdd"], [("qb", l_dp), ("qb", l_dp)],
                        b_outer, b_inner, comb="qb")
        drive_n = Stick("n", w_dn, ["dout", "vss"], [("qb", l_dn)],
                        {"qb": b_outer["qb"]}, {"dout": b_inner["dout"], "vss": i[5]})
        latch_top = [
            (None, drive_p),
            pair("p", w_pb, ["qb", "vdd"], [("q", l_pb)]),
        ]
        latch_p = [
            pair("p", w_rs, ["la", "vdd", "xa"], [("sae", l_rs), ("sae", l_rs)], comb="sae", contact=0),
            pair("p", w_lp, ["vdd", "vdd", "la", "vdd", "vdd"],
                 [("dummy", l_lp), ("lb", l_lp), ("lb", l_lp), ("dummy", l_lp)], comb="lb", contact=0),
            pair("p", w_pa, ["vdd", "qb"], [("lb", l_pa)]),
        ]
        latch_n = [
            pair("n", w_nb, ["qb", None, "vss"], [("q", l_nb), ("lb", l_na)]),
            pair("n", w_ln, ["xa", "xa", "la", "xa", "la", "xa", "xa"],
                 [("dummy", l_ln)] + [("lb", l_ln)] * 4 + [("dummy", l_ln)], comb="lb", contact=-1),
            pair("n", w_ip2, ["tail", "tail", "xa", "tail", "tail"],
                 [("dummy", l_ip2), ("dl", l_ip2), ("dl", l_ip2), ("dummy", l_ip2)], comb="dl"),
            pair("n", w_t, ["vss", "tail"], [("sae", l_t)]),
        ]
        write_n.append((None, drive_n))

        # rows, top down
        y = -0.6
        well_tops, well_bottoms = [], []
        self.rail(y, "vdd", "n", [-i[4], i[4]])
        top_p = y - 0.125 - DIFF_SPACE
        y = self.stack(write_p, top_p)
        self.implant("psdm", y, top_p)
        well_tops.append(-0.6 + 0.125 + WELL_P)
        well_bottoms.append(y - WELL_P)
        y_jump = y - WELL_P - 0.3
        self.jumper(y_jump, "din_n", [-write_outer["din_n"], -write_inner["din_n"]])
        for net in ("pre_n", "din", "wen"):
            y_jump -= 0.42
            self.jumper(y_jump, net, [-write_outer[net], write_outer_right[net]])
        y_rail = y_jump - 0.42
        self.rail(y_rail, "vss", "p", [-i[5], i[5], -o[0], o[0]])
        top_n = y_rail - 0.125 - DIFF_SPACE
        y = self.stack(write_n, top_n)
        self.implant("nsdm", y, top_n)
        y_jump = y - 0.42
        self.jumper(y_jump, "dl", [-write_outer["dl"], -write_inner["dl"]])
        self.jumper(y_jump, "dlb", [write_outer_right["dlb"], write_inner_right["dlb"]])
        y_rail = y_jump - WELL_N - 0.3
        self.rail(y_rail, "vdd", "n", [-i[4], i[4], -a_inner["vdd"], b_inner["vdd"]])
        well_tops.append(y_rail + 0.125 + WELL_P)
        top_p = y_rail - 0.125 - DIFF_SPACE
        y = self.stack(latch_top, top_p)

        # q and qb cross the axis above the latch, with vdd between them
        y -= GAP
        self.jumper(y, "q", [b_inner["q"], -a_outer["q"]])
        y -= TRACK_PITCH
        self.shield(y, "vdd", [-a_inner["vdd"], b_inner["vdd"]], b_inner["vdd"] + 0.16)
        y -= TRACK_PITCH
        self.jumper(y, "qb", [-a_inner["qb"], b_outer["qb"]])
        y = self.stack(latch_p, y - GAP)
        self.implant("psdm", y, top_p)
        well_bottoms.append(y - WELL_P)

        # la and lb cross the axis at the well edge, with a vss tap between them
        # The tap implant joins the PMOS implant above, which lies closer than
        # the implant spacing rule.
        implant_top = y - IMPLANT
        y -= GAP
        self.jumper(y, "la", [-a_inner["la"], b_outer["la"]])
        y -= TRACK_PITCH
        self.shield(y, "vss", [-a_inner["vss"], b_inner["vss"]], b_inner["vss"] + 0.16)
        self.tap_row(y, 1.0, implant_top)
        y -= TRACK_PITCH
        self.jumper(y, "lb", [b_inner["lb"], -a_outer["lb"]])
        top_n = y - GAP
        y = self.stack(latch_n, top_n)
        self.implant("nsdm", y, top_n)
        y -= GAP
        self.jumper(y, "sae", [-a_outer["sae"], b_outer["sae"]])
        y_rail = y - TRACK_PITCH
        self.rail(y_rail, "vss", "p", [-a_inner["vss"], b_inner["vss"], -o[0], o[0]])
        self.bottom = y_rail - 0.4
        for top, bottom in zip(well_tops, well_bottoms):
            c.box("nwell", -self.half, bottom, self.half, top)

        # npc bands over the gate contacts
        for side in (-1, 1):
            c.box("npc", side * (OUTER[-1] - 0.185), self.bottom + 0.2, side * (OUTER[0] + 0.185), -0.3)

        tracks.draw(c)
        self.height = -self.bottom
        self.label_ports(write_outer, write_inner, write_inner_right, a_outer, b_inner)
        c.check_ports("keel_rwslice")

    def stack(self, rows, top):
        """Stick rows from top down, each row a stick on the left and its mirror on the right."""
        y = top
        for left, right in rows:
            height = max(s.height for s in (left, right) if s)
            bottom = y - height
            if left:
                left.draw(self.c, self.tracks, -1, bottom)
            if right:
                right.draw(self.c, self.tracks, 1, bottom)
            y = bottom - DIFF_SPACE
        return y + DIFF_SPACE

    def implant(self, layer, low, high):
        self.c.box(layer, -DIFF_EDGE - IMPLANT, low - IMPLANT, DIFF_EDGE + IMPLANT, high + IMPLANT)

    def rail(self, y, net, kind, xs):
        c = self.c
        c.box("met1", -self.half, y - 0.13, self.half, y + 0.13)
        c.box("tap", -TAP_HALF, y - 0.125, TAP_HALF, y + 0.125)
        c.box("nsdm" if kind == "n" else "psdm", -TAP_HALF - IMPLANT, y - 0.25, TAP_HALF + IMPLANT, y + 0.25)
        c.box("li", -TAP_HALF + 0.04, y - 0.085, TAP_HALF - 0.04, y + 0.085)
        for k in range(12):
            x = -TAP_HALF + 0.3 + k * (2 * TAP_HALF - 0.6) / 11
            c.licon(x, y)
            c.mcon(x, y)
        for x in xs:
            c.via(x, y)
            self.tracks.touch(net, x, y)
        self.rails.append((net, y))

    def shield(self, y, net, xs, reach):
        """A met1 line of a quiet net between two jumpers, tied to its tracks."""
        self.c.box("met1", -reach, y - THIN / 2, reach, y + THIN / 2)
        for x in xs:
            self.c.box("met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
            self.c.via(x, y)
            self.tracks.touch(net, x, y)

    def tap_row(self, y, half, implant_top):
        """A short substrate tap under a vss line, contacted up to met1."""
        c = self.c
        c.box("tap", -half, y - 0.125, half, y + 0.125)
        c.box("psdm", -half - IMPLANT, y - 0.25, half + IMPLANT, implant_top)
        c.box("li", -half + 0.04, y - 0.085, half - 0.04, y + 0.085)
        c.box("met1", -half + 0.04, y - 0.13, half - 0.04, y + 0.13)
        count = int((2 * half - 0.6) / 0.36) + 1
        for k in range(count):
            x = -half + 0.3 + k * (2 * half - 0.6) / (count - 1)
            c.licon(x, y)
            c.mcon(x, y)

    def jumper(self, y, net, xs):
        self.c.box("met1", min(xs), y - THIN / 2, max(xs), y + THIN / 2)
        for start, end in merged(xs, 0.16):
            self.c.box("met1", start, y - 0.13, end, y + 0.13)
        for x in xs:
            self.c.via(x, y)
            self.tracks.touch(net, x, y)

    def label_ports(self, write_outer, write_inner, write_inner_right, a_outer, b_inner):
        spans = self.tracks.spans
        for net, x in (("pre_n", -write_outer["pre_n"]), ("wen", -write_outer["wen"]),
                       ("din", -write_outer["din"]), ("sae", -a_outer["sae"]),
                       ("dl", -write_inner["dl"]), ("dlb", write_inner_right["dlb"]),
                       ("dout", b_inner["dout"])):
            low, high = spans[(net, round(x, 3))]
            self.c.label("met2", net, x, (low + high) / 2)
        for net, y in self.rails[:2]:
            self.c.label("met1", net, -self.half + 0.3, y)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def write(layout, cell, path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    options = db.SaveLayoutOptions()
    options.add_cell(cell.cell_index())
    layout.write(path, options)


def main():
    parser = argparse.ArgumentParser(description="Draw keel_column and keel_rwslice")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "layout"))
    args = parser.parse_args()

    layout = new_layout()
    bitcell = Bitcell(layout)
    column = Column(layout, bitcell)
    write(layout, column.cell, os.path.join(args.out, "keel_column.gds"))
    rwslice = Slice(layout, column.width)
    write(layout, rwslice.cell, os.path.join(args.out, "keel_rwslice.gds"))
    print(f"keel_bitcell  {2 * bitcell.half:.3f} x {bitcell.height:.3f} um")
    print(f"keel_column   {column.width:.3f} x {column.height:.3f} um")
    print(f"keel_rwslice  {rwslice.width:.3f} x {rwslice.height:.3f} um")


if __name__ == "__main__":
    main()
