# Drawn core of Ardiq: trim, res1 and ota from the kit's PCells
import os

import pya

KIT = pya.Library.library_by_name("SG13_dev")
OUT = "build/core"

LAYERS = {"Activ": 1, "GatPoly": 5, "Cont": 6, "NWell": 31, "Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50,
          "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134, "Via1": 19, "Via2": 29, "Via3": 49, "Via4": 66,
          "TopVia1": 125, "TopVia2": 133}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
TRACK = 0.5
TRUNK = 0.6
LANDING = 3.6


def nm(value):
    return int(round(value * 200)) * 5


class Block:
    """One top cell. Every shared net gets a Metal4 trunk in the left margin."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.name = name
        self.cell = self.layout.create_cell(name)
        self.trunks, self.spaces = {}, 0

    def shapes(self, name, purpose=0):
        return self.cell.shapes(self.layout.layer(LAYERS[name], purpose))

    def rect(self, name, x1, y1, x2, y2):
        self.shapes(name).insert(pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def wire(self, name, points, width=0.2):
        half = nm(width / 2)
        self.shapes(name).insert(pya.Path([pya.Point(nm(x), nm(y)) for x, y in points], 2 * half, half, half))

    def via(self, level, x, y):
        self.rect(f"Via{level}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for metal in METALS[level - 1:level + 1]:
            self.rect(metal, x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def stack(self, low, high, x, y):
        """Vias from metal low to metal high. The landings between them are 0.4 um square for the least area."""
        for level in range(low, high):
            self.via(level, x, y)
        for metal in METALS[low:high - 1]:
            self.rect(metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def variant(self, name, params):
        return self.layout.cell(self.layout.add_pcell_variant(KIT, KIT.layout().pcell_declaration(name).id(), params))

    def pcell(self, name, params, x, y, turn=0):
        cell = self.variant(name, params)
        self.cell.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(turn, False, pya.Point(nm(x), nm(y)))))
        return cell

    def boxes(self, cell, name):
        region = pya.Region(cell.begin_shapes_rec(self.layout.layer(LAYERS[name], 0)))
        found = (polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.merged().each())
        return sorted(found, key=lambda box: box.left)

    def label(self, metal, net, x, y):
        self.shapes(metal, 25).insert(pya.Text(net, pya.Trans(pya.Point(nm(x), nm(y)))))
        self.shapes(metal, 2).insert(pya.Box(nm(x - 0.1), nm(y - 0.1), nm(x + 0.1), nm(y + 0.1)))

    def reserve(self, nets):
        """Trunks for nets, in this order from the devices outwards. None leaves one trunk's place empty."""
        for net in nets:
            if net:
                self.trunks[net] = (-1.5 - TRUNK * (len(self.trunks) + self.spaces), [])
            else:
                self.spaces += 1

    def trunk(self, net, y):
        """Drops a Via3 on the trunk of net at height y and returns the trunk's x."""
        if net not in self.trunks:
            self.reserve([net])
        x, heights = self.trunks[net]
        heights.append(y)
        self.via(3, x, y)
        return x

    def finish(self, ports):
        for net, (x, heights) in self.trunks.items():
            self.wire("Metal4", [(x, min(heights)), (x, max(heights) + 1.0)])
            if net in ports:
                self.label("Metal4", net, x, max(heights) + 0.8)
        os.makedirs(OUT, exist_ok=True)
        self.layout.write(os.path.join(OUT, self.name + ".gds"))
        box = self.cell.dbbox()
        print(f"{self.name}: {box.width():.1f} x {box.height():.1f} um")


class Row:
    """Transistors side by side on one well. Every terminal rises on Metal2 to its own Metal3 track above the row."""

    def __init__(self, well=None, order=()):
        self.well, self.order, self.parts = well, order, []

    def mos(self, kind, w, l, ng, drain, gate, source):
        self.parts.append(("mos", kind, w, l, ng, drain, gate, source))

    def tap(self, net):
        self.parts.append(("tap", net))

    def pair(self, kind, w, l, count, first, second):
        """Two matched devices of count fingers each, one finger a unit, interdigitated as ABBA ABBA. With an
        even count the pattern is a palindrome, so both share one centroid. A tap after every group of four
        keeps each finger within LU.a's and LU.b's 20 um of a well tie."""
        pattern = ("ABBA" * count)[:2 * count]
        for index, letter in enumerate(pattern):
            if index and index % 4 == 0:
                self.tap(self.well or "VSS")
            self.mos(kind, w, l, 1, *(first if letter == "A" else second))

    def resistor(self, w, l, left, right):
        self.parts.append(("res", w, l, left, right))

    def nets(self):
        found = []
        for part in self.parts:
            found += {"mos": part[5:8], "tap": part[1:2], "res": part[3:5]}[part[0]]
        return list(dict.fromkeys(found))

    def draw(self, block, y, shared):
        """Draws the row with its bottom at y and returns the top of its channel."""
        x, top, ends = 0.0, y + 1.0, []
        for part in self.parts:
            if part[0] == "tap":
                x += 0.4
                block.pcell("ntap1" if self.well else "ptap1", {"w": "1u", "l": "1u"}, x, y)
                block.via(1, x + 0.5, y + 0.5)
                ends.append((part[1], x + 0.5, y + 0.5))
                x += 2.0
                continue
            if part[0] == "res":
                # laid on its side, contacts at the two ends
                _, w, l, left, right = part
                params = {"w": w, "l": l, "b": 0}
                body = block.variant("rppd", params).dbbox().transformed(pya.DTrans(3, False, 0, 0))
                place = pya.DTrans(3, False, x + 1.0 - body.left, y - body.bottom)
                cell = block.pcell("rppd", params, place.disp.x, place.disp.y, turn=3)
                for net, pin in zip((left, right), sorted(block.boxes(cell, "Metal1"), key=lambda box: box.bottom)):
                    middle = place * pin.center()
                    block.via(1, middle.x, middle.y)
                    ends.append((net, middle.x, middle.y))
                x += 1.0 + body.width() + 1.0
                top = max(top, y + body.height())
                continue
            _, kind, w, l, ng, drain, gate, source = part
            x += 0.6
            cell = block.pcell(kind, {"w": w, "l": l, "ng": ng}, x, y)
            active = block.boxes(cell, "Activ")[0]
            height = active.height()

            # source and drain strips alternate from the left
            for k, strip in enumerate(block.boxes(cell, "Metal1")):
                middle = x + strip.center().x
                pad = max(y + height, y + 0.34)
                block.rect("Metal1", middle - 0.145, pad - 0.34, middle + 0.145, pad)
                block.via(1, middle, pad - 0.145)
                ends.append(((source, drain)[k % 2], middle, pad - 0.145))

            # fingers joined below the active, contact at the left
            fingers = block.boxes(cell, "GatPoly")
            gx, gy = x - 0.45, y - 0.33
            block.rect("GatPoly", gx - 0.15, gy - 0.15, x + fingers[-1].right, max(gy + 0.15, y + fingers[0].bottom))
            block.rect("Cont", gx - 0.08, gy - 0.08, gx + 0.08, gy + 0.08)
            block.rect("Metal1", gx - 0.15, gy - 0.15, gx + 0.15, gy + 0.15)
            block.via(1, gx, gy)
            ends.append((gate, gx, gy))
            top = max(top, y + height, y + 0.34)

            # LU.a wants every p+ active within 20 um of a well tie, which the taps beside a device wider
            # than 36 um miss in its middle. Such a device gets one more tap above its middle finger.
            if self.well and active.width() > 36.0:
                middle = x + fingers[len(fingers) // 2].center().x
                block.pcell("ntap1", {"w": "1u", "l": "1u"}, middle - 0.5, y + height + 0.7)
                block.via(1, middle, y + height + 1.2)
                ends.append((self.well, middle, y + height + 1.2))
                top = max(top, y + height + 1.7)
            x += active.right + 1.0

        if self.well:
            block.rect("NWell", -0.2, y - 0.8, x + 0.2, top + 0.4)

        base = top + 0.9
        nets = [net for net in self.order if net in self.nets() or net is None]
        nets += [net for net in self.nets() if net not in nets]
        track = {net: base + TRACK * n for n, net in enumerate(nets) if net}
        for net, ex, ey in ends:
            block.wire("Metal2", [(ex, ey), (ex, track[net])])
            block.via(2, ex, track[net])
        for net, ty in track.items():
            xs = [ex for one, ex, _ in ends if one == net]
            if net in shared:
                xs.append(block.trunk(net, ty))
            block.wire("Metal3", [(min(xs), ty), (max(xs), ty)])
        return base + TRACK * len(nets) + 0.5


def stack_rows(block, rows, y, outside):
    """Draws rows upwards from y. Nets in outside, or in more than one row, reach trunks."""
    seen = {}
    for row in rows:
        for net in row.nets():
            seen[net] = seen.get(net, 0) + 1
    shared = set(outside) | {net for net, count in seen.items() if count > 1}
    for row in rows:
        y = row.draw(block, y, shared) + 1.0
    return y


def trim():
    block = Block("trim")
    ports = ["T6", "T5", "T4", "T3", "T2", "T1", "T0", "EXL", "SUMP", "SUMN", "VDD", "VSS", "VREF"]
    # Each bit's footer line runs between its two plate lines, and two empty tracks set it apart from the
    # next bit. The plate trunks lie nearest the devices in the same way, and the pin lines lie beyond
    # them all. In order of first use the plate lines lay side by side and carried 100 to 190 fF of wiring
    # on bits 3 to 5 (dp3 took 29 fF from dp2 and 16 fF from dn2). With nothing between the two plate lines
    # of a bit, a falling dp0 pulled the rising dn0 50 mV the wrong way through 10.5 fF. With the pin line
    # there instead, a code step took dp1 254 mV below VSS in the rails_step bench, because the footer lets
    # go of the plate as its pin falls. EXL has empty places or driven lines beside it, because with 12 fF
    # from EXL, exl_n went 176 mV beyond the rails in the rails_trim bench.
    bits = (5, 4, 3, 2, 1, 0)
    select = ["exl_n", None, "EXL", "T6", "t6_n", None, "php", None, "phn", None]
    plates = sum(([f"dp{k}", f"m{k}", f"dn{k}", None, None] for k in bits), [])
    pins = [None] + [f"T{k}" for k in bits]
    lower = Row(order=["VSS", None] + select + plates + pins)
    upper = Row("VDD", ["VDD"] + select + ["VREF", None] + plates + pins)
    block.reserve(sum(([f"dp{k}", f"m{k}", f"dn{k}", None] for k in bits), [])
                  + ["VSS", "VDD", "VREF", None] + pins[1:] + [None] + select[:-1])

    # sign select, php = T6 ? EXL : not EXL, phn = not php
    lower.tap("VSS")
    upper.tap("VDD")
    lower.mos("nmos", "0.3u", "0.13u", 1, "exl_n", "EXL", "VSS")
    upper.mos("pmos", "0.6u", "0.13u", 1, "exl_n", "EXL", "VDD")
    lower.mos("nmos", "0.3u", "0.13u", 1, "t6_n", "T6", "VSS")
    upper.mos("pmos", "0.6u", "0.13u", 1, "t6_n", "T6", "VDD")
    lower.mos("nmos", "0.5u", "0.13u", 1, "php", "t6_n", "exl_n")
    upper.mos("pmos", "0.5u", "0.13u", 1, "php", "T6", "exl_n")
    lower.mos("nmos", "0.5u", "0.13u", 1, "php", "T6", "EXL")
    upper.mos("pmos", "0.5u", "0.13u", 1, "php", "t6_n", "EXL")
    lower.mos("nmos", "0.5u", "0.13u", 1, "phn", "php", "VSS")
    upper.mos("pmos", "1u", "0.13u", 1, "phn", "php", "VDD")
    lower.tap("VSS")
    upper.tap("VDD")

    # plate drivers, a NAND of Tk and the phase for each plate, lengths as in the schematic
    pull_up = ["0.2u", "0.2u", "0.3u", "0.3u", "0.18u", "0.13u"]
    pull_down = ["0.5u", "0.8u", "1.2u", "1.7u", "1.05u", "0.6u"]
    for k in range(6):
        upper.mos("pmos", "0.15u", pull_up[k], 1, f"dp{k}", "php", "VREF")
        upper.mos("pmos", "0.15u", "0.13u", 1, f"dp{k}", f"T{k}", f"dn{k}")
        upper.mos("pmos", "0.15u", pull_up[k], 1, f"dn{k}", "phn", "VREF")
        upper.mos("pmos", "0.15u", "0.13u", 1, f"m{k}", f"T{k}", "VREF")
        lower.mos("nmos", "0.15u", pull_down[k], 1, f"dp{k}", "php", f"m{k}")
        lower.mos("nmos", "0.3u", "0.13u", 1, f"m{k}", f"T{k}", "VSS")
        lower.mos("nmos", "0.15u", pull_down[k], 1, f"dn{k}", "phn", f"m{k}")
        if k % 2:
            lower.tap("VSS")
            upper.tap("VDD")

    plates = [f"d{side}{k}" for side in "pn" for k in range(6)]
    y = stack_rows(block, [lower, upper], 0.0, ports + plates)
    unit_array(block, y + 2.0)
    block.finish(ports)


# Rows of the unit array from the bottom, in the order P N N P P N N P so that both halves share one centroid.
# Each string gives the bit of every column, and "d" is the spare slot, a dummy. Rows 7 and 4 are rows 0 and 3
# turned through 180 degrees, and each N row repeats its P neighbour. A unit beside the ring couples about 0.1 fF
# less to its band, so the edge columns are shared out as bit 5 four times and bits 4 and 3 twice each.
LOWER_ROWS = ("5453545255453554", "5453452105454553")


def unit_pattern():
    first, second = LOWER_ROWS
    turned = lambda row: "".join("d" if bit == "0" else bit for bit in reversed(row))
    p_rows = {0: first, 3: second, 4: turned(second), 7: turned(first)}
    rows = {}
    for p_row, n_row in ((0, 1), (3, 2), (4, 5), (7, 6)):
        rows[p_row] = ("p", p_rows[p_row])
        rows[n_row] = ("n", p_rows[p_row])
    return [rows[r] for r in range(8)]


PITCH = 3.6
# Place of each bit's plate line under its row, from the bottom. Even places are on Metal2 and odd ones on
# Metal3. On their own metal, bits 5 and 4 have only the short bit-0 line beside them.
LINES = {"5": 0, "3": 1, "0": 2, "1": 3, "4": 4, "2": 5}


def lower_line(block, x, y):
    """Takes a Metal3 drop on down to a Metal2 line. Its Metal3 pad is flat, to keep clear of the Metal3 lines
    0.5 um above and below."""
    block.via(2, x, y)
    block.rect("Metal3", x - 0.25, y - 0.145, x + 0.25, y + 0.145)


def unit_array(block, bottom):
    """The 126 units and their ring of dummies, above the transistor rows."""
    left = 6.0
    at = lambda column, row: (left + PITCH * (column + 1), bottom + PITCH * (row + 1))
    rows = unit_pattern()

    # units and dummies
    spares = []
    for row in range(-1, 9):
        for column in range(-1, 17):
            x, y = at(column, row)
            bit = None if row in (-1, 8) or column in (-1, 16) else rows[row][1][column]

            # A spare slot under a band keeps only its plate, on VSS. Shorted to the band, its plate
            # coupled about 0.4 fF into each neighbouring unit, which added 0.8 fF to bit 1.
            if bit == "d":
                block.rect("Metal5", x - 0.6, y - 0.6, x + 2.55, y + 2.55)
                block.via(4, x + 0.975, y - 0.3)
                spares.append((x + 0.975, y - 0.3))
                continue

            block.pcell("cmim", {"w": "1.95u", "l": "1.95u"}, x, y)
            if bit:
                line = y - 0.35 + 0.5 * LINES[bit]
                block.stack(3, 5, x - 0.3, line)
                if LINES[bit] % 2 == 0:
                    lower_line(block, x - 0.3, line)

            # Each ring dummy is shorted by a TopVia1 from its strip to its own bottom plate.
            elif row in (-1, 8):
                side = x + 2.03 if column < 16 else x - 0.5
                block.rect("TopVia1", side, y + 0.765, side + 0.42, y + 1.185)
            else:
                block.rect("TopVia1", x + 0.765, y - 0.5, x + 1.185, y - 0.08)

    # spares down to the ring on Metal4
    for x, y in spares:
        ring = at(-1, -1)[1] + 2.25
        block.via(4, x, ring)
        block.wire("Metal4", [(x, ring), (x, y)])

    # Plate lines, one for each bit under each row, out to the trunks, on Metal2 and Metal3 by turns so that
    # lines on one metal lie 1 um apart. All on Metal3 at 0.5 um, neighbouring bits coupled 30 to 58 fF
    # (dp3 to dp4 41 fF).
    for row, (side, bits) in enumerate(rows):
        x, y = at(0, row)
        for bit in sorted(set(bits) - {"d"}):
            line = y - 0.35 + 0.5 * LINES[bit]
            ends = [at(column, row)[0] - 0.3 for column in range(16) if bits[column] == bit]
            trunk = block.trunk(f"d{side}{bit}", line)
            metal = "Metal3"
            if LINES[bit] % 2 == 0:
                lower_line(block, trunk, line)
                metal = "Metal2"
            block.wire(metal, [(trunk, line), (max(ends), line)])

    # summing-side bands on TopMetal1, one tooth for each run of P or N rows
    x0, _ = at(0, 0)
    x15, _ = at(15, 0)
    teeth = [("SUMP", 0, 0), ("SUMN", 1, 2), ("SUMP", 3, 4), ("SUMN", 5, 6), ("SUMP", 7, 7)]
    for net, first, last in teeth:
        low, high = at(0, first)[1] + 0.155, at(0, last)[1] + 1.795
        block.rect("TopMetal1", x0 + 0.155, low, x15 + 1.795, high)
        column = x0 if net == "SUMP" else x15
        middle = (low + high) / 2
        block.rect("TopMetal1", column + 0.025, middle - 0.95, column + 1.925, middle + 0.95)
        block.rect("TopVia2", column + 0.525, middle - 0.45, column + 1.425, middle + 0.45)

    # spines on TopMetal2
    for net, column, first, last in (("SUMP", x0, 0, 7), ("SUMN", x15, 1, 6)):
        low, high = at(0, first)[1] - 0.05, at(0, last)[1] + 2.0
        block.rect("TopMetal2", column - 0.025, low, column + 1.975, high)
        block.label("TopMetal2", net, column + 0.975, high - 1.0)

    # dummy ring on TopMetal1 and Metal5, tied to VSS
    (xl, yb), (xr, yt) = at(-1, -1), at(16, 8)
    for x1, y1, x2, y2 in ((xl, yb, xr, yb), (xl, yt, xr, yt), (xl, yb, xl, yt), (xr, yb, xr, yt)):
        block.rect("TopMetal1", x1 + 0.155, y1 + 0.155, x2 + 1.795, y2 + 1.795)
    block.stack(3, 5, xl - 0.3, yb + 0.975)
    trunk = block.trunk("VSS", yb + 0.975)
    block.wire("Metal3", [(trunk, yb + 0.975), (xl - 0.3, yb + 0.975)])


GAP = 2.0
RING = 5.0


def dummy(block, x, y, w, l, outward):
    """A ring dummy, its top plate shorted by a TopVia1 to its bottom plate on the far side from the array."""
    cell = block.pcell("cmim", {"w": f"{w}u", "l": f"{l}u"}, x, y)
    plate = block.boxes(cell, "TopMetal1")[0].moved(x, y)
    middle = plate.center()
    if outward == "down":
        block.rect("TopMetal1", middle.x - 0.82, y - 0.92, middle.x + 0.82, plate.bottom + 1.0)
        block.rect("TopVia1", middle.x - 0.21, y - 0.5, middle.x + 0.21, y - 0.08)
    elif outward == "up":
        block.rect("TopMetal1", middle.x - 0.82, plate.top - 1.0, middle.x + 0.82, y + l + 0.92)
        block.rect("TopVia1", middle.x - 0.21, y + l + 0.08, middle.x + 0.21, y + l + 0.5)
    elif outward == "left":
        block.rect("TopMetal1", x - 0.92, middle.y - 0.82, plate.left + 1.0, middle.y + 0.82)
        block.rect("TopVia1", x - 0.5, middle.y - 0.21, x - 0.08, middle.y + 0.21)
    else:
        block.rect("TopMetal1", plate.right - 1.0, middle.y - 0.82, x + w + 0.92, middle.y + 0.82)
        block.rect("TopVia1", x + w + 0.08, middle.y - 0.21, x + w + 0.5, middle.y + 0.21)


def cap_array(block, size, grid, x, y, drops):
    """Capacitors of one size in a grid of (top plate, bottom plate) pairs, rows from the bottom, inside a ring
    of shorted dummies on VSS. Every plate drops straight down, the top plate on TopMetal2 and the bottom plate
    on Metal4, past the ring. Returns the right edge."""
    rows, columns = len(grid), len(grid[0])
    pitch = size + GAP
    inner = RING + GAP
    width, height = 2 * inner + columns * pitch - GAP, 2 * inner + rows * pitch - GAP

    # dummy ring, with one Metal5 plate under it all
    for column in range(columns):
        cx = x + inner + column * pitch
        dummy(block, cx, y, size, RING, "down")
        dummy(block, cx, y + height - RING, size, RING, "up")
    for row in range(rows):
        cy = y + inner + row * pitch
        dummy(block, x, cy, RING, size, "left")
        dummy(block, x + width - RING, cy, RING, size, "right")
    for cx, cy in ((x, y), (x + width - RING, y), (x, y + height - RING), (x + width - RING, y + height - RING)):
        dummy(block, cx, cy, RING, RING, "down" if cy == y else "up")
    for x1, y1, x2, y2 in ((x, y, x + width, y + RING), (x, y + height - RING, x + width, y + height),
                           (x, y, x + RING, y + height), (x + width - RING, y, x + width, y + height)):
        block.rect("Metal5", x1 - 0.6, y1 - 0.6, x2 + 0.6, y2 + 0.6)
    block.via(4, x + 1.0, y - 0.3)
    drops.append(("VSS", x + 1.0, "Metal4", y - 0.3))

    # Capacitors of the upper row drop over or under those below them, at their own offsets.
    for row, line in enumerate(grid):
        offsets = (0.55 * size, 0.8 * size) if row == 0 else (0.1 * size + 1.0, 0.3 * size)
        for column, (top, bottom) in enumerate(line):
            cx, cy = x + inner + column * pitch, y + inner + row * pitch
            cell = block.pcell("cmim", {"w": f"{size}u", "l": f"{size}u"}, cx, cy)
            plate = block.boxes(cell, "TopMetal1")[0]
            tx, bx = cx + offsets[0], cx + offsets[1]
            ty = cy + plate.bottom + 0.95
            block.rect("TopVia2", tx - 0.45, ty - 0.45, tx + 0.45, ty + 0.45)
            block.rect("TopMetal2", tx - 1.0, ty + 1.0, tx + 1.0, y - LANDING - 1.0)
            drops.append((top, tx, "TopMetal2", ty))
            block.via(4, bx, cy - 0.3)
            drops.append((bottom, bx, "Metal4", cy - 0.3))
    return x + width


def land(block, drops, bottom, nets, even=False):
    """Brings every drop below the arrays at bottom down to its own Metal3 line, in the order of nets,
    and runs the line left to its trunk. Even lines all reach the last drop, so that neighbours see alike."""
    y = bottom - LANDING
    line = {net: y - 2.0 - TRACK * n for n, net in enumerate(nets) if net}
    for net, x, metal, start in drops:
        if metal == "TopMetal2":
            block.rect("TopVia2", x - 0.45, y - 0.45, x + 0.45, y + 0.45)
            block.rect("TopMetal1", x - 0.95, y - 0.95, x + 0.95, y + 0.95)
            block.rect("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
            block.rect("Metal5", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
            block.via(4, x, y)
            start = y
        block.wire("Metal4", [(x, start), (x, line[net])])
        block.via(3, x, line[net])
    for net in line:
        xs = [x for one, x, *_ in drops if one == net or even]
        trunk = block.trunk(net, line[net])
        block.wire("Metal3", [(trunk, line[net]), (max(xs), line[net])])


def res1():
    block = Block("res1")
    ports = ["SUMP", "SUMN", "OUTP", "OUTN", "D1P", "D1N", "P2", "P2_N", "W0", "W0_N", "W1", "W1_N", "W2", "W2_N",
             "W3", "W3_N", "RST", "RST_N", "VCM", "VDD", "VSS"]
    # Track and trunk orders are mirror images about the summing nodes, so that each P net has the same kind of
    # neighbour as its N net, and the windows and phases lie several tracks from SUMP, SUMN and the plates.
    # Orders by first use put 2.4 fF from W0 on SUMP against 0.3 fF on SUMN, 3.5 fF from B1P on SUMN and 2.1 fF
    # from OUTP on SUMN, and the extracted res1 ended P2 0.62 mV from its settled value at slow.
    switches_n = Row(order=["VSS", "W0", "W2", "W1", "W3", "P2_N", "RST", "P2", None, None, "OUTP", "B1P", "B2P",
                            "A1P", "A2P", "GP", "SUMP", None, "SUMN", "GN", "A2N", "A1N", "B2N", "B1N", "OUTN",
                            "VCM"])
    switches_p = Row("VDD", ["VDD", "W0_N", "W2_N", "W1_N", "W3_N", "RST_N", None, None, "OUTP", "B1P", "B2P", "VCM",
                             "B2N", "B1N", "OUTN"])
    block.reserve(["VSS", "SUMP", None, "SUMN", None, "A1P", "A2P", "GP", None, "GN", "A2N", "A1N", None, "VCM",
                   "B1P", "B2P", "OUTP", None, "OUTN", "B2N", "B1N", "VDD", None, "D1P", None, "D1N", None, "P2",
                   None, "P2_N", None, "RST", "RST_N", "W0", "W0_N", "W2", "W2_N", "W1", "W1_N", "W3", "W3_N"])

    # storage pair windows, straight and crossed
    for pair, straight, crossed in ((1, "W0", "W2"), (2, "W1", "W3")):
        top_p, top_n, bottom_p, bottom_n = f"A{pair}P", f"A{pair}N", f"B{pair}P", f"B{pair}N"
        switches_n.tap("VSS")
        for window, sum_p, sum_n, out_p, out_n in ((straight, "SUMP", "SUMN", "OUTP", "OUTN"),
                                                   (crossed, "SUMN", "SUMP", "OUTN", "OUTP")):
            switches_n.mos("nmos", "2u", "0.13u", 1, top_p, window, sum_p)
            switches_n.mos("nmos", "2u", "0.13u", 1, top_n, window, sum_n)
            switches_n.mos("nmos", "12u", "0.13u", 6, bottom_p, window, out_p)
            switches_n.mos("nmos", "12u", "0.13u", 6, bottom_n, window, out_n)
            switches_p.tap("VDD")
            switches_p.mos("pmos", "32u", "0.13u", 8, bottom_p, window + "_N", out_p)
            switches_p.mos("pmos", "32u", "0.13u", 8, bottom_n, window + "_N", out_n)

    # DAC1 plates, reset and output common mode
    switches_n.tap("VSS")
    switches_n.mos("nmos", "3u", "0.13u", 1, "GP", "P2", "SUMP")
    switches_n.mos("nmos", "3u", "0.13u", 1, "GN", "P2", "SUMN")
    switches_n.mos("nmos", "1u", "0.13u", 1, "GP", "P2_N", "VSS")
    switches_n.mos("nmos", "1u", "0.13u", 1, "GN", "P2_N", "VSS")
    switches_n.mos("nmos", "1u", "0.13u", 1, "SUMP", "RST", "VSS")
    switches_n.mos("nmos", "1u", "0.13u", 1, "SUMN", "RST", "VSS")
    switches_n.mos("nmos", "1u", "0.13u", 1, "OUTP", "RST", "VCM")
    switches_n.tap("VSS")
    switches_p.mos("pmos", "2u", "0.13u", 1, "OUTP", "RST_N", "VCM")
    switches_p.tap("VDD")

    plates = ["A1P", "A1N", "A2P", "A2N", "B1P", "B1N", "B2P", "B2N", "GP", "GN", "D1P", "D1N"]
    y = stack_rows(block, [switches_n, switches_p], 0.0, ports + plates)

    # DAC units and storage capacitors, each in common centroid inside its own ring
    # Summing-side lines and drive lines run apart, because a drive line beside the other side's summing line
    # gave 7 fF of cross coupling and a 1 % difference between the DAC sides. The lines mirror about VSS, with
    # the summing-side plates in the middle and each drive line at an outer edge.
    lines = ["D1P", None, "B1P", "B2P", "A1P", "A2P", "GP", "VSS", "GN", "A2N", "A1N", "B2N", "B1N", None, "D1N"]
    drops, bottom = [], y + LANDING + 3.5 + TRACK * len(lines)
    dac = [[("GP", "D1P"), ("GN", "D1N")], [("GN", "D1N"), ("GP", "D1P")]]
    right = cap_array(block, 12.85, dac, 4.0, bottom, drops)
    storage = [[("A1P", "B1P"), ("A2N", "B2N")], [("A2P", "B2P"), ("A1N", "B1N")]]
    cap_array(block, 68.3, storage, right + 4.0, bottom, drops)
    land(block, drops, bottom, lines)
    block.finish(ports)


def ota():
    block = Block("ota")
    ports = ["INP", "INN", "OUTP", "OUTN", "VCM", "P1", "P1_N", "P2", "P2_N", "IREF", "VDD", "VSS"]
    # Track and trunk orders keep the CMFB nodes (CMC, Y, RP, RN) and the inputs between quiet nets, set the
    # phases apart with empty tracks (None), and treat the P and N sides alike. CMC, the outputs and the cascode
    # sources take the lowest tracks, so their stubs run beside the phases' and each other's only briefly.
    # Orders by first use put 10 fF from P2 on CMC, 17 fF from RP to Y against 3 fF from RN and 5 fF from P2 to
    # OUTP against 1 fF to OUTN, and the extracted OTA failed the cmfb and settle rows. The booster gates GP
    # and GN also get quiet neighbours, because GP one track from OUTN took 5 fF from the other side.
    sinks = Row(order=["VSS", "CMC", "IREF", None, "FP", None, "FN", None, "F2", "G7", "VCP"])
    cascodes = Row(order=["CMC", "Y", None, None, "OUTP", "FP", "FN", "OUTN", None, "VSS", "GP", "GN", "IREF",
                          "VBP", "RP", "VCM", "RN", "VCP", None, "P2", None, None, "P1"])
    tail = Row("VDD", ["INP", None, "INN", None, "VDD", "VBP", "TC", "TAIL", None, "FP", None, "FN", None, "VCP",
                       "G7", "F3"])
    loads = Row("VDD", ["OUTP", "SP", "SN", "OUTN", None, "VDD", "GP", "GN", "VBP", "RP", "VCM", "RN", "VCP",
                        None, "P2_N", None, None, "P1_N"])
    block.reserve(["VSS", "INP", "INN", "VDD", "CMC", "IREF", "Y", "VBP", "RP", "VCM", "RN", "VCP", None, "GP", None,
                   "FP", None, "OUTP", None, "P2", None, "OUTN", None, "FN", None, "GN", None, "G7", None, "P1", None,
                   "P1_N", None, "P2_N"])

    # sinks and NMOS bias
    sinks.tap("VSS")
    sinks.pair("nmos", "3u", "2u", 10, ("FP", "CMC", "VSS"), ("FN", "CMC", "VSS"))
    sinks.tap("VSS")
    sinks.mos("nmos", "3u", "2u", 1, "IREF", "IREF", "VSS")
    sinks.mos("nmos", "3u", "2u", 1, "F2", "IREF", "VSS")
    sinks.mos("nmos", "4u", "1u", 1, "G7", "F2", "VSS")
    sinks.mos("nmos", "8u", "0.5u", 2, "VCP", "G7", "F2")
    sinks.tap("VSS")

    # CMFB switches nearest the trunks, then the regulated cascodes and the bias resistor
    cascodes.tap("VSS")
    cascodes.mos("nmos", "0.3u", "0.13u", 1, "RP", "P1", "VCM")
    cascodes.mos("nmos", "0.3u", "0.13u", 1, "RN", "P1", "VCM")
    cascodes.mos("nmos", "0.15u", "0.13u", 1, "Y", "P1", "IREF")
    cascodes.mos("nmos", "2u", "0.13u", 1, "RP", "P2", "OUTP")
    cascodes.mos("nmos", "2u", "0.13u", 1, "RN", "P2", "OUTN")
    # MY2 keeps CMC off the strip beside its gate stub. There, 0.45 fF from P2 added 0.33 % to the cmfb
    # error at fast.
    cascodes.mos("nmos", "0.15u", "0.13u", 1, "CMC", "P2", "Y")
    cascodes.tap("VSS")
    cascodes.mos("nmos", "4u", "1u", 1, "GP", "FP", "VSS")
    cascodes.tap("VSS")
    cascodes.pair("nmos", "2u", "1u", 10, ("OUTP", "GP", "FP"), ("OUTN", "GN", "FN"))
    cascodes.tap("VSS")
    cascodes.mos("nmos", "4u", "1u", 1, "GN", "FN", "VSS")
    cascodes.tap("VSS")
    cascodes.resistor("0.5u", "34u", "VBP", "VCP")
    cascodes.tap("VSS")

    # tail, input pair and PMOS master branch
    tail.tap("VDD")
    tail.mos("pmos", "260u", "1u", 26, "TC", "VBP", "VDD")
    tail.tap("VDD")
    tail.mos("pmos", "260u", "0.5u", 26, "TAIL", "VCP", "TC")
    tail.tap("VDD")
    tail.pair("pmos", "10u", "0.25u", 16, ("FP", "INP", "TAIL"), ("FN", "INN", "TAIL"))
    tail.tap("VDD")
    tail.mos("pmos", "20u", "1u", 2, "G7", "VBP", "VDD")
    tail.mos("pmos", "20u", "0.5u", 2, "VBP", "VCP", "F3")
    tail.mos("pmos", "20u", "1u", 2, "F3", "VBP", "VDD")
    tail.tap("VDD")

    # CMFB switches nearest the trunks, then loads and booster loads
    loads.tap("VDD")
    loads.mos("pmos", "0.3u", "0.13u", 1, "RP", "P1_N", "VCM")
    loads.mos("pmos", "0.3u", "0.13u", 1, "RN", "P1_N", "VCM")
    loads.mos("pmos", "4u", "0.13u", 1, "RP", "P2_N", "OUTP")
    loads.mos("pmos", "4u", "0.13u", 1, "RN", "P2_N", "OUTN")
    loads.tap("VDD")
    loads.pair("pmos", "10u", "1u", 7, ("SP", "VBP", "VDD"), ("SN", "VBP", "VDD"))
    loads.tap("VDD")
    loads.pair("pmos", "10u", "0.5u", 7, ("OUTP", "VCP", "SP"), ("OUTN", "VCP", "SN"))
    loads.tap("VDD")
    loads.mos("pmos", "20u", "1u", 2, "GP", "VBP", "VDD")
    loads.mos("pmos", "20u", "1u", 2, "GN", "VBP", "VDD")
    loads.tap("VDD")

    plates = ["OUTP", "OUTN", "CMC", "RP", "RN", "Y"]
    y = stack_rows(block, [sinks, cascodes, tail, loads], 0.0, ports + plates)

    # CMFB sense and refresh capacitors, then the compensation pair
    # The lines run under all three arrays. RP, Y and RN sit between the outputs, each beside its own side,
    # and CMC beside VSS alone, because CMC next to RN took 10 fF against 0.1 fF from RP.
    lines = ["CMC", None, "VSS", None, "OUTP", None, "RP", "Y", "RN", None, "OUTN"]
    drops, bottom = [], y + LANDING + 3.5 + TRACK * len(lines)
    right = cap_array(block, 25.5, [[("OUTP", "CMC"), ("OUTN", "CMC")]], 4.0, bottom, drops)
    right = cap_array(block, 18.0, [[("RP", "Y"), ("RN", "Y")]], right + 4.0, bottom, drops)
    cap_array(block, 36.0, [[("OUTP", "OUTN"), ("OUTN", "OUTP")]], right + 4.0, bottom, drops)
    land(block, drops, bottom, lines, even=True)
    block.finish(ports)


if __name__ == "__main__":
    trim()
    res1()
    ota()
