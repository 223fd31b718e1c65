import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from drawing import CUT, PITCH, ROOT, UPPER_PAD, WIRE, Channels, Device, Drawing, snap  # noqa: E402

# DEVICE SIZES
# Kind, total width (um), length (um), drawn fingers, and drain, gate and source, for every device of
# blocks/th.sp and blocks/thdrv.sp. LVS merges parallel fingers, so the drawn count may differ from ng.
TH = {
    "xsw1": ("nmos", 8, 0.13, 2, "hold boost in"),
    "xsw2": ("nmos", 8, 0.13, 2, "hold boost in"),
    "xtg_p": ("pmos", 2, 0.13, 1, "hold off in"),
    "xdummy_a": ("nmos", 6, 0.13, 2, "hold off hold"),
    "xdummy_b": ("nmos", 2, 0.13, 1, "hold off_late hold"),
    "xrest": ("nmos", 0.5, 0.13, 1, "hold pd vss"),
    "xbp": ("nmos", 8, 0.13, 4, "bottom phs_n vss"),
    "xcharge": ("pmos", 2, 0.13, 1, "top boost vdd"),
    "xlink": ("pmos", 4, 0.13, 1, "boost link top"),
    "xinput": ("nmos", 0.5, 0.13, 1, "base boost in"),
    "xclear": ("nmos", 6, 0.13, 2, "base clear vss"),
    "xpre": ("nmos", 2, 0.13, 1, "vdd off_n boost"),
    "xcascode": ("nmos", 24, 0.13, 6, "boost vdd mid"),
    "xpull": ("nmos", 24, 0.13, 6, "mid off vss"),
    "xlink_pa": ("pmos", 8, 0.13, 2, "link phs_n vdd"),
    "xlink_pb": ("pmos", 1, 0.13, 1, "link off_n vdd"),
    "xlink_na": ("nmos", 1, 0.13, 1, "link off_n link_mid"),
    "xlink_nb": ("nmos", 2, 0.13, 1, "link_mid phs_n base"),
    "xmim": ("cmim", 9, 9, 1, "hold bottom"),
    "xboost": ("cmim", 20, 20, 1, "top base"),
}
DRIVER = {
    "xphs_an": ("nmos", 16, 0.13, 4, "phs_b phs vss"),
    "xphs_ap": ("pmos", 48, 0.13, 12, "phs_b phs vdd"),
    "xphs_bn": ("nmos", 64, 0.13, 16, "phs_n phs_b vss"),
    "xphs_bp": ("pmos", 24, 0.13, 6, "phs_n phs_b vdd"),
    "xphi_an": ("nmos", 2, 0.13, 1, "phi_b phi vss"),
    "xphi_ap": ("pmos", 4, 0.13, 1, "phi_b phi vdd"),
    "xphi_bn": ("nmos", 2, 0.13, 1, "phi_c phi_b vss"),
    "xphi_bp": ("pmos", 4, 0.13, 1, "phi_c phi_b vdd"),
    "xphi_cn": ("nmos", 4, 0.13, 1, "phi_d phi_c vss"),
    "xphi_cp": ("pmos", 8, 0.13, 2, "phi_d phi_c vdd"),
    "xphi_dn": ("nmos", 12, 0.13, 3, "phi_t phi_d vss"),
    "xphi_dp": ("pmos", 24, 0.13, 6, "phi_t phi_d vdd"),
    "xoff_pa": ("pmos", 64, 0.13, 16, "off phs_n vdd"),
    "xoff_pb": ("pmos", 8, 0.13, 2, "off phi_t vdd"),
    "xoff_na": ("nmos", 4, 0.13, 1, "off phi_t off_m"),
    "xoff_nb": ("nmos", 4, 0.13, 1, "off_m phs_n vss"),
    "xphi_gn": ("nmos", 1, 0.13, 1, "phi_late_b phi_late vss"),
    "xphi_gp": ("pmos", 2, 0.13, 1, "phi_late_b phi_late vdd"),
    "xphi_hn": ("nmos", 4, 0.13, 1, "phi_delay phi_late_b vss"),
    "xphi_hp": ("pmos", 8, 0.13, 2, "phi_delay phi_late_b vdd"),
    "xclear_pa": ("pmos", 8, 0.13, 2, "clear phs_n vdd"),
    "xclear_pb": ("pmos", 2, 0.13, 1, "clear phi_t vdd"),
    "xclear_pc": ("pmos", 2, 0.13, 1, "clear phi_delay vdd"),
    "xclear_na": ("nmos", 1, 0.13, 1, "clear phi_delay clear_m"),
    "xclear_nb": ("nmos", 1, 0.13, 1, "clear_m phi_t clear_l"),
    "xclear_nc": ("nmos", 1, 0.13, 1, "clear_l phs_n vss"),
    "xoffn_n": ("nmos", 3, 0.13, 1, "off_n off vss"),
    "xoffn_p": ("pmos", 6, 0.13, 2, "off_n off vdd"),
    "xlate_n": ("nmos", 6, 0.13, 2, "off_late off_n vss"),
    "xlate_p": ("pmos", 12, 0.13, 3, "off_late off_n vdd"),
    "xoffn_c": ("cmim", 4, 4, 1, "off_n vss"),
}
DELAY = ("sg13g2_dlygate4sd3_1", "phi_late phi_t")    # xphi_delay: X and A

# PLACEMENT
# Each entry is a device, optionally with 'flip' (drain strip first) or 'left' (gate contacted on the left), a
# tap with its net, or a list of entries that share an n-well. Rows run from the outer edge of the signal cell
# towards the driver, and the replica is drawn as its mirror image.
TH_ROWS = [
    ["ptap1 vss", "xrest", "xdummy_b", "xdummy_a", "xsw1", "xsw2", ["xtg_p", "ntap1 vdd"], "xinput", "xpre",
     "xcascode", ["xcharge", "xlink flip", "ntap1 top"], "ptap1 vss"],
    ["ptap1 vss", "xbp", "xclear", "xlink_nb", "xlink_na", ["xlink_pa", "xlink_pb", "ntap1 vdd"], "xpull", "ptap1 vss"],
]
DRIVER_ROWS = [
    [["ntap1 vdd", "xphs_ap", "xphs_bp", "xoff_pa", "xoff_pb", "xclear_pa", "xclear_pb", "xclear_pc", "ntap1 vdd"]],
    ["ptap1 vss", "xphs_an", "xphs_bn", "xoff_nb", "xoff_na", "xclear_nc", "xclear_nb", "xclear_na", "ptap1 vss"],
    [["ntap1 vdd", "xphi_ap", "xphi_bp", "xphi_cp", "xphi_dp", "xphi_gp", "xphi_hp", "xoffn_p", "xlate_p", "ntap1 vdd"]],
    ["ptap1 vss", "xphi_an", "xphi_bn", "xphi_cn", "xphi_dn", "delay", "xphi_gn", "xphi_hn", "xoffn_n", "xlate_n", "ptap1 vss"],
]
SHARED = ["vss", "phs_n", "vdd", "off", "pd", "off_n", "off_late", "clear"]  # spines, outermost first
BUS_PITCH = 1.2     # Metal4 lines from the driver to both cells, quiet and switching nets in turn
SPINE_GAP = 2.2     # boost capacitor's plate to the first spine
DRIVER_GAP = 1.5    # last spine to the driver's rows
PLATE = 0.6         # a capacitor's bottom plate beyond its MIM
PLATE_GAP = 2.8     # between the two bottom plates, room for the hold node's island
TAP_LENGTH = 4.0    # ntap1, as tall as the rows
ISLAND = 1.2        # a bottom plate's edge to the centre of a top plate's island

# The held node takes the track nearest its row, with vss between it and the input, because any coupling to the
# input is feedthrough in hold. The boosted node follows the input in track and rests at vss in hold.
ORDER = ["hold", "vss", "in", "boost", "vdd", "top"]


def fill(row, entries, table):
    for entry in entries:
        if isinstance(entry, list):
            with row.well():
                fill(row, entry, table)
            continue
        name, *options = entry.split()
        if name in ("ptap1", "ntap1"):
            row.tap(name, options[0], length=TAP_LENGTH if name == "ntap1" else 0.5)
        elif name == "delay":
            cell, nets = DELAY
            output, source = nets.split()
            row.kit(cell, [(output, 3.84, 2.62, "metal3"), (source, 0.6, 1.745, "metal3"),
                           ("vdd", 2.16, 3.78, "metal3"), ("vss", 2.16, -0.1, "metal1")])
        else:
            kind, width, length, fingers, nets = table[name]
            row.mos(kind, width, length, fingers, *nets.split(), flip="flip" in options, left="left" in options)


def capacitor(drawing, table, name, x, y):
    """A cap_cmim with its MIM's lower left corner at (x, y). Returns the MIM's box."""
    _, width, length, _, _ = table[name]
    return drawing.place(Device.make("cmim", w=f"{width}u", l=f"{length}u"), x, y).box


def island(drawing, mim, y):
    """The top plate led out on TopMetal1 to a Metal5 island right of the bottom plate at height y, with vias
    down to Metal3. Returns the island's x."""
    x0, y0, x1, y1 = mim
    assert y0 + 0.92 <= y <= y1 - 0.92, "the lead must leave the MIM through its side"
    x = snap(x1 + PLATE + ISLAND)
    drawing.box("topmetal1", x1 - 1.0, y - 0.82, x + 0.82, y + 0.82)
    drawing.square("topvia1", x, y, 0.42)
    drawing.square("metal5", x, y, 0.62)
    drawing.via(x, y, "metal3", "metal5")
    return x


def plate_via(drawing, x, y):
    """Vias from a Metal3 trunk up into the bottom plate over it."""
    drawing.via(x, y, "metal3", "metal5", pads=False)
    drawing.square("metal4", x, y, UPPER_PAD)


def clip(y, mim):
    return snap(min(max(y, mim[1] + 0.92), mim[3] - 0.92))


cell = Drawing("sampler")


def driver_rows(offsets):
    channels = Channels(cell, 0, ORDER)
    for offset, entries in zip(offsets, DRIVER_ROWS):
        fill(channels.row(offset), entries, DRIVER)
    return channels


def busiest(channels, net):
    """The channel that holds most pins of net."""
    counts = [sum(pin.net == net for pin in row.pins) for row in channels.rows]
    return max(range(len(counts)), key=lambda index: counts[index]) if max(counts) else None


# DRIVER, EACH ROW CENTRED ON THE AXIS
# Every shared net has one trunk through the whole driver, which meets that net's line to the cells wherever it
# runs. The off_n capacitor lies over the last row at its right end, its island on the fixed off_n trunk and its
# bottom plate on a vss trunk of its own. Both vias stand at the row's middle, away from the lines.
trial = driver_rows([0] * len(DRIVER_ROWS))
driver = driver_rows([snap(-(row.x - 0.6) / 2) for row in trial.rows])
driver_half = snap(max(row.x - 0.6 for row in trial.rows) / 2)
size = DRIVER["xoffn_c"][1]
last = len(DRIVER_ROWS) - 1
offn_x = snap(driver_half - 0.3)
offn_mim_x = snap(offn_x - ISLAND - PLATE - size)
driver.trunk("off_n", offn_x, fixed=True, lo=0, hi=last)
plate_trunk = driver.trunk("vss", snap(offn_mim_x + size / 2), fixed=True, lo=last, hi=last)
for net in SHARED:
    if net != "off_n" and any(pin.net == net for row in driver.rows for pin in row.pins):
        driver.trunk(net, lo=0, hi=last)
driver.route()

middle = snap(driver.rows[last].y + driver.rows[last].height / 2)
offn_mim = capacitor(cell, DRIVER, "xoffn_c", offn_mim_x, middle - size / 2)
assert island(cell, offn_mim, middle) == offn_x
plate_via(cell, plate_trunk.x, middle)
plate_trunk.reach.append(middle)
driver.net_trunks("off_n")[0].reach.append(middle)

# SIGNAL CELL, DRAWN ONCE AND PLACED TWICE
# Both bottom plates start at the cell's top edge and cover the rows. The hold node's island lies between the
# plates and the boost capacitor's towards the spines.
th = cell.part("sampler_th")
routing = Channels(th, 0, ORDER)
for entries in TH_ROWS:
    fill(routing.row(0), entries, TH)
hold_size, boost_size = TH["xmim"][1], TH["xboost"][1]
edge = snap(max(max(row.x for row in routing.rows), hold_size + boost_size + 4 * PLATE + PLATE_GAP))
hold_plate = (0, snap(hold_size + 2 * PLATE))
boost_plate = (snap(edge - boost_size - 2 * PLATE), edge)
spines = {net: snap(edge + SPINE_GAP + index * PITCH) for index, net in enumerate(SHARED)}
for net, x in spines.items():
    routing.trunk(net, x, fixed=True)
hold = routing.trunk("hold", snap(hold_plate[1] + ISLAND), fixed=True)
top = routing.trunk("top", snap(edge + ISLAND), fixed=True)


def under(net, plate, row):
    """A wanted trunk place under a plate, at the mean of the net's pins in that row."""
    xs = [pin.x for pin in routing.rows[row].pins if pin.net == net]
    return snap(min(max(sum(xs) / len(xs), plate[0] + 0.6), plate[1] - 0.6))


base = routing.trunk("base", under("base", boost_plate, 0))
bottom = routing.trunk("bottom", under("bottom", hold_plate, 1), lo=0)
routing.route()

hold_mim = capacitor(th, TH, "xmim", PLATE, -PLATE - hold_size)
boost_mim = capacitor(th, TH, "xboost", boost_plate[0] + PLATE, -PLATE - boost_size)
for trunk, mim in ((hold, hold_mim), (top, boost_mim)):
    y = clip(routing.tracks[(0, trunk.net)], mim)
    assert island(th, mim, y) == trunk.x
    trunk.reach.append(y)
assert boost_plate[0] + 0.5 < base.x < boost_plate[1] - 0.5 and hold_plate[0] + 0.5 < bottom.x < hold_plate[1] - 0.5
plate_via(th, base.x, routing.tracks[(0, "base")])
bottom_y = snap(hold_mim[1] + 0.5)
plate_via(th, bottom.x, bottom_y)
bottom.reach.append(bottom_y)

# LINE HEIGHTS, CENTRED BETWEEN THE CELL'S CHANNELS
centre = (routing.rows[0].y + routing.rows[-1].y) / 2
bus = {net: snap(centre + (index - (len(SHARED) - 1) / 2) * BUS_PITCH) for index, net in enumerate(SHARED)}
assert max(bus.values()) < offn_mim[1] - PLATE or min(bus.values()) > offn_mim[3] + PLATE
for net in SHARED:
    routing.net_trunks(net)[0].reach.append(bus[net])
routing.finish()

# BOTH CELLS BESIDE THE DRIVER
origin = snap(-(driver_half + DRIVER_GAP) - spines[SHARED[-1]])
cell.instance(th, origin, 0)
cell.instance(th, -origin, 0, mirror=True)

# LINES FROM THE DRIVER TO BOTH CELLS
# One Metal4 line a net, from one cell's spine to the other's, so both cells see the same line.
driver_trunks = {trunk.net: trunk for trunk in driver.trunks if trunk is not plate_trunk}
for net in SHARED:
    x = snap(origin + spines[net])
    cell.hline("metal4", x - 0.19, -x + 0.19, bus[net], WIRE)
    for x_via in [x, -x]:
        cell.square("via3", x_via, bus[net], CUT)
    if net in driver_trunks:
        cell.via(driver_trunks[net].x, bus[net], "metal3", "metal4", pads=False)
        driver_trunks[net].reach.append(bus[net])
driver.finish()

# LABELS
for side, sign, prefix, ports in ((origin, 1, "xsig/", {"in": "vin", "hold": "vh_sig"}),
                                  (-origin, -1, "xthr/", {"in": "vthr", "hold": "vh_thr"})):
    for net in ("in", "hold", "boost", "base", "top", "link", "link_mid", "mid", "bottom"):
        key = next(key for key in routing.spans if key[1] == net)
        x0, x1 = routing.spans[key]
        cell.label(ports.get(net, prefix + net), "metal2", side + sign * (x0 + x1) / 2, routing.tracks[key])
for net in sorted({net for _, net in driver.tracks}):
    key = next(key for key in driver.tracks if key[1] == net)
    x0, x1 = driver.spans[key]
    cell.label(net if net in SHARED + ["phi", "phs"] else "xdrv/" + net, "metal2", (x0 + x1) / 2, driver.tracks[key])
cell.label("pd", "metal4", 0, bus["pd"])

cell.write(ROOT / "build" / "gds" / "sampler.gds")
