import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from drawing import ROOT, UPPER_PAD, WIRE, Device, Drawing, paired, snap, where  # noqa: E402

# DEVICE SIZES
# Width (um, all fingers), length (um) and fingers of the devices of blocks/preamp.sp and blocks/latch.sp.
SIZES = {
    "pair": (80, 0.2, 16),              # xpa, xpb
    "neutraliser": (40, 0.13, 8),       # xna, xnb
    "tap": (3.95, 0.2, 1),              # xta, xtb
    "tail": (240, 0.5, 60),             # xtail
    "load": (16, 0.25, 8),              # xda, xdb
    "cross": (12, 0.25, 6),             # xxa, xxb
    "bleeder": (72, 2, 8),              # xka, xkb
    "mirror": (9, 2, 1),                # xbd
    "switch": (2, 0.25, 1),             # xsa, xsb
    "reset": (1, 0.13, 1),              # xra, xrb
    "bleeder_switch": (3, 0.13, 1),     # xkas, xkbs
    "bias_switch": (1, 0.13, 1),        # xtsw, xbdsw
    "equaliser": (3, 0.25, 3),          # xeq
    "inverter_n": (0.5, 0.13, 1),       # xinvn
    "inverter_p": (1, 0.13, 1),         # xinvp
    "hold": (10, 10),                   # xcbn, cap_cmim w and l
}

# PLACEMENT
RAIL = 1.0          # height of the tap rails
FIRST = 0.4         # first gate or drain line from a channel
LEVEL = 0.6         # pitch of those lines
WELL_GAP = 1.8      # cs well to vdd well
X_OUT = 2.0         # Metal4 columns: outp and outn at -X_OUT and +X_OUT
X_IN = 3.5          # Metal3 columns: inp and inn
SHIELD = 0.6        # vss lines on both sides of each input column, this far from it
X_GATE = 3.5        # ga and gb, below inp and inn
X_DRAIN = 4.9       # ka and kb, the bleeder drains
X_VBN = 6.2         # vbn on both sides
X_LAT = 7.6         # latb at -X_LAT, lat at +X_LAT
OUT = "metal4"      # layer of the output columns
BLEED_GAP = 2.2     # between the bleeder rows
ROW_CLEAR = 0.95    # tap rail to a row with gates contacted below it
LOAD_GATE = 0.9     # diode loads' channel to their gate lines
LOAD_STRAP = 0.3    # diode loads' channel edge to their drain straps
PLATE = 0.6         # hold capacitor's bottom plate beyond its MIM

cell = Drawing("comparator")


def mos(kind, name, fingers=None):
    """The PCell of a named size. A finger count above the schematic's draws a row of fingers of the same width."""
    width, length, count = SIZES[name]
    return Device.make(kind, w=f"{snap(width / count * (fingers or count))}u", l=f"{length}u", ng=fingers or count)


def above(placed, number):
    return snap(placed.box[3] + FIRST + LEVEL * number)


def span(placed, indices, x):
    """Ends of a strap over the given strips that reaches a column at x."""
    xs = [placed.strips[index] for index in indices] + [x]
    return {"x0": snap(min(xs) - 0.19), "x1": snap(max(xs) + 0.19)}


def swapped(pattern):
    return pattern.translate(str.maketrans("AB", "BA"))


# WIDTHS
pair_fingers, _ = paired("ABBA" * (SIZES["pair"][2] // 8))
pair_row = mos("pmos", "pair", len(pair_fingers))
tail_count = SIZES["tail"][2] // 2                  # fingers on each side, in four parts
tail_split = [(tail_count + 3 - k) // 4 for k in range(4)]
tail_parts = {count: mos("pmos", "tail", count) for count in set(tail_split)}
pair_half = snap(pair_row.width / 2)
cs_well = snap(pair_half + 0.31)
tail_inner = snap(cs_well + WELL_GAP + 0.31)
tail_outer = snap(tail_inner + max(part.width for part in tail_parts.values()))
x_vdd = snap(tail_outer + 0.7)
bleeder_fingers = paired("AB" * (SIZES["bleeder"][2] // 4))
bleeder_row = mos("nmos", "bleeder", len(bleeder_fingers[0]))
half = snap(max(x_vdd + 0.5, bleeder_row.width / 2 + 1.6))
x_vss = snap(x_vdd - 0.8)
assert X_LAT + 0.6 < x_vss - 0.6, "the lat column meets the vss column"

# BOTTOM RAIL
cell.tap("ptap1", -half, 0, half, RAIL)
rail_0 = RAIL / 2
cell.label("vss", "metal1", 0, rail_0)
track_a, track_c = 1.35, 2.55     # ga and gb, latb

# SWITCHES, EQUALISER AND INVERTER
y = 3.1
equaliser = mos("nmos", "equaliser")
switch = mos("nmos", "switch")
reset = mos("nmos", "reset")
eq = cell.place(equaliser, -equaliser.width / 2, y)
switches = {-1: cell.place(switch, -2.9, y), 1: cell.place(switch, 2.9 - switch.width, y, mirror=True)}
resets = {-1: cell.place(reset, -4.4, y), 1: cell.place(reset, 4.4 - reset.width, y, mirror=True)}
inverter_n = cell.place(mos("nmos", "inverter_n"), -6.2, y)
inverter_p = cell.place(mos("pmos", "inverter_p"), -8.3, y)
top = max(one.box[3] for one in (eq, switches[-1], resets[-1], inverter_n, inverter_p))
# lat and latb swing in opposite directions, so their lines lie apart with eq between them.
y_latb, y_eq, y_lat = (snap(top + FIRST + LEVEL * k) for k in range(3))

for one, fingers, y_gate in ((eq, [0, 1, 2], y_eq), (switches[-1], [0], y_latb), (switches[1], [0], y_latb),
                             (resets[-1], [0], y_lat), (resets[1], [0], y_lat), (inverter_n, [0], y_lat), (inverter_p, [0], y_lat)):
    cell.via(cell.gate_bar(one, fingers, y_gate), y_gate, "metal1", "metal2")
cell.line(y_lat, [inverter_p.gates[0][0], X_LAT])
cell.line(y_latb, [-X_LAT, switches[1].strips[0]])
cell.line(y_eq, [eq.strips[0], eq.strips[-1]])
cell.label("lat", "metal2", X_LAT, y_lat)
cell.label("eq", "metal2", 0, y_eq)

# Equaliser: strips 1 and 3 down to outp, 0 and 2 to outn on Metal3, away from the latb line, joining the right
# switch's rise into the outn column. Each output has one inner and one outer strip, so both see the same junction.
y_eq_drain = snap(eq.box[1] - 0.35)
y_eq_source = snap((eq.box[1] + eq.box[3]) / 2)
cell.extend(eq, [1, 3], y_eq_drain)
for strip in (1, 3):
    cell.via(eq.strips[strip], y_eq_drain, "metal1", "metal2")
cell.line(y_eq_drain, [eq.strips[3], -X_OUT])
cell.strap(eq, [0, 2], y_eq_source, x1=switches[1].strips[0] + 0.19, layer="metal3")
cell.drop(-X_OUT, y_eq_drain, OUT)
cell.via(X_OUT, y_eq_drain, "metal3", OUT)

# Diode-gate switches and resets. The switch's inner strip rises straight into the output column over it, so
# that no outp run lies beside the ga run below the row.
for sign in (-1, 1):
    inner, outer = (-1, 0) if sign < 0 else (0, -1)
    one_switch, one_reset = switches[sign], resets[sign]
    for one, strip in ((one_switch, outer), (one_reset, inner)):
        cell.extend(one, [strip], track_a)
        cell.via(one.strips[strip], track_a, "metal1", "metal2")
    cell.extend(one_reset, [outer], rail_0)
    cell.line(track_a, [one_reset.strips[inner], one_switch.strips[outer], sign * X_GATE])
    cell.drop(sign * X_GATE, track_a)
    cell.via(one_switch.strips[inner], y_eq_source, "metal1", OUT)

# Inverter for latb, its PMOS in a vdd well of its own
cell.extend(inverter_n, [0], rail_0)
for one in (inverter_n, inverter_p):
    cell.extend(one, [1], track_c)
    cell.via(one.strips[1], track_c, "metal1", "metal2")
cell.line(track_c, [inverter_p.strips[1], inverter_n.strips[1]])
cell.drop(-X_LAT, track_c)
cell.drop(-X_LAT, y_latb)
island = cell.tap("ntap1", inverter_p.box[0] - 1.6, inverter_p.box[1], inverter_p.box[0] - 0.6, inverter_p.box[3])
island_x, island_y = snap((island.box[0] + island.box[2]) / 2), snap((island.box[1] + island.box[3]) / 2)
cell.hline("metal1", island_x, inverter_p.strips[0] + 0.08, island_y, WIRE)
cell.box("nwell", island.box[0] - 0.31, inverter_p.box[1] - 0.31, inverter_p.box[2] + 0.31, inverter_p.box[3] + 0.31)
cell.via(island_x, island_y, "metal1", "metal2")
cell.line(island_y, [-x_vdd, island_x])
cell.drop(-x_vdd, island_y)

# MIRROR DIODE AND LAT SWITCHES
# The bleeders' drain switches sit just beyond the drain columns, the taps' switch under the taps column
# on the axis, the mirror diode to its left and the mirror's switch to its right.
rail_1 = snap(y_lat + 0.55)
cell.tap("ptap1", -half, rail_1, half, rail_1 + RAIL)
y = snap(rail_1 + RAIL + 0.8)
mirror = mos("nmos", "mirror")
bias_switch = mos("nmos", "bias_switch")
bleeder_switch = mos("nmos", "bleeder_switch")
tap_switch = cell.place(bias_switch, -(bias_switch.strips[0] - bias_switch.active[0]), y)
diode = cell.place(mirror, tap_switch.box[0] - 0.5 - mirror.width, y)
mirror_switch = cell.place(bias_switch, 1.2, y)
drain_switches = {-1: cell.place(bleeder_switch, -X_DRAIN - 0.2 - bleeder_switch.width, y),
                  1: cell.place(bleeder_switch, X_DRAIN + 0.2, y, mirror=True)}
y_vbn_1 = snap(diode.box[3] + FIRST)
y_latb_1 = snap(y_vbn_1 + LEVEL)
y_mirror = snap(y - 0.45)
cell.via(cell.gate_bar(diode, [0], y_vbn_1), y_vbn_1, "metal1", "metal2")
for one in (tap_switch, mirror_switch, drain_switches[-1], drain_switches[1]):
    cell.via(cell.gate_bar(one, [0], y_latb_1), y_latb_1, "metal1", "metal2")
cell.line(y_latb_1, [-X_LAT, mirror_switch.gates[0][1], drain_switches[1].gates[0][1]])
cell.drop(-X_LAT, y_latb_1)
cell.column(-X_LAT, track_c, y_latb_1, "xpre/latb")

# mirror: the diode's right strip to the switch's right strip, below the row on Metal2
for one, strip in ((diode, 1), (mirror_switch, 1)):
    cell.extend(one, [strip], y_mirror)
    cell.via(one.strips[strip], y_mirror, "metal1", "metal2")
cell.line(y_mirror, [diode.strips[1], mirror_switch.strips[1]])
cell.extend(diode, [0], rail_1 + RAIL / 2)
# vbn: the switches' vbn strips rise on Metal1 to the diode's gate line, which reaches both vbn columns
for one, strip in ((tap_switch, 1), (mirror_switch, 0)):
    cell.extend(one, [strip], y_vbn_1)
    cell.via(one.strips[strip], y_vbn_1, "metal1", "metal2")
cell.line(y_vbn_1, [-X_VBN, X_VBN])
for sign in (-1, 1):
    cell.drop(sign * X_VBN, y_vbn_1)
# taps: the switch's left strip meets the taps column on the axis
y_taps_1 = snap((tap_switch.box[1] + tap_switch.box[3]) / 2)
cell.via(tap_switch.strips[0], y_taps_1, "metal1", "metal3")

# Bleeder drain switches: inner strip to the drain column beside it, outer strip under it to the output column
for sign in (-1, 1):
    one = drain_switches[sign]
    inner, outer = (-1, 0) if sign < 0 else (0, -1)
    y_mid = snap((one.box[1] + one.box[3]) / 2)
    cell.strap(one, [inner], y_mid, layer="metal3", **span(one, [inner], sign * X_DRAIN))
    cell.strap(one, [outer], snap(y_mid - 0.6), **span(one, [outer], sign * X_OUT))
    cell.via(sign * X_OUT, snap(y_mid - 0.6), "metal2", OUT, pads=False)
    cell.square("metal3", sign * X_OUT, snap(y_mid - 0.6), UPPER_PAD)

# BLEEDERS
# Two rows, the upper with A and B exchanged, so both sides share a centroid. Every gate is on vbn and contacted
# below its row, and each row's drains rise to a ka and a kb line above it, because two rows' drains meeting
# between them would cross on Metal1 where A faces B.
rail_2 = snap(y_latb_1 + 0.55)
cell.tap("ptap1", -half, rail_2, half, rail_2 + RAIL)
fingers, strips = bleeder_fingers
device = bleeder_row
y_row = snap(rail_2 + RAIL + ROW_CLEAR)
rows, drain_lines = [], {"a": [], "b": []}
for pattern in (fingers, swapped(fingers)):
    y_gate = snap(y_row - FIRST)
    y_ka = snap(y_row + device.height + FIRST)
    y_kb = snap(y_ka + LEVEL)
    gates = "".join("-" if letter == "-" else "G" for letter in pattern)
    row_strips = strips if pattern == fingers else swapped(strips.upper()).lower()
    placed, pads = cell.row(device, gates, row_strips, -device.width / 2, y_row, {"G": y_gate, "-": y_gate})
    cell.line(y_gate, pads["G"] + [-X_VBN, X_VBN])
    for sign in (-1, 1):
        cell.drop(sign * X_VBN, y_gate)
    for letter, y_drain, x in (("a", y_ka, -X_DRAIN), ("b", y_kb, X_DRAIN)):
        indices = where(row_strips, letter)
        cell.extend(placed, indices, y_drain)
        for index in indices:
            cell.via(placed.strips[index], y_drain, "metal1", "metal2")
        cell.line(y_drain, [placed.strips[index] for index in indices] + [x])
        cell.drop(x, y_drain)
        drain_lines[letter].append(y_drain)
    cell.strap(placed, where(row_strips, "s"), y_row + device.height / 2, x0=-x_vss - 0.19, x1=x_vss + 0.19)
    cell.drop(-x_vss, y_row + device.height / 2)
    cell.drop(x_vss, y_row + device.height / 2)
    rows.append(placed)
    gate_top = y_gate
    y_row = snap(y_kb + LEVEL + FIRST)
for sign, letter, net in ((-1, "a", "xpre/ka"), (1, "b", "xpre/kb")):
    one = drain_switches[sign]
    cell.column(sign * X_DRAIN, snap((one.box[1] + one.box[3]) / 2), max(drain_lines[letter]), net)
for sign in (-1, 1):
    cell.column(sign * X_VBN, y_vbn_1, gate_top, "xpre/vbn" if sign > 0 else None)
bleeder_mid = snap((rows[0].box[1] + rows[1].box[3]) / 2)
bleeders_top = max(drain_lines["b"])

# CROSS PAIR AND DIODE LOADS
# Two-finger groups, A and B in turn, so that the mirror image about the axis exchanges A and B. Each row is
# also unchanged when turned half a turn with A and B exchanged, and its wiring keeps that: what outp meets
# above a row, outn meets below it, each line the same distance from a tap rail.
reach = {"outp": -X_OUT, "outn": X_OUT, "ga": -X_GATE, "gb": X_GATE}
rails = [rail_0, rail_1 + RAIL / 2, rail_2 + RAIL / 2]

# The cross pair's outp (xxa's drains, xxb's gates) is one line above the row and outn one line below it. The
# sources are strapped over the channel, so that no vss strip crosses either line.
y_rail = snap(bleeders_top + 0.55)
cell.tap("ptap1", -half, y_rail, half, y_rail + RAIL)
rails.append(y_rail + RAIL / 2)
fingers, strips = paired("AB" * (SIZES["cross"][2] // 2))
device = mos("nmos", "cross", len(fingers))
y = snap(y_rail + RAIL + ROW_CLEAR)
heights = {"A": snap(y - FIRST), "B": snap(y + device.height + FIRST), "-": snap(y + device.height + FIRST)}
cross_row, pads = cell.row(device, fingers, strips, -device.width / 2, y, heights)
cell.strap(cross_row, where(strips, "s"), y + device.height / 2, x0=-x_vss - 0.19, x1=x_vss + 0.19)
for sign in (-1, 1):
    cell.drop(sign * x_vss, y + device.height / 2)
for letter, drain, net in (("B", "a", "outp"), ("A", "b", "outn")):
    cell.extend(cross_row, where(strips, drain), heights[letter])
    for index in where(strips, drain):
        cell.via(cross_row.strips[index], heights[letter], "metal1", "metal2")
    cell.line(heights[letter], pads[letter] + [cross_row.strips[index] for index in where(strips, drain)] + [reach[net]])
    cell.drop(reach[net], heights[letter], OUT)

# Diode loads: drains strapped over the channel, outp near the top beside ga and outn near the bottom beside gb
y_rail = snap(heights["B"] + 0.55)
cell.tap("ptap1", -half, y_rail, half, y_rail + RAIL)
rails.append(y_rail + RAIL / 2)
fingers, strips = paired("AB" * (SIZES["load"][2] // 2))
device = mos("nmos", "load", len(fingers))
y = snap(y_rail + RAIL + ROW_CLEAR + LOAD_GATE - FIRST)
load_gates = {"A": snap(y + device.height + LOAD_GATE), "B": snap(y - LOAD_GATE), "-": snap(y + device.height + LOAD_GATE)}
load_row, pads = cell.row(device, fingers, strips, -device.width / 2, y, load_gates)
cell.extend(load_row, where(strips, "s"), y_rail + RAIL / 2)
for letter, net, y_drain in (("a", "outp", y + device.height - LOAD_STRAP), ("b", "outn", y + LOAD_STRAP)):
    xs = [load_row.strips[index] for index in where(strips, letter)] + [reach[net]]
    cell.strap(load_row, where(strips, letter), y_drain, x0=min(xs) - 0.19, x1=max(xs) + 0.19)
    cell.drop(reach[net], y_drain, OUT)
for letter, net in (("A", "ga"), ("B", "gb")):
    cell.line(load_gates[letter], pads[letter] + [reach[net]])
    cell.drop(reach[net], load_gates[letter])
cell.column(-X_GATE, track_a, load_gates["A"], "xpre/ga")
cell.column(X_GATE, track_a, load_gates["A"], "xpre/gb")      # to the ga line's height, so that both are alike

# Substrate rails to vss at both ends
for sign in (-1, 1):
    for rail in rails:
        cell.via(sign * x_vss, rail, "metal1", "metal3")
    cell.column(sign * x_vss, rails[0], rails[-1])

# TAIL-CURRENT TAPS, INPUT PAIR, NEUTRALISERS AND TAIL
# The pair is ABBA over BAAB, A being xpa (drain outn, gate inp) and B xpb (drain outp, gate inn). A's gates are
# contacted above each row and B's below. Both rows strap outn low and outp high on Metal2, under the input
# columns, so that the two rows, with their gate lines, are unchanged when turned half a turn with A and B
# exchanged, and each input meets both outputs alike. The taps xta (A) and xtb (B) share their drain and lie under
# the pair.
well_bottom = snap(load_gates["A"] + 0.45)
tap_device = mos("pmos", "tap", 4)
# The taps' gates are one finger apart, so their lines stop just past the via, without a pad, to keep the
# Metal2 space between them at one height.
y = snap(load_gates["A"] + LEVEL + FIRST + 0.15)
tap_gates = {"A": snap(y - FIRST), "B": snap(y - FIRST), "-": snap(y - FIRST)}
taps, tap_pads = cell.row(tap_device, "-AB-", "sstss", -tap_device.width / 2, y, tap_gates, plain="AB")
for letter, sign in (("A", -1), ("B", 1)):
    x = tap_pads[letter][0]
    cell.square("via1", x, tap_gates[letter], 0.19)
    cell.hline("metal2", min(x, sign * X_IN) - (0.19 if sign < 0 else 0.145), max(x, sign * X_IN) + (0.145 if sign < 0 else 0.19),
               tap_gates[letter], WIRE)
cell.drop(-X_IN, tap_gates["A"])
cell.drop(X_IN, tap_gates["B"])
y_taps, y_cs = snap(y + 0.6), snap(y + tap_device.height - 0.6)
cell.strap(taps, where("sstss", "t"), y_taps, x0=-0.4, x1=0.4)
# cs ties on both sides of the taps, so that no part of the tall cs well lies over 20 um from a tie
cs_ties = [cell.tap("ntap1", sign * (taps.box[2] + 0.6) - (3.3 if sign < 0 else 0), y, sign * (taps.box[2] + 0.6) + (0 if sign < 0 else 3.3),
                    y + tap_device.height) for sign in (-1, 1)]
tie_xs = [snap((one.box[0] + one.box[2]) / 2) for one in cs_ties]
cell.strap(taps, where("sstss", "s"), y_cs, x0=min(tie_xs) - 0.19, x1=max(tie_xs) + 0.19)
for x in tie_xs:
    cell.via(x, y_cs, "metal1", "metal2")
cell.drop(0, y_taps)
cell.drop(0, y_cs, "metal5")
cell.column(0, y_taps_1, y_taps, "xpre/taps")

levels_of = {}
placed_rows = []
y = snap(taps.box[3] + 1.0)
for pattern in ("BAAB", "ABBA"):
    fingers, strips = paired(pattern * (SIZES["pair"][2] // 8))
    heights = {"A": snap(y + pair_row.height + FIRST), "B": snap(y - FIRST)}
    heights["-"] = heights["A"]
    placed, pads = cell.row(pair_row, fingers, strips, -pair_half, y, heights)
    cell.line(heights["A"], pads["A"] + [-X_IN])
    cell.line(heights["B"], pads["B"] + [X_IN])
    levels = {"outn": y + 0.6, "cs": y + pair_row.height / 2, "outp": y + pair_row.height - 0.6}
    for letter, net in (("a", "outn"), ("b", "outp")):
        cell.strap(placed, where(strips, letter), levels[net], **span(placed, where(strips, letter), reach[net]))
        cell.via(reach[net], levels[net], "metal2", OUT, pads=False)
        cell.square("metal3", reach[net], levels[net], UPPER_PAD)
    cell.strap(placed, where(strips, "s"), levels["cs"], x0=-tail_outer, x1=tail_outer)
    for x, y_line in ((-X_IN, heights["A"]), (X_IN, heights["B"])):
        cell.drop(x, y_line)
    cell.drop(0, levels["cs"], "metal5")
    placed_rows.append((placed, levels))
    y = snap(y + pair_row.height + 1.6)

# Neutralisers: a four-finger device of each input in each row, crossed between the rows like the pair. Every
# strip of xna lies on outp and every strip of xnb on outn, with xna's gates contacted above and xnb's below.
neutraliser = mos("pmos", "neutraliser", SIZES["neutraliser"][2] // 2)
gap = snap(pair_row.width - 2 * neutraliser.width)
for order in ("AB", "BA"):
    levels = {"outn": y + 0.6, "cs": y + neutraliser.height / 2, "outp": y + neutraliser.height - 0.6}
    heights = {"A": snap(y + neutraliser.height + FIRST), "B": snap(y - FIRST)}
    for side, letter in zip((-1, 1), order):
        x = -pair_half if side < 0 else snap(pair_half - neutraliser.width)
        placed = cell.place(neutraliser, x, y)
        count = len(placed.strips)
        net = "outp" if letter == "A" else "outn"
        cell.strap(placed, list(range(count)), levels[net], **span(placed, list(range(count)), reach[net]))
        contact = cell.gate_bar(placed, list(range(len(placed.gates))), heights[letter])
        cell.via(contact, heights[letter], "metal1", "metal2")
        cell.line(heights[letter], [contact, -X_IN if letter == "A" else X_IN])
        cell.drop(-X_IN if letter == "A" else X_IN, heights[letter])
    for net in ("outn", "outp"):
        cell.via(reach[net], levels[net], "metal2", OUT, pads=False)
        cell.square("metal3", reach[net], levels[net], UPPER_PAD)
    cell.hline("metal2", -tail_outer, tail_outer, levels["cs"], WIRE)
    cell.drop(0, levels["cs"], "metal5")
    placed_rows.append((placed, levels))
    y = snap(y + neutraliser.height + 1.6)
top_row = placed_rows[-1][0]

# Both output columns run past the top input line, so that each input line crosses the two columns alike.
y_out = snap(top_row.box[3] + FIRST)
cell.column(-X_OUT, y_eq_drain, y_out, layer=OUT)
cell.column(X_OUT, y_eq_drain, y_out, layer=OUT)
cell.label("outp", "metal3", -X_OUT, y_eq_drain)
cell.label("outn", "metal3", X_OUT, y_eq_drain)

cs_tap = cell.tap("ntap1", -pair_half + 0.3, top_row.box[3] + 0.9, pair_half - 0.3, top_row.box[3] + 0.9 + RAIL)
cs_tap_y = snap(cs_tap.box[1] + RAIL / 2)
# cs rises on Metal5 between the output columns, where it couples to neither.
cell.via(0, cs_tap_y, "metal1", "metal5")
cell.column(0, y_cs, cs_tap_y, "xpre/cs", layer="metal5")
cell.box("nwell", -cs_well, well_bottom, cs_well, cs_tap.box[3] + 0.31)

# Tail in eight parts beside the pair and neutraliser rows, in vdd wells. Strips on the pair's side carry cs.
# Every part's gate is contacted over the narrowest part's middle, so each side has one vbp column.
narrow = min(tail_parts.values(), key=lambda part: part.width)
tail_pads = []
for (placed_row, levels), count in zip(placed_rows, tail_split):
    part = tail_parts[count]
    y = snap(placed_row.box[1] + (placed_row.box[3] - placed_row.box[1] - part.height) / 2)
    for sign in (-1, 1):
        x = sign * tail_inner if sign > 0 else -tail_inner - part.width
        placed = cell.place(part, x, y, mirror=sign > 0)
        inner = len(placed.strips) - 1 if sign < 0 else 0
        cell.strap(placed, [s for s in range(len(placed.strips)) if (s - inner) % 2 == 0], levels["cs"], x0=-tail_outer, x1=tail_outer)
        vdd_strips = [s for s in range(len(placed.strips)) if (s - inner) % 2]
        cell.strap(placed, vdd_strips, y + 0.6, x0=min(placed.box[0], sign * x_vdd) - 0.19, x1=max(placed.box[2], sign * x_vdd) + 0.19)
        cell.drop(sign * x_vdd, y + 0.6)
        y_gate = above(placed, 0)
        at = snap(sign * (tail_inner + narrow.width / 2))
        x = cell.gate_bar(placed, list(range(len(placed.gates))), y_gate, at=at)
        cell.via(x, y_gate, "metal1", "metal3")
        tail_pads.append((x, y_gate))
lowest_part = min(y for _, y in tail_pads) - 1.0

# TOP: vbp LINE, vdd RAIL AND THE SHIELDS' vss LINE
y_vbp = snap(cs_tap.box[3] + 0.6)
for x in sorted({x for x, _ in tail_pads}):
    cell.column(x, min(y for _, y in tail_pads), y_vbp)
    cell.drop(x, y_vbp)
cell.line(y_vbp, [x for x, _ in tail_pads])
cell.label("vbp", "metal2", 0, y_vbp)

vdd_tap = snap(y_vbp + 0.6)
y_vdd = snap(vdd_tap + RAIL / 2)
# Each vdd well has a tie above its top part and one below its lowest.
first_part = snap(placed_rows[0][0].box[1] - 0.6 - RAIL)
y_tie = snap(first_part + RAIL / 2)
for sign in (-1, 1):
    left, right = (-tail_outer, -tail_inner) if sign < 0 else (tail_inner, tail_outer)
    cell.tap("ntap1", left, vdd_tap, right, vdd_tap + RAIL)
    cell.tap("ntap1", left, first_part, right, first_part + RAIL)
    cell.box("nwell", left - 0.31, first_part - 0.31, right + 0.31, vdd_tap + RAIL + 0.31)
    cell.via(sign * (tail_inner + 0.6), y_tie, "metal1", "metal2")
    cell.line(y_tie, [sign * (tail_inner + 0.6), sign * x_vdd])
    cell.drop(sign * x_vdd, y_tie)
    x = left + 0.4
    while x < right - 0.3:
        cell.square("metal1", x, y_vdd, 0.3)
        cell.via(x, y_vdd, "metal1", "metal2", pads=False)
        x += 0.6
    cell.drop(sign * x_vdd, y_vdd)
    cell.column(sign * x_vdd, island_y if sign < 0 else first_part, y_vdd)
cell.hline("metal2", -x_vdd - 0.3, x_vdd + 0.3, y_vdd, 0.8)
cell.label("vdd", "metal2", 0, y_vdd)

# Each input column runs between two vss lines from the taps' gate line to the top, where they reach the vss
# columns along a Metal2 line above the vdd rail.
y_shield = snap(y_vdd + 1.0)
cell_top = snap(y_shield + 0.6)
for sign in (-1, 1):
    cell.column(sign * x_vss, rails[-1], y_shield)
    cell.drop(sign * x_vss, y_shield)
    for offset in (-SHIELD, SHIELD):
        x = snap(sign * (X_IN + offset))
        cell.column(x, tap_gates["A"] - 0.6, y_shield)
        cell.drop(x, y_shield)
cell.line(y_shield, [-x_vss, x_vss])
cell.column(-X_IN, tap_gates["A"], y_shield - 0.6)
cell.column(X_IN, tap_gates["B"], y_shield - 0.6)
cell.label("inp", "metal3", -X_IN, y_shield - 0.7)
cell.label("inn", "metal3", X_IN, y_shield - 0.7)

# HOLD CAPACITOR ON vbn
# Over the bleeders on Metal5 and TopMetal1, centred on the axis, so that its bottom plate covers both sides' columns
# alike. The bottom plate reaches both vss columns along its lower margin, and the top plate reaches a Metal5
# island on the right vbn column.
width, length = SIZES["hold"]
hold = Device.make("cmim", w=f"{width}u", l=f"{length}u")
cap = cell.place(hold, -width / 2, snap(bleeder_mid - length / 2))
x0, y0, x1, y1 = cap.box
y_plate = snap(y0 - PLATE / 2)
cell.hline("metal5", -x_vss - 0.3, x_vss + 0.3, y_plate, PLATE)
for sign in (-1, 1):
    cell.via(sign * x_vss, y_plate, "metal3", "metal5", pads=False)
    cell.square("metal4", sign * x_vss, y_plate, UPPER_PAD)
island_centre = (X_VBN, snap((y0 + y1) / 2))
cell.box("topmetal1", x1 - 1.0, island_centre[1] - 0.82, island_centre[0] + 0.63, island_centre[1] + 0.82)
cell.square("topvia1", *island_centre, 0.42)
cell.square("metal5", *island_centre, 0.62)
cell.via(*island_centre, "metal3", "metal5")

cell.write(ROOT / "build" / "gds" / "comparator.gds")
