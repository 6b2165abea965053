#!/usr/bin/env python3
# Column periphery layout
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]

# GDS layers of the kit
NWELL, DIFF, TAP, POLY, LICON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44)
LI, MCON, MET1, VIA1, MET2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
VIA2, MET3, VIA3, MET4 = (69, 44), (70, 20), (70, 44), (71, 20)
NSDM, PSDM, NPC, LVTN, BOUNDARY = (93, 44), (94, 20), (95, 20), (125, 44), (235, 4)

# Column plan (um): gate contacts in two side columns, diffusions left-aligned between them,
# met1 trunks over the diffusions, met2 across in the channels, met3 and met4 down the column
WIDTH = 3.6                       # CELL_WIDTH_UM of scripts/gen_array.py
GATE_COLUMNS = {"L": 0.32, "R": 3.28}
DIFF_X = 0.64
W_MAX = 2.32                      # widest finger between the gate columns
TRUNKS = (0.75, 1.2, 1.6, 2.0, 2.4, 2.8)
SLOTS = (0.36, 1.08, 1.80, 2.52, 3.24)
VSS_SHIELD = (1.635, 2.775)       # met3 under the other port's met4 lines
VSS_SHIELD_A = (1.635, 2.055)
PASSING = (1.80, 2.43)            # port A's pair on met4 over port B's zone, far from port B's data
VSS_DROP = 2.16
MARGIN, PITCH = 0.3, 0.48
MIN_GAP = {False: 0.45, True: 0.55}  # between stacks: within one well, across a well edge

# Where each long net runs, by zone: (x, layer) of its drops. Port B's blocks lie above port A's,
# and each port's own pair is on met3 while the other port's passes on met4 over a VSS shield. In
# port A's zone the shield narrows (VSS_SHIELD_A) to make room for port B's data on met3, and the
# edge track carries port A's data, so only port A's lines lie beside port A's bitlines or beside
# the next column's.
BUS = {
    "bla": {"PA": (SLOTS[0], 3), "A": (SLOTS[0], 3), "Ao": (SLOTS[0], 3)},
    "blan": {"PA": (SLOTS[1], 3), "A": (SLOTS[1], 3), "Ao": (SLOTS[1], 3)},
    "blb": {"PB": (SLOTS[2], 3), "B": (SLOTS[0], 3), "Bo": (SLOTS[0], 3)},
    "blbn": {"PB": (SLOTS[3], 3), "B": (SLOTS[1], 3), "Bo": (SLOTS[1], 3)},
    "db": {"B": (SLOTS[4], 3)},
    "soutb": {"Bo": (SLOTS[1], 3)},
    "da": {"A": (SLOTS[4], 3)},
    "souta": {"Ao": (SLOTS[0], 3)},
    "vss": {"PA": (VSS_DROP, 3), "B": (VSS_DROP, 3), "Bo": (VSS_DROP, 3), "A": (SLOTS[2], 3), "Ao": (SLOTS[2], 3)},
}
# met1 tracks of the amplifier's nodes. x, whose capacitance sets the amplifier's speed, takes a
# track clear of the load's gate poly and under the VSS shield, with empty tracks beside it.
PREFERRED = {".x": 4, ".d": 1, ".s": 2, "sae": 0}
RIGHT_SIDE = ".x"                 # gates on this net take the right-hand pad column
TRANSITIONS = {"B": 4.4, "A": 3.9}   # extra channel height for the met3/met4 turns above a zone
JOINED = "vdd"                    # in pieces, one for each n-well
DOWNWARD = ("souta", "soutb")     # the outputs leave their stacks toward the bottom edge
PORT_LINES = ["prea", "prena", "preb", "prenb", "saea", "saeb", "rela", "relb", "vbna", "vbnb", "wdena", "wdenb",
              "vdd", "vddar", "vss"]


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


# ---- Netlist ----

@dataclass
class Device:
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float


def read_spice(names):
    cards = []
    for name in names:
        for line in (ROOT / "cells" / name).read_text().splitlines():
            if line.startswith("+"):
                cards[-1] += " " + line[1:]
            elif line.strip() and not line.startswith("*"):
                cards.append(line)
    subckts, body = {}, None
    for card in cards:
        words = card.split()
        if words[0].lower() == ".subckt":
            body = subckts[words[1]] = (words[2:], [])
        elif words[0].lower() == ".ends":
            body = None
        elif body is not None:
            body[1].append(words)
    return subckts


def flatten(subckts, top):
    devices = {}

    def walk(name, nets, prefix):
        ports, elements = subckts[name]
        local = dict(zip(ports, nets))
        for words in elements:
            params = dict(word.split("=") for word in words if "=" in word)
            *pins, model = [word for word in words[1:] if "=" not in word]
            pins = [local.get(pin, prefix + pin) for pin in pins]
            if model.startswith("sky130_fd_pr__"):
                devices[prefix + words[0]] = Device(prefix + words[0], model[14:], *pins,
                                                    float(params["w"]), float(params["l"]))
            else:
                walk(model, pins, prefix + words[0] + ".")

    walk(top, subckts[top][0], "")
    return subckts[top][0], devices


# ---- Stacks: one diffusion each, fingers across it ----

@dataclass
class Stack:
    implant: str                  # "n" or "p"
    nwell: bool
    lvt: bool
    width: float
    regions: list                 # diffusion nets, bottom to top
    gates: list = field(default_factory=list)   # [net, L, side], bottom to top
    tied: set = field(default_factory=set)      # dummy fingers tied to their outer region
    tap: bool = False
    zone: str = ""
    escapes: list = field(default_factory=list)  # (side, net, fingers, "up" or "down")
    columns: tuple = ()           # an upright device: the x of its two source/drain columns
    shift: float = 0.0            # diffusion moved right, off the first trunk

    def place(self):
        """Region and finger centres from the bottom of the diffusion."""
        if self.columns:
            self.centres = [snap(0.145 + 0.34 * i) for i in range(int((self.width - 0.29) / 0.34 + 1e-9) + 1)]
            self.fingers, self.height = [snap(self.width + 0.275)], snap(self.width + 0.45)
            return
        if self.tap:
            self.centres, self.fingers, self.height = [0.205], [], 0.41
            return
        y, self.centres, self.fingers = 0.29, [0.145], []
        for i, (_, length, _) in enumerate(self.gates):
            self.fingers.append(snap(y + length / 2))
            y += length
            last = i == len(self.gates) - 1
            self.centres.append(snap(y + (0.145 if last else 0.14)))
            y += 0.29 if last else 0.28
        self.height = snap(y)


def kind(device):
    return dict(implant=device.model[0], nwell=device.model[0] == "p", lvt=device.model.endswith("_lvt"))


def alternate(stack):
    """Adjacent fingers of one net share a side and a poly bar; others alternate."""
    side = "R" if stack.gates and stack.gates[0][0].endswith(RIGHT_SIDE) else "L"
    for i, gate in enumerate(stack.gates):
        if i and gate[0] != stack.gates[i - 1][0]:
            side = "R" if side == "L" else "L"
        gate.append(side)
    return stack


def single(device):
    count = math.ceil(device.w / W_MAX - 1e-9)
    regions = [device.s if i % 2 == 0 else device.d for i in range(count + 1)]
    return alternate(Stack(**kind(device), width=snap(device.w / count), regions=regions,
                           gates=[[device.g, device.l] for _ in range(count)]))


def chain(*devices):
    """Single-finger devices in series on one diffusion; one stack each where they differ."""
    kinds = {tuple(kind(d).items()) for d in devices}
    widths = {d.w for d in devices}

    def walk(i, regions):
        if i == len(devices):
            return regions
        d = devices[i]
        for a, b in ((d.s, d.d), (d.d, d.s)):
            if not regions or regions[-1] == a:
                found = walk(i + 1, (regions or [a]) + [b])
                if found:
                    return found
        return None

    regions = walk(0, [])
    if len(kinds) > 1 or len(widths) > 1 or max(widths) > W_MAX or not regions:
        return [single(d) for d in devices]
    return [alternate(Stack(**dict(kinds.pop()), width=widths.pop(), regions=regions,
                            gates=[[d.g, d.l] for d in devices]))]


def common_centroid(a, b):
    """A, B, B, A in units of half a device's fingers, a shorted dummy at each end. B's drains lie
    together in the middle, so give B the node that must stay short."""
    assert (a.model, a.w, a.l, a.s) == (b.model, b.w, b.l, b.s), (a, b)
    common, count = a.s, 4 * math.ceil(a.w / (4 * W_MAX) - 1e-9)
    split = a.g != b.g
    regions, gates = [common, common], [[common, a.l, "L" if split else "R"]]
    for unit in [a, b, b, a]:
        for _ in range(count // 4):
            regions += [unit.d, common]
            gates += [[unit.g, unit.l, "R" if split and unit is b else "L"]] * 2
    regions.append(common)
    gates.append([common, a.l, "R"])
    gates = [list(gate) for gate in gates]
    return Stack(**kind(a), width=snap(a.w / count), regions=regions, gates=gates,
                 tied={0, len(gates) - 1})


def upright(device, left, right):
    """One finger on its side, as wide as the schematic's device: its source and drain run up the
    met1 tracks at x = left and right, and its gate leaves from a pad above the diffusion."""
    return Stack(**kind(device), width=device.w, regions=[device.s, device.d],
                 gates=[[device.g, device.l, "L"]], columns=(left, right))


def tap(net, n_type):
    return Stack(implant="n" if n_type else "p", nwell=n_type, lvt=False, width=W_MAX,
                 regions=[net], tap=True)


def floorplan(devices):
    """Stacks top to bottom, each with its zone: both precharges, then port B, then port A."""
    def d(name):
        return devices[name]

    def precharge(p, nmos_first):
        nmos = chain(d(f"XP{p}.XMP1"), d(f"XP{p}.XMP2"))
        pmos = chain(d(f"XP{p}.XME"))
        return nmos + pmos if nmos_first else pmos + nmos

    def write(p):
        w = f"XW{p}."
        return ([tap("vdd", True)] + chain(d(w + "XMXB"), d(w + "XMXC")) + chain(d(w + "XMH"))
                + chain(d(w + "XMPB2"), d(w + "XMPB1"), d(w + "XMPC1"), d(w + "XMPC2"))
                + chain(d(w + "XMIWP"), d(w + "XMIDP")) + chain(d(w + "XMIWN"), d(w + "XMIDN"))
                + chain(d(w + "XMNB1"), d(w + "XMNB2"), d(w + "XMNC1"), d(w + "XMNC2"))
                + chain(d(w + "XMDB"), d(w + "XMDC")) + [tap("vss", False)])

    def sense(p):
        """Tail, switch and pair; then the output inverter, hold and load, whose x nodes meet the
        pair's on the shortest run. The tail is drawn as one finger on its side: split into
        fingers of 2 um its current, which mirrors the bias diode, fell by a fifth (the kit's
        narrow-width bins) and SAE to out at ss grew by 0.27 ns."""
        s = f"XS{p}."
        pair = common_centroid(d(s + "XMIN"), d(s + "XMIP"))
        # Move the pair off the first trunk, which carries SAE across it to the hold
        pair.shift = 0.135
        main = ([upright(d(s + "XMT"), TRUNKS[2], TRUNKS[4])] + chain(d(s + "XMSL")) + chain(d(s + "XMS"))
                + [tap("vss", False), pair])
        out = (chain(d(s + "XMON")) + chain(d(s + "XMH")) + chain(d(s + "XMOP"))
               + [tap("vdd", True), common_centroid(d(s + "XMLD"), d(s + "XMLX"))])
        return main, out

    main_b, out_b = sense("B")
    main_a, out_a = sense("A")
    zones = [("PB", [tap("vss", False)] + precharge("B", True) + [tap("vddar", True)]),
             ("PA", precharge("A", False) + [tap("vss", False)]),
             ("B", write("B") + main_b), ("Bo", out_b),
             ("A", write("A") + main_a), ("Ao", out_a + [tap("vdd", True)])]
    stacks = []
    for zone, members in zones:
        for stack in members:
            stack.zone = zone
            stacks.append(stack)
    return stacks


# ---- Routing plan ----

def nets_of(stack):
    return set(stack.regions) | {gate[0] for gate in stack.gates}


def plan_escapes(stacks):
    """Each run of gate pads on a side leaves its stack up or down along that side."""
    for k, stack in enumerate(stacks):
        if stack.columns:
            stack.escapes.append(("L", stack.gates[0][0], [0], "up"))
            continue
        for side in "LR":
            runs = []
            for i, (net, _, at) in enumerate(stack.gates):
                if at == side and i not in stack.tied:
                    if runs and runs[-1][0] == net:
                        runs[-1][1].append(i)
                    else:
                        runs.append((net, [i]))
            tied = [i for i in stack.tied if stack.gates[i][2] == side]
            if len(runs) > 2:
                sys.exit(f"stack {k}: three gate nets on side {side}")
            if len(runs) == 2:
                ways = ["down", "up"]
            elif runs:
                net, fingers = runs[0]
                below = any(i < fingers[0] for i in tied)
                above = any(i > fingers[-1] for i in tied)
                distance = {way: next((n for n in range(1, len(stacks))
                                       if 0 <= k + n * step < len(stacks) and net in nets_of(stacks[k + n * step])), 99)
                            for way, step in (("up", -1), ("down", 1))}
                ways = ["up" if below or (not above and distance["up"] < distance["down"]) else "down"]
            else:
                ways = []
            for (net, fingers), way in zip(runs, ways):
                blocked = [i for i in tied if (i < fingers[0] if way == "down" else i > fingers[-1])]
                assert not blocked, f"stack {k}: {net} would pass a tied dummy"
                stack.escapes.append((side, net, fingers, way))


def bus_at(net, zone):
    return BUS.get(net, {}).get(zone)


def plan_routes(stacks):
    """Channel k lies above stack k. Index 2k is channel k, 2k + 1 stack k."""
    n = len(stacks)
    chzone = [stacks[min(k, n - 1)].zone for k in range(n + 1)]
    present = [dict() for _ in range(n + 1)]     # channel -> net -> {"gates": [(x, from)], ...}
    spans, occurrences = [], {}

    def mark(ch, net):
        return present[ch].setdefault(net, {"gates": [], "port": False})

    # Group the stacks by n-well; VDD is one piece for each, joined by the level above
    well_of = {}
    for k, stack in enumerate(stacks):
        if stack.nwell:
            well_of[k] = well_of.get(k - 1, k)

    for k, stack in enumerate(stacks):
        for net in dict.fromkeys(stack.regions):
            where = [i for i, r in enumerate(stack.regions) if r == net]
            if net == JOINED:
                key = f"{net}#{well_of[k]}"
                occurrences.setdefault(key, []).extend([2 * k + 1] * len(where))
                continue
            if bus_at(net, stack.zone):
                up = net not in DOWNWARD and (where[-1] == len(stack.regions) - 1 or where[0] != 0)
                ch = k if up else k + 1
                if not bus_at(net, chzone[ch]):
                    ch = 2 * k + 1 - ch
                mark(ch, net)
                spans.append([net, min(2 * ch, 2 * k + 1), max(2 * ch, 2 * k + 1)])
            else:
                occurrences.setdefault(net, []).extend([2 * k + 1] * len(where))
        for side, net, _, way in stack.escapes:
            ch = k if way == "up" else k + 1
            mark(ch, net)["gates"].append((GATE_COLUMNS[side], "below" if way == "up" else "above"))
            if not bus_at(net, chzone[ch]):
                occurrences.setdefault(net, []).append(2 * ch)

    # Place the port lines: VDD's under each n-well, the others in the first channel holding the net
    for first in sorted(set(well_of.values())):
        members = [k for k, w in well_of.items() if w == first]
        if any(JOINED in stacks[k].regions for k in members):
            below = max(members) + 1     # the line goes under the well, clear of the amplifier's nodes
            mark(below, JOINED)["port"] = True
            occurrences.setdefault(f"{JOINED}#{first}", []).append(2 * below)
    for net in PORT_LINES:
        if net == JOINED:
            continue
        chans = [ch for ch in range(n + 1) if net in present[ch]]
        if net == "vss":
            ch = 0
        elif chans:
            ch = chans[0]
        else:
            ch = next(k for k, s in enumerate(stacks) if net in s.regions)
        mark(ch, net)["port"] = True
        if not bus_at(net, chzone[ch]):
            occurrences.setdefault(net, []).append(2 * ch)

    # Give the other nets trunks, tied to their bus where they have one
    for net, found in occurrences.items():
        if net in BUS:
            ch = next(ch for ch in range(n + 1) if bus_at(net, chzone[ch]))
            mark(ch, net)
            found.append(2 * ch)
        if len(found) > 1 and not (len(set(found)) == 1 and found[0] % 2 == 0):
            spans.append([net.partition("#")[0], min(found), max(found)])

    # Join the VSS shield's pieces across its cuts: over the precharges to port B's zone, and
    # across the turn into port A's zone through the channels either side of port A's first stack
    above = max(ch for ch in range(n + 1) if "vss" in present[ch] and chzone[ch] == "PA")
    below = min(ch for ch in range(n + 1) if "vss" in present[ch] and chzone[ch] == "B")
    spans.append(["vss", 2 * above, 2 * below])
    turn = next(k for k in range(1, n) if stacks[k].zone == "A" and stacks[k - 1].zone != "A")
    mark(turn, "vss")
    mark(turn + 1, "vss")
    spans.append(["vss", 2 * turn, 2 * turn + 2])

    # Merge a net's overlapping spans, then give each a met1 track
    spans.sort(key=lambda s: (s[0], s[1]))
    merged = []
    for span in spans:
        if merged and merged[-1][0] == span[0] and span[1] <= merged[-1][2]:
            merged[-1][2] = max(merged[-1][2], span[2])
        else:
            merged.append(span)

    def preferred(net):
        return next((t for key, t in PREFERRED.items() if net.endswith(key)), None)

    # Hold an upright device's nets to its columns
    forced = {(net, 2 * k + 1): TRUNKS.index(x) for k, stack in enumerate(stacks) if stack.columns
              for net, x in zip(stack.regions, stack.columns)}

    def fixed(span):
        found = {forced[(span[0], i)] for i in range(span[1], span[2] + 1) if (span[0], i) in forced}
        assert len(found) < 2, f"{span[0]} is held to two tracks"
        return found.pop() if found else None

    merged.sort(key=lambda s: (fixed(s) is None, preferred(s[0]) is None, s[1], -s[2]))
    tracks = [[] for _ in TRUNKS]
    for span in merged:
        order = list(range(len(TRUNKS)))
        if fixed(span) is not None:
            order = [fixed(span)]
        elif preferred(span[0]) is not None:
            order.insert(0, order.pop(preferred(span[0])))
        quiet = span[0] in ("vss", "vdd", "vddar")   # a supply may lie beside x, if nothing else is free
        for t, near_x in [(t, False) for t in order] + [(t, True) for t in order if quiet]:
            if all(other[0] == span[0] or other[2] < span[1] or other[1] > span[2]
                   or (near_x and other[0] == "(beside x)") for other in tracks[t]):
                tracks[t].append(span)
                if span[0].endswith(".x"):
                    for side in (t - 1, t + 1):
                        if 0 <= side < len(TRUNKS):
                            tracks[side].append(["(beside x)", span[1], span[2]])
                span.append(TRUNKS[t])
                break
        else:
            sys.exit(f"no met1 track left for {span[0]} over indices {span[1]}..{span[2]}")
    return chzone, present, merged


def pack_channel(ch, nets, trunks, chzone):
    """met2 segments of one channel. A net reached from above at a gate column lies above any net
    reached from below at that column."""
    segments = []
    for net, info in nets.items():
        xs = [x for x, _ in info["gates"]]
        xs += [span[3] for span in trunks if span[0] == net and span[1] <= 2 * ch <= span[2]]
        bus = bus_at(net, chzone[ch])
        if bus:
            xs.append(bus[0])
        lo, hi = (0.0, WIDTH) if info["port"] else (snap(min(xs) - 0.19), snap(max(xs) + 0.19))
        if net == "vss" and ch == 0:
            rank = -1
        else:
            froms = {f for _, f in info["gates"]}
            rank = 0 if froms == {"above"} else 2 if froms == {"below"} else 1
        segments.append((rank, lo, hi, net, set(info["gates"])))
    rows = []
    for seg in sorted(segments, key=lambda s: (s[0], s[1])):
        for r, row in enumerate(rows):
            if seg[0] == -1 or any(other[0] == -1 for other in row):
                continue
            if any(not (other[2] + 0.2 <= seg[1] or seg[2] + 0.2 <= other[1]) for other in row):
                continue
            below = [other for lower in rows[r + 1:] for other in lower]
            above = [other for upper in rows[:r] for other in upper]
            if any((x, "below") in seg[4] and (x, "above") in other[4] for other in below for x, _ in seg[4]):
                continue
            if any((x, "above") in seg[4] and (x, "below") in other[4] for other in above for x, _ in seg[4]):
                continue
            row.append(seg)
            break
        else:
            rows.append([seg])
    return [[seg[:4] for seg in row] for row in rows]


# ---- Drawing ----

class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=5))

    def via1(self, x, y):
        self.box(MET1, x - 0.13, y - 0.165, x + 0.13, y + 0.165)
        self.square(VIA1, x, y, 0.075)

    def via2(self, x, y):
        self.square(VIA2, x, y, 0.1)
        self.box(MET3, x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    def via3(self, x, y, pad=0.19):
        self.square(VIA3, x, y, 0.1)
        self.box(MET3, x - 0.165, y - pad, x + 0.165, y + pad)
        self.box(MET4, x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def draw_upright(art, stack, y0):
    left, right = stack.columns
    centre, length = (left + right) / 2, stack.gates[0][1]
    art.box(DIFF, left - 0.125, y0, right + 0.125, y0 + stack.width)
    art.box(NSDM if stack.implant == "n" else PSDM, 0, y0 - 0.125, WIDTH, y0 + stack.width + 0.125)
    if stack.lvt:
        art.box(LVTN, 0, y0 - 0.18, WIDTH, y0 + stack.width + 0.18)
    points = []
    for x in stack.columns:
        for yc in stack.centres:
            art.square(LICON, x, y0 + yc, 0.085)
        art.box(LI, x - 0.085, y0 + stack.centres[0] - 0.165, x + 0.085, y0 + stack.centres[-1] + 0.165)
        points.append([(x, y0 + yc) for yc in stack.centres[::2]])

    # Run the gate up to a pad above the diffusion, and its li out to the left column
    pad = y0 + stack.fingers[0]
    art.box(POLY, centre - length / 2, y0 - 0.13, centre + length / 2, pad)
    art.box(POLY, centre - 0.165, pad - 0.135, centre + 0.165, pad + 0.135)
    art.square(LICON, centre, pad, 0.085)
    art.box(NPC, centre - 0.185, pad - 0.185, centre + 0.185, pad + 0.185)
    art.box(LI, GATE_COLUMNS["L"] - 0.085, pad - 0.085, centre + 0.165, pad + 0.085)
    return points


def draw_stack(art, stack, y0, landing):
    """Draw one stack; give, for each region, the (x, y) places where a trunk may land on it
    (x None: anywhere along its strip)."""
    if stack.columns:
        return draw_upright(art, stack, y0)
    x0, x1 = DIFF_X + stack.shift, DIFF_X + stack.shift + stack.width
    top = y0 + stack.height
    art.box(TAP if stack.tap else DIFF, x0, y0, x1, top)
    implant = NSDM if stack.implant == "n" else PSDM
    art.box(implant, 0, y0 - 0.125, WIDTH, top + 0.125)
    if stack.lvt:
        art.box(LVTN, 0, y0 - 0.18, WIDTH, top + 0.18)

    # Contact every region across the diffusion, with an li strip out to the trunks
    inset = 0.12 if stack.tap else 0.11
    count = int((stack.width - 2 * inset - 0.17) / 0.34 + 1e-9) + 1
    first = (x0 + x1) / 2 - (count - 1) * 0.17
    strips = []
    for i, yc in enumerate(stack.centres):
        y = y0 + yc
        for c in range(count):
            art.square(LICON, snap(first + 0.34 * c), y, 0.085)
        reach = landing.get(i, [])
        left = min([first - 0.165] + [x - 0.085 for x in reach])
        right = max([first + 0.34 * (count - 1) + 0.165] + [x + 0.085 for x in reach])
        for f in stack.tied:
            side = stack.gates[f][2]
            if (f == 0 and i == 0) or (f == len(stack.gates) - 1 and i == len(stack.regions) - 1):
                col = GATE_COLUMNS[side]
                if side == "L":
                    left = col - 0.085
                else:
                    right = col + 0.085
                art.box(LI, col - 0.085, y - 0.085, col + 0.085, y0 + stack.fingers[f] + (0.165 if i == 0 else -0.165))
        art.box(LI, left, y - 0.085, right, y + 0.085)
        strips.append([(None, y)])

    # Draw the fingers, each with a pad in its side column (a bar joins a run of one net)
    for i, (net, length, side) in enumerate(stack.gates):
        yc = y0 + stack.fingers[i]
        col = GATE_COLUMNS[side]
        if side == "L":
            art.box(POLY, col - 0.165, yc - length / 2, x1 + 0.13, yc + length / 2)
        else:
            art.box(POLY, x0 - 0.13, yc - length / 2, col + 0.165, yc + length / 2)
        art.box(POLY, col - 0.165, yc - max(length, 0.27) / 2, col + 0.165, yc + max(length, 0.27) / 2)
        art.square(LICON, col, yc, 0.085)
        art.box(LI, col - 0.085, yc - 0.165, col + 0.085, yc + 0.165)
        if i and stack.gates[i - 1][0] == net and stack.gates[i - 1][2] == side:
            art.box(POLY, col - 0.165, y0 + stack.fingers[i - 1], col + 0.165, yc)
    for side, col in GATE_COLUMNS.items():
        pads = [y0 + stack.fingers[i] for i, g in enumerate(stack.gates) if g[2] == side]
        if pads:
            art.box(NPC, col - 0.185, min(pads) - 0.185, col + 0.185, max(pads) + 0.185)
    for side, net, fingers, _ in stack.escapes:
        if len(fingers) > 1:
            col = GATE_COLUMNS[side]
            art.box(LI, col - 0.085, y0 + stack.fingers[fingers[0]], col + 0.085, y0 + stack.fingers[fingers[-1]])
    return strips


def draw(stacks, ports):
    chzone, present, trunks = plan_routes(stacks)
    n = len(stacks)
    rows = [pack_channel(ch, present[ch], trunks, chzone) for ch in range(n + 1)]

    # Stack the channels and stacks from the top down (y negative), then move up
    entry = 1.2
    turn_at = {stacks[k].zone: k for k in range(1, n) if stacks[k].zone != stacks[k - 1].zone and stacks[k].zone in TRANSITIONS}
    y, track_y, stack_y, channel_top = -entry, [], [], []
    for ch in range(n + 1):
        channel_top.append(y)
        count = len(rows[ch])
        track_y.append([snap(y - MARGIN - t * PITCH) for t in range(count)])
        well = 0 < ch < n and stacks[ch - 1].nwell != stacks[ch].nwell
        height = max(MIN_GAP[well], 2 * MARGIN + (count - 1) * PITCH) if count else MIN_GAP[well]
        for zone, k in turn_at.items():
            if ch == k:
                height += TRANSITIONS[zone]
        if ch == n:
            height = max(height, MARGIN + (count - 1) * PITCH + 0.5)
        y = snap(y - height)
        if ch < n:
            stacks[ch].place()
            stack_y.append(snap(y - stacks[ch].height))
            y = stack_y[-1]
    shift = -y
    track_y = [[snap(v + shift) for v in ys] for ys in track_y]
    stack_y = [snap(v + shift) for v in stack_y]
    channel_top = [snap(v + shift) for v in channel_top]
    height = snap(shift)

    art = Drawing("col_periph")
    art.box(BOUNDARY, 0, 0, WIDTH, height)
    print(f"col_periph: {n} stacks, {WIDTH} x {height} um")

    # Devices
    def landing(k):
        return {i: [x for net, lo, hi, x in trunks if net == region and lo <= 2 * k + 1 <= hi]
                for i, region in enumerate(stacks[k].regions)}

    strips = [draw_stack(art, stack, stack_y[k], landing(k)) for k, stack in enumerate(stacks)]

    # Wells: one n-well over each run of stacks that need one, its edges halfway to the next
    k = 0
    while k < n:
        if not stacks[k].nwell:
            k += 1
            continue
        j = k
        while j + 1 < n and stacks[j + 1].nwell:
            j += 1
        top = stack_y[k] + stacks[k].height
        bottom = stack_y[j]
        above = 0.18 + (channel_top[k] - top - 0.52) / 2 if k else 0.3
        below = 0.18 + (bottom - (stack_y[j + 1] + stacks[j + 1].height) - 0.52) / 2 if j + 1 < n else 0.3
        art.box(NWELL, 0, bottom - below, WIDTH, top + above)
        k = j + 1

    # Merge implant and lvtn gaps narrower than their spacing rule
    for k in range(n - 1):
        gap_bottom = stack_y[k]
        gap_top = stack_y[k + 1] + stacks[k + 1].height
        if stacks[k].implant == stacks[k + 1].implant and gap_bottom - gap_top < 0.38 + 0.25:
            art.box(NSDM if stacks[k].implant == "n" else PSDM, 0, gap_top, WIDTH, gap_bottom)
        if stacks[k].lvt and stacks[k + 1].lvt and gap_bottom - gap_top < 0.38 + 0.36:
            art.box(LVTN, 0, gap_top, WIDTH, gap_bottom)

    # Gate escapes: the li spine runs on to its net's track, then up to met2
    track_of = [{net: track_y[ch][t] for t, row in enumerate(rows[ch]) for *_, net in row} for ch in range(n + 1)]
    for k, stack in enumerate(stacks):
        for side, net, fingers, way in stack.escapes:
            col = GATE_COLUMNS[side]
            ch = k if way == "up" else k + 1
            ty = track_of[ch][net]
            end = stack_y[k] + stack.fingers[fingers[-1] if way == "up" else fingers[0]]
            art.box(LI, col - 0.085, end, col + 0.085, ty + (0.085 if way == "up" else -0.085))
            art.square(MCON, col, ty, 0.085)
            art.via1(col, ty)

    # met2 segments
    for ch in range(n + 1):
        for t, row in enumerate(rows[ch]):
            for _, lo, hi, net in row:
                art.box(MET2, lo, track_y[ch][t] - 0.14, hi, track_y[ch][t] + 0.14)

    # met1 trunks: mcon onto their net's strips, via1 onto their net's tracks
    for net, lo, hi, x in trunks:
        ys = []
        for index in range(lo, hi + 1):
            if index % 2:
                k = index // 2
                for i, region in enumerate(stacks[k].regions):
                    for at, y in strips[k][i] if region == net else ():
                        assert at is None or at == x, f"{net} lands at {at} but its trunk is at {x}"
                        art.square(MCON, x, y, 0.085)
                        ys.append((y, 0.145))
            elif net in track_of[index // 2]:
                ty = track_of[index // 2][net]
                art.square(VIA1, x, ty, 0.075)
                ys.append((ty, 0.16))
        art.box(MET1, x - 0.13, min(y - e for y, e in ys), x + 0.13, max(y + e for y, e in ys))

    # Drops from the long nets onto their tracks
    drops = {}
    for ch in range(n + 1):
        for net, ty in track_of[ch].items():
            bus = bus_at(net, chzone[ch])
            if bus:
                drops.setdefault(net, []).append((chzone[ch], ty))
                art.via2(bus[0], ty)
                if bus[1] == 4:
                    art.via3(bus[0], ty, pad=0.375)

    def ys(net, zone=None):
        return [ty for z, ty in drops.get(net, []) if zone in (None, z)]

    # Top edge: BLA BLAN VSS BLB BLBN VSS on met2, as the array's tracks
    top = height
    line0 = track_y[0][0]
    entry_y = snap(line0 + 0.6)
    for net, x in (("bla", SLOTS[0]), ("blan", SLOTS[1]), ("vss", 1.44), ("blb", SLOTS[2]),
                   ("blbn", SLOTS[3]), ("vss", SLOTS[4])):
        art.box(MET2, x - 0.07, entry_y if net != "vss" else line0, x + 0.07, top)
        art.label(MET2, net, x, top - 0.1)
        if net != "vss":
            art.box(MET2, x - 0.14, entry_y - 0.185, x + 0.14, entry_y + 0.185)
            art.via2(x, entry_y)
            if net in ("bla", "blan"):
                art.via3(x, entry_y, pad=0.375)

    def turn_levels(zone, count):
        ch = turn_at[zone]
        first = channel_top[ch] - MARGIN - len(rows[ch]) * PITCH - 0.3
        return [snap(first - 0.7 * i) for i in range(count)]

    def line(layer, x, y0, y1):
        art.box(layer, x - 0.165, y0, x + 0.165, y1)

    def jog(layer, x0, x1, y):
        art.box(layer, min(x0, x1) - 0.165, y - 0.165, max(x0, x1) + 0.165, y + 0.165)

    s0, s1, s2, s3, s4 = SLOTS

    # Between the precharges: port A's lines down to met3, port B's up to met4 over the shield
    pb_low = min(ys("blb", "PB") + ys("blbn", "PB"))
    pa_high = max(ys("bla", "PA") + ys("blan", "PA"))
    shield_top = snap(max(ys("vss", "PA")) + 0.3)
    turn = snap(max(pa_high + 0.4, shield_top + 0.3 + 0.19))
    assert turn < pb_low - 0.3, "no room to turn the bitlines between the precharges"
    for x in SLOTS[:4]:
        art.via3(x, turn)
    for x in (s0, s1):
        line(MET4, x, turn, entry_y)
    for x in (s2, s3):
        line(MET3, x, turn, entry_y)

    # Into port B's zone: B's pair to met3 on the left, A's pair to met4 over the shield
    y = turn_levels("B", 6)
    pa_low = min(ys("bla", "PA") + ys("blan", "PA") + ys("vss", "PA"))
    b_high = max(ys("blb", "B") + ys("blbn", "B") + ys("vss", "B") + ys("db", "B"))
    assert pa_low - 0.7 > y[0] and y[5] > b_high + 0.7, "no room for the turn into port B's zone"
    line(MET3, s0, y[0] - 0.165, turn)
    line(MET3, s1, y[0] - 0.165, turn)
    line(MET4, s2, y[1] - 0.165, turn)
    line(MET4, s3, y[1] - 0.165, turn)
    art.box(MET3, VSS_SHIELD[0], y[1] + 0.19 + 0.3, VSS_SHIELD[1], shield_top)
    for x in (s0, s1):
        art.via3(x, y[0])
    for x in (s2, s3):
        art.via3(x, y[1])
    line(MET3, s2, y[2], y[1])
    jog(MET3, s2, s0, y[2])
    line(MET3, s0, min(ys("blb")) - 0.165, y[2])
    line(MET3, s3, y[3], y[1])
    jog(MET3, s3, s1, y[3])
    line(MET3, s1, min(ys("blbn")) - 0.165, y[3])
    line(MET4, s1, y[4], y[0])
    jog(MET4, s1, PASSING[1], y[4])
    line(MET4, s0, y[5], y[0])
    jog(MET4, s0, PASSING[0], y[5])
    shield_b = snap(y[3] - 0.165 - 0.3)

    # Into port A's zone: A's pair down to met3 (blan across on met3 where the shield is cut), B's
    # output up to met4 over the narrowed shield, B's data across to its met3 track
    z = turn_levels("A", 4)
    b_low = min(ys("blb") + ys("blbn") + ys("soutb") + ys("db") + ys("vss", "Bo"))
    a_high = max(ys("bla", "A") + ys("bla", "Ao") + ys("blan", "A") + ys("da", "A")
                 + [y for y in ys("vss", "A") if y < z[0]])
    assert b_low - 0.7 > z[0] and z[3] > a_high + 0.7, "no room for the turn into port A's zone"
    assert min(ys("blbn")) - 0.165 - 0.3 > max(ys("soutb")) + 0.165, "soutb's met3 meets blbn's"
    line(MET4, PASSING[0], z[0] - 0.165, y[5])
    jog(MET4, PASSING[0], s0, z[0])
    art.via3(s0, z[0])
    line(MET3, s0, min(ys("bla")) - 0.165, z[0])
    line(MET3, s1, z[1], max(ys("soutb")) + 0.165)
    art.via3(s1, z[1])
    jog(MET4, s1, PASSING[0], z[1])
    line(MET4, PASSING[0], 0, z[1])
    line(MET4, PASSING[1], z[2], y[4])
    art.via3(PASSING[1], z[2])
    jog(MET3, PASSING[1], s1, z[2])
    line(MET3, s1, min(ys("blan")) - 0.165, z[2])
    line(MET3, s4, z[3], max(ys("db")) + 0.165)
    jog(MET3, s4, s3, z[3])
    line(MET3, s3, 0, z[3])
    shield_a = snap(z[3] - 0.165 - 0.3)

    # Port A's data and output down to the bottom edge; the shield under the passing lines
    assert min(ys("da")) > max(ys("souta")) + 1.0
    assert min(ys("bla")) - 0.165 - 0.3 > max(ys("souta")) + 0.165, "souta's met3 meets bla's"
    line(MET3, s4, 0, max(ys("da")) + 0.165)
    line(MET3, s0, 0, max(ys("souta")) + 0.165)
    cut = snap(z[0] + 0.19 + 0.3)
    assert not [y for y in ys("vss") if shield_a - 0.165 < y < cut + 0.165], "a VSS drop in the shield's cut"
    art.box(MET3, VSS_SHIELD[0], cut, VSS_SHIELD[1], shield_b)
    art.box(MET3, VSS_SHIELD_A[0], min(ys("vss")) - 0.165, VSS_SHIELD_A[1], shield_a)

    # Bottom edge: outputs and data
    for net, layer, x in (("souta", MET3, s0), ("da", MET3, s4), ("db", MET3, s3), ("soutb", MET4, PASSING[0])):
        art.label(layer, net, x, 0.1)

    # Port lines carry their names
    for ch in range(n + 1):
        for net, ty in track_of[ch].items():
            if present[ch][net]["port"]:
                art.label(MET2, net, 0.1, ty)
    missing = set(ports) - {label.text.lower() for label in art.cell.labels}
    assert not missing, f"ports without a label: {missing}"
    return art.cell


def main():
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "gds" / "col_periph.gds"
    subckts = read_spice(["col_periph.spice", "precharge_eq.spice", "sense_amp.spice", "write_driver.spice"])
    ports, devices = flatten(subckts, "col_periph")
    print(f"col_periph: {len(devices)} devices from cells/*.spice")
    stacks = floorplan(devices)
    plan_escapes(stacks)
    cell = draw(stacks, ports)
    out.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("col_periph", unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(out)
    print(f"col_periph: wrote {out.relative_to(ROOT) if out.is_relative_to(ROOT) else out}")


if __name__ == "__main__":
    main()
