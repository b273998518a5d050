# ============================================================================
# keel_layout.py   Drawn bit column and read-write slice
# ============================================================================

import argparse
import os
import re
import sys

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
    "li":   (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
}
PINS = {
    "li":   (67, 16),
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
LI_EXT       = 0.08    # li beyond a licon on two opposite sides
DIFF_SPACE   = 0.27
IMPLANT      = 0.125   # nsdm and psdm beyond diffusion
WELL_P       = 0.18    # nwell beyond p-diffusion and n-tap
WELL_N       = 0.34    # n-diffusion to nwell
STUB         = 0.26    # met1 stub height at an mcon and a via
TRACK        = 0.26    # met2 track width
TRACK_PITCH  = 0.42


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

    def box(self, layer, x1, y1, x2, y2):
        if x2 < x1:
            x1, x2 = x2, x1
        if y2 < y1:
            y1, y2 = y2, y1
        if x2 - x1 < 1e-6 or y2 - y1 < 1e-6:
            raise SystemExit(f"keel_layout: empty {layer} box at {x1:.3f} {y1:.3f}")
        self.cell.shapes(self.index[layer]).insert(db.Box(dbu(x1), dbu(y1), dbu(x2), dbu(y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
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

    def poly_contact(self, x, y, poly_wide=True):
        """Poly pad, licon, npc and a vertical li pad at one point."""
        self.licon(x, y)
        if poly_wide:
            self.box("poly", x - 0.165, y - 0.135, x + 0.165, y + 0.135)
        else:
            self.box("poly", x - 0.135, y - 0.165, x + 0.135, y + 0.165)
        self.box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.box("li", x - 0.085, y - 0.175, x + 0.085, y + 0.175)

    def tap(self, x, y, kind, width=0.41):
        """Contacted tap with its implant; kind 'n' sits in an nwell."""
        self.box("tap", x - width / 2, y - 0.125, x + width / 2, y + 0.125)
        self.box("nsdm" if kind == "n" else "psdm", x - width / 2 - IMPLANT, y - 0.25,
                 x + width / 2 + IMPLANT, y + 0.25)
        count = max(1, int((width - 0.24 + 0.17) / 0.34))
        span = (count - 1) * 0.34
        for i in range(count):
            self.licon(x - span / 2 + i * 0.34, y)
        self.box("li", x - span / 2 - 0.165, y - 0.085, x + span / 2 + 0.165, y + 0.085)


# ----------------------------------------------------------------------------
# Bit cell
# ----------------------------------------------------------------------------
# The cell is mirror-symmetric about x = 0, with q on the left and qb on the
# right. The cross-coupled nets cannot both cross the axis on one layer, so
# each crosses on li over the other inverter's gate poly, q at y1 and qb at
# y2. The nwell edge lies halfway between y1 and y2, so that both crossings
# see the same spacings to the rails and diffusions.

class Bitcell:
    def __init__(self, layout):
        sizes = Sizes("keel_bitcell")
        self.sizes = sizes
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
        self.x_vdda = 0.55

        # rows
        self.y_wl = 0.425
        self.y_n = self.y_wl + CONTACT / 2 + 0.19
        self.row1 = self.y_n + w_pg / 2
        self.row2 = self.row1 + 0.34
        self.n_top = self.y_n + w_pd
        self.y1 = self.n_top + PAD_TO_DIFF + CONTACT / 2
        self.y2 = self.y1 + 0.42
        self.y_well = (self.y1 + self.y2) / 2
        self.p_bot = self.y2 + CONTACT / 2 + PAD_TO_DIFF
        self.p_top = self.p_bot + w_pu
        self.p_row = self.p_bot + w_pu / 2
        self.height = round(self.p_top + DIFF_SPACE + 0.125, 3)
        if self.row2 + CONTACT / 2 + 0.04 > self.n_top:
            raise SystemExit("keel_layout: keel_bitcell pull-down too narrow for two contacts")

        self.cell = layout.create_cell("keel_bitcell")
        self.draw(Canvas(layout, self.cell), l_pd, l_pu, l_pg, w_pg)

    def draw(self, c, l_pd, l_pu, l_pg, w_pg):
        xg, xq, xj, xp, xb, xe, half = (self.x_gate, self.x_node, self.x_jog, self.x_pass,
                                        self.x_bit, self.x_end, self.half)
        y_n, n_top, p_bot, p_top, h = self.y_n, self.n_top, self.p_bot, self.p_top, self.height
        y1, y2, yw = self.y1, self.y2, self.y_wl

        # diffusion and implants
        c.box("diff", -xj, y_n, xj, n_top)
        c.box("diff", -xe, y_n, xe, y_n + w_pg)
        c.box("nsdm", -half, y_n - IMPLANT, half, n_top + IMPLANT)
        x_p = xq + CONTACT / 2 + DIFF_END
        c.box("diff", -x_p, p_bot, x_p, p_top)
        c.box("psdm", -x_p - IMPLANT, p_bot - IMPLANT, x_p + IMPLANT, h - 0.25)
        c.box("nwell", -half, self.y_well, half, h + 0.305)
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

            # vdda strap
            c.box("met2", side * (self.x_vdda - TRACK / 2), -0.16, side * (self.x_vdda + TRACK / 2), h + 0.16)
            c.via(side * self.x_vdda, h)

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
        c.box("li", -0.085, -0.085, 0.085, 2 * self.y_well - vdda_bottom)
        c.box("li", -0.085, vdda_bottom, 0.085, h + 0.085)
        c.mcon(0, 0)
        c.mcon(0, h)
        c.via(0, 0)
        c.box("met2", -TRACK / 2, -0.16, TRACK / 2, h + 0.16)

        # rails and wordline
        c.box("met1", -half, -0.13, half, 0.13)
        c.box("met1", -half, h - 0.13, half, h + 0.13)
        c.box("met1", -half, yw - 0.115, half, yw + 0.115)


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

        # cells
        for row in range(ROWS):
            if row % 2 == 0:
                c.place(bitcell.cell, 0, row * h)
                y_wl = row * h + bitcell.y_wl
            else:
                c.place(bitcell.cell, 0, (row + 1) * h, mirror_x=True)
                y_wl = (row + 1) * h - bitcell.y_wl
            c.label("met1", f"wl{row}", -half + 0.3, y_wl)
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


def contact_rows(width):
    """Licon centres across a diffusion of this width, relative to its middle."""
    count = max(1, int((width - 0.08 - CONTACT) / 0.34 + 1e-9) + 1)
    span = (count - 1) * 0.34
    return [-span / 2 + i * 0.34 for i in range(count)]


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
    print(f"keel_bitcell  {2 * bitcell.half:.3f} x {bitcell.height:.3f} um")
    print(f"keel_column   {column.width:.3f} x {column.height:.3f} um")


if __name__ == "__main__":
    main()
