#!/usr/bin/env python3
"""The drawn core of nicnotch: cell bandstop of cells/bandstop.spice, drawn with klayout.db.

    $PYTHON_EXE layout/bandstop.py OUT.gds

Sizes are the constants below. The script reads cells/bandstop.spice and stops with a message where a count or
size there differs from them, so that no layout of another circuit is drawn.

Floor plan of one side (p on the left; n is its mirror image):

    top bus (bias lines, vdd, vss) .........................................................
    bias   q end     q row: 57 columns (dummy, 55 units, dummy), turned by 180 degrees
    channel column   ==== band: p0..p3 on four met3 tracks, shared by both rows ===== switches  C_n array
           i end     i row: 57 columns                                                    clock lines g0..g3

Each switched node has one met3 track in the band, reached by short stubs from both rows: the outputs of a row on
the two tracks next to it, the inputs across the band. yp lines run on met3 between and outside the tracks and on
met1 between neighbouring stubs of different nets, and the order within each pair of tracks changes at the middle of
the rows. The C_n array of a side has two rows of stacked units (cap_mim_m3_1 under cap_mim_m3_2, the switched node
on the met4 between them) above and below the band, whose tracks run on between them to the units' met4 tabs, and a
dummy column at each end.
"""

import math
import pathlib
import re
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from kit import (LICON, LICON_PITCH, M1W, M2W, M3W, SD, TAP_H, WELL, Cell, count_in, fet, fet_width, hwire,  # noqa: E402
                 li_m1, mim_stack, res_high_po, snap, tap_column, tap_strip, via, via_array, via_cells, vwire)

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "bandstop.spice"

# sizes, as in cells/bandstop.spice
SWITCH = dict(w=50, l=0.15, fingers=10)          # nfet_01v8_lvt, eight of them; 5 um fingers for gate resistance
CN = dict(w=30, l=27.5, m=3)                     # cap_mim_m3_1 under cap_mim_m3_2, m units each a C_n
TAIL = dict(w=12, l=0.5)                        # pfet_01v8, two a gm unit
INPUT = dict(w=4, l=0.5)                         # pfet_01v8_lvt, two a gm unit, body on its source
DEGEN = dict(w=0.35, l=14.5)                       # res_high_po, one a gm unit
UNIT_SINK = dict(w=3.5, l=1)                       # nfet_01v8, two a gm unit, gate on its group's sink line
BASE = 24                                        # units of the base group
BINARY = (1, 2, 4, 8, 16)                        # units of groups 0 to 4
ONOFF = dict(w=0.5, l=0.15)                      # nfet_01v8 on and off switch of each group's sink line
SENSE = dict(w=0.35, l=50)                       # res_high_po cmfb sense, each output, in four segments
CM_TAIL = dict(w=12.4, l=0.5, m=4)               # pfet_01v8 cmfb tail, m fingers of w
CM_PAIR = dict(w=12, l=1)                        # pfet_01v8_lvt cmfb pair, one finger each, body on cmt
CM_LOAD = dict(w=3.5, l=1, m=2)                    # nfet_01v8 diode load of cm_a
CM_DIODE = dict(w=3.5, l=1, m=2)                   # nfet_01v8 diode of cm_b, the base group's sink line

GROUPS = ("base",) + tuple(f"g{k}" for k in range(len(BINARY)))
TAIL_NETS = {"base": "ptail", **{f"g{k}": f"ptail{k}" for k in range(len(BINARY))}}
SINK_NETS = {"base": "cmo", **{f"g{k}": f"sink{k}" for k in range(len(BINARY))}}
GLOBAL = ["vcm"] + [f"en{k}" for k in range(len(BINARY))] + [f"dis{k}" for k in range(len(BINARY))]
BIAS = [TAIL_NETS[g] for g in GROUPS] + GLOBAL


def fail(message):
    sys.exit(f"layout/bandstop.py: {message}")


# gm unit, drawn with the band above it (the i row; the q row is the same cell turned by 180 degrees).
# Top down: tier 1 (the two input islands and the sink pair, their band terminals at the top edge), the group band
# (each group's sink and tail lines on met2), then the tails in a vdd well beside the degeneration resistor, under
# each group's sp and sn lines on met3.

W = 7.84            # column pitch: island well, 1.27, island well, 0.34, sink pair, 0.34
X_P = 0.18          # in_p diffusion, drain stripe left
X_N = 2.93          # in_n diffusion, source stripe left
X_S = 4.57          # sink pair diffusion: drain outp, source vss, drain outn
X_T = 0.99          # tail pair diffusion: drain sp, source vdd, drain sn
X_R = 4.06          # degeneration resistor, poly left edge
TRACK_PITCH = 0.5
ORDER = ["sink", "tail"]               # blocks of the group band, top down, each one track a group
# bottom up: the resistor from 0.64, the tails' top 0.8 under its top (at least 13.3 up, for their tap and well),
# the group band 1.5 over its tracks above the tails, the vss rail, the sinks and islands
Y_RES = 0.64                                           # resistor poly bottom
Y_T = snap(max(Y_RES + DEGEN["l"] + 2 * 2.08 - 0.8, TAIL["w"] + 1.3))   # top of the tails' diffusion
Y_VDD = snap(Y_T - TAIL["w"] - 0.3 - TAP_H / 2)        # vdd rail (met2) on the tails' tap
Y_GROUP = snap(Y_T + 1.5 + len(ORDER) * len(GROUPS) * TRACK_PITCH)   # first (top) track of the group band
Y_VSS = snap(Y_GROUP + 0.8)                            # vss rail (met2) on the sinks' tap
Y_D1 = snap(Y_VSS + UNIT_SINK["w"] + 0.905)            # top of the islands' and sinks' diffusion
H = snap(Y_D1 + 0.6)                                   # unit height, up to the band
SUPPLY_M4 = 4.0     # met4 supply buses over the rows
JOG_SN = snap(Y_T + 1.1)           # tails' sn drain to the sn column


def group_track(kind, group):
    """y of a group line in the unit's frame."""
    return snap(Y_GROUP - (ORDER.index(kind) * len(GROUPS) + GROUPS.index(group)) * TRACK_PITCH)


# each group's sp and sn lines on met3 over the tails, clear of the vdd bus, away from the sink and tail lines: the sp
# lines top down from the base group, then the sn lines in the opposite order, so that a group's own sp and sn lie
# furthest apart and the base group's and group 4's (on together at mid code) lie next to each other, in phase.
# Group 0 is one unit, whose sp and sn need no line
SOURCE_ORDER = [("sp", g) for g in GROUPS[:1] + GROUPS[:1:-1]] + [("sn", g) for g in GROUPS[2:] + GROUPS[:1]]
SOURCE_W, SOURCE_PITCH = 0.3, 0.98


def source_track(kind, group):
    """y of a group's sp or sn line (met3) in the unit's frame."""
    return snap(Y_T - 0.5 - SOURCE_ORDER.index((kind, group)) * SOURCE_PITCH)


# x of the unit's columns
COL = dict(sp=snap(X_P + 1.5 * SD + INPUT["l"]), tail=snap(X_T + 1.5 * SD + TAIL["l"]), sn=snap(X_N + SD / 2),
           sink1=snap(X_S + SD + UNIT_SINK["l"] / 2), sink2=snap(X_S + 2 * SD + 1.5 * UNIT_SINK["l"]),
           vss=snap(X_S + 1.5 * SD + UNIT_SINK["l"]), tail_sn=snap(X_T + 2.5 * SD + 2 * TAIL["l"]))
# band terminals at the top edge: (port of the unit, x)
# band terminals of a unit: each island's gate next to its drain, the two gates next to each other. The column is
# mirror-symmetric about the middle of its two gates, so that in_p and in_n see the same neighbours and each
# quadrature pair of nodes lies side by side once in a column of each row. The sinks' drains join the islands' at the
# top of tier 1: outp within the unit, outn with the neighbouring unit's in_p drain (gm_row)
STUBS = [("outn", snap(X_P + SD / 2)), ("inp", snap(X_P + fet_width(1, INPUT["l"]) - 0.3)), ("inn", snap(X_N + 0.3)),
         ("outp", snap(X_N + 1.5 * SD + INPUT["l"]))]
SINK_OUTN = snap(X_S + 2.5 * SD + 2 * UNIT_SINK["l"])   # the sink's outn drain, joined to a neighbour's in_p drain
Y_BRIDGE = snap(Y_D1 + 0.3)


def top_contact(c, x, y0, w, span=0.7):
    """mcons and met1 over the top span of an li drain stripe that fet() drew at x, from y0, w high (a drain with met1
    over all of it couples to its source and gate beside it). Returns the met1 box."""
    n = count_in(w, LICON, LICON_PITCH, 0.06)
    top = snap(y0 + w / 2 - ((n - 1) * LICON_PITCH + LICON) / 2 + (n - 1) * LICON_PITCH + LICON + 0.08)
    return li_m1(c, x - LICON / 2, top - span, x + LICON / 2, top)


def gm_unit(layout, name, dummy=False):
    c = Cell(layout, name)
    # tier 1: input islands, each in its own well tied to its source by a tap under the source stripe;
    # in_p has its drain on the left, in_n on the right, and both gates are contacted over their sources.
    # Outside the dummy each drain has met1 only at its top and each source stripe is li only, down to its tap, so
    # that no met1 of a switched node runs beside a source, a gate or the sinks' vss stripe
    islands = []
    for x0, s_left in ((X_P, False), (X_N, True)):
        width = fet_width(1, INPUT["l"])
        x_g = x0 + 0.3 if s_left else x0 + width - 0.3
        f = fet(c, x0, Y_D1 - INPUT["w"], "pfet_lvt", INPUT["w"], INPUT["l"], 1, bars=[("top", [0], x_g)],
                stripes=True if dummy else set())
        if not dummy:
            i_d = 1 if s_left else 0
            f.stripes[i_d] = top_contact(c, f.sd[i_d], Y_D1 - INPUT["w"], INPUT["w"])
        y_tap = Y_D1 - INPUT["w"] - 0.3 - TAP_H
        xs = x0 if s_left else x0 + width - SD
        tap = tap_strip(c, xs, xs + SD, y_tap, "n", margin=0.07)
        c.rect("nwell", x0 - WELL, y_tap - WELL, x0 + width + WELL, Y_D1 + WELL)
        source, drain = (f.stripes[0], f.stripes[1]) if s_left else (f.stripes[1], f.stripes[0])
        if source is None:
            x_s = f.sd[0 if s_left else 1]
            c.rect("li", x_s - LICON / 2, y_tap + TAP_H / 2 - LICON / 2, x_s + LICON / 2, Y_D1 - INPUT["w"] + 0.3)
            source = tap
        islands.append(dict(source=source, drain=drain, gate=f.bars[0], x_gate=snap(x_g)))
    # sink pair: drain outp, source vss, drain outn; each gate contacted under it
    sink = fet(c, X_S, Y_D1 - UNIT_SINK["w"], "nfet", UNIT_SINK["w"], UNIT_SINK["l"], 2,
               bars=[("bottom", [0], COL["sink1"]), ("bottom", [1], COL["sink2"])], stripes=True if dummy else set())
    if not dummy:
        for i in (0, 2):
            sink.stripes[i] = top_contact(c, sink.sd[i], Y_D1 - UNIT_SINK["w"], UNIT_SINK["w"])
    y_ptap = snap(Y_D1 - UNIT_SINK["w"] - 0.5 - 0.2 - TAP_H)
    tap = tap_strip(c, COL["vss"] - 0.3, COL["vss"] + 0.3, y_ptap, "p", margin=0.07)
    if dummy:
        vwire(c, "m1", COL["vss"], tap[1], sink.stripes[1][3], M1W)
    else:
        c.rect("li", COL["vss"] - LICON / 2, y_ptap + TAP_H / 2 - LICON / 2, COL["vss"] + LICON / 2,
               Y_D1 - UNIT_SINK["w"] + 0.3)
    via(c, "via1", COL["vss"], Y_VSS, horizontal=False)
    low_sink = group_track("sink", GROUPS[-1]) - 0.2
    for x, bar in ((COL["sink1"], sink.bars[0]), (COL["sink2"], sink.bars[1])):
        vwire(c, "m1", x, low_sink, bar[3], M1W)
    # tails: drain sp, source vdd, drain sn; gates joined above, contact over the source
    tails = fet(c, X_T, Y_T - TAIL["w"], "pfet", TAIL["w"], TAIL["l"], 2, bars=[("top", [0, 1], COL["tail"])])
    tap_strip(c, COL["tail"] - SD / 2, COL["tail"] + SD / 2, Y_VDD - TAP_H / 2, "n", margin=0.07)
    c.rect("nwell", X_T - WELL, Y_VDD - TAP_H / 2 - WELL, X_T + fet_width(2, TAIL["l"]) + WELL, Y_T + WELL)
    vwire(c, "m1", COL["tail"], Y_VDD, tails.stripes[1][1], 0.23)
    via(c, "via1", COL["tail"], Y_VDD, horizontal=False)
    top_tail = group_track("tail", GROUPS[0]) + 0.2
    vwire(c, "m1", COL["tail"], tails.bars[0][1], top_tail, M1W)
    # degeneration resistor beside the tails: top head sn, bottom head sp
    bottom, top, _ = res_high_po(c, X_R, Y_RES, DEGEN["w"], DEGEN["l"])
    x_res = snap(X_R + DEGEN["w"] / 2)
    # sp column: in_p source and tap, through the group band, tail drain, down to the resistor's bottom head
    y_jog_sp = snap((bottom[1] + bottom[3]) / 2)
    vwire(c, "m1", COL["sp"], y_jog_sp - M1W / 2, islands[0]["source"][3], M1W)
    hwire(c, "m1", COL["sp"] - M1W / 2, x_res + M1W / 2, y_jog_sp, M1W)
    # sn column: in_n source and tap, through the group band; jogs to the tail's drain and to the resistor's top head
    vwire(c, "m1", COL["sn"], JOG_SN - M1W / 2, islands[1]["source"][3], M1W)
    vwire(c, "m1", COL["tail_sn"], tails.stripes[2][1], JOG_SN + M1W / 2, M1W)
    hwire(c, "m1", COL["tail_sn"] - M1W / 2, x_res + M1W / 2, JOG_SN, M1W)
    vwire(c, "m1", x_res, (top[1] + top[3]) / 2, JOG_SN + M1W / 2, M1W)
    # band terminals up to the top edge
    y_bridge = Y_BRIDGE
    d_n, d_sink = islands[1]["drain"], sink.stripes[0]
    mid = lambda box: (box[0] + box[2]) / 2
    if dummy:
        # every pfet terminal on vdd (the sp column) and every nfet terminal on vss, so that LVS drops the dummy
        hwire(c, "m1", mid(islands[0]["drain"]) - M1W / 2, mid(d_n) + M1W / 2, y_bridge, M1W)
        for island in islands:
            for box in (island["source"], island["drain"]):
                vwire(c, "m1", mid(box), box[3], y_bridge, M1W)
            vwire(c, "m1", island["x_gate"], island["gate"][3], y_bridge, M1W)
        hwire(c, "m1", mid(d_sink) - M1W / 2, mid(sink.stripes[2]) + M1W / 2, y_bridge, M1W)
        for f_stripe in sink.stripes:
            vwire(c, "m1", mid(f_stripe), f_stripe[3], y_bridge, M1W)
        for x in (COL["sink1"], COL["sink2"]):
            via(c, "via1", x, Y_VSS, horizontal=False)
        via(c, "via1", COL["sp"], Y_VDD, horizontal=False)
        hwire(c, "m1", COL["sp"] - M1W / 2, COL["tail"] + M1W / 2, top_tail - 0.2, M1W)
        y_mid = group_track("sink", GROUPS[-1]) - TRACK_PITCH / 2
        hwire(c, "m1", COL["sp"] - M1W / 2, COL["sn"] + M1W / 2, y_mid, M1W)
    else:
        # outp: the in_n drain and the sink's outp drain joined; the sink's outn drain up to the bridges' height
        hwire(c, "m1", mid(d_n) - M1W / 2, mid(d_sink) + M1W / 2, y_bridge, M1W)
        vwire(c, "m1", mid(d_sink), d_sink[3], y_bridge + M1W / 2, M1W)
        vwire(c, "m1", SINK_OUTN, sink.stripes[2][3], y_bridge + M1W / 2, M1W)
        for port, x in STUBS:
            if port == "inp":
                vwire(c, "m1", x, islands[0]["gate"][1], H, M1W)
            elif port == "inn":
                vwire(c, "m1", x, islands[1]["gate"][1], H, M1W)
            else:
                box = islands[0]["drain"] if port == "outn" else d_n
                vwire(c, "m1", x, box[1], H, M1W)
    return c


def centroid_order(counts):
    """A row order of groups, mirror-symmetric about its middle, each group spread evenly over each half.
    counts: {group: units}. At most one group may have an odd count; it takes the middle."""
    odd = [g for g, n in counts.items() if n % 2]
    if len(odd) > 1:
        fail(f"groups {', '.join(odd)} all have odd counts; a mirrored row can centre only one of them")
    half = {g: n // 2 for g, n in counts.items()}
    total = sum(half.values())
    taken, order = {g: 0 for g in counts}, []
    for k in range(total):
        # the group furthest behind its share of the positions so far, ties to the larger group
        g = max((g for g in counts if taken[g] < half[g]),
                key=lambda g: ((k + 1) * half[g] / total - taken[g], half[g]))
        taken[g] += 1
        order.append(g)
    middle = odd[:1]
    return list(reversed(order)) + middle + order


COLUMNS = ["dummy"] + centroid_order({"base": BASE, **{f"g{k}": n for k, n in enumerate(BINARY)}}) + ["dummy"]
SLOT = 9.5           # an empty slot each side of the middle column, where the band's tracks change places
MIDDLE = len(COLUMNS) // 2
COL_X = [snap(i * W + (SLOT if i >= MIDDLE else 0.0) + (SLOT if i > MIDDLE else 0.0)) for i in range(len(COLUMNS))]
ROW = snap(COL_X[-1] + W)
SUPPLY_STEP = W     # one via stack from each rail to its bus a column


def orientation(middle_mirrored):
    """Per column: None for a dummy, else whether the unit is drawn mirrored. The left half is drawn as is, the right
    half mirrored; the middle column as asked (the i row's as is, the q row's mirrored, see D_Q)."""
    out = []
    for i, group in enumerate(COLUMNS):
        if group == "dummy":
            out.append(None)
        else:
            out.append(middle_mirrored if i == MIDDLE else i > MIDDLE)
    return out


def unit_x(i, mirrored, x):
    """A unit's own x in the row's frame."""
    return snap(COL_X[i] + (W - x if mirrored else x))


def gm_row(layout, name, unit, dummy, middle_mirrored):
    """One gm cell: its units in their common-centroid order with a dummy at each end, the group band on met2, the
    vss and vdd rails on met2 with met4 buses over them, and the joins of each sink's outn drain to the in_p drain of
    the unit beside it (over an m2 jumper to its own unit's in_p drain where no unit of the same orientation is
    beside it). Returns the cell; its band terminals are band_terminals()."""
    c = Cell(layout, name)
    turn = orientation(middle_mirrored)
    for i, group in enumerate(COLUMNS):
        x = COL_X[i]
        if group == "dummy":
            # a dummy takes its half's orientation, so that no two islands' wells meet
            c.place(dummy, x + W, mirror_x=True) if i > MIDDLE else c.place(dummy, x)
            continue
        c.place(unit, x + W, mirror_x=True) if turn[i] else c.place(unit, x)
        for kind, column in (("tail", "tail"), ("sink", "sink1"), ("sink", "sink2")):
            via(c, "via1", unit_x(i, turn[i], COL[column]), group_track(kind, group), horizontal=False)
        for kind, column in (("sp", "sp"), ("sn", "tail_sn")):
            if (kind, group) in SOURCE_ORDER:
                for v in ("via1", "via2"):
                    via(c, v, unit_x(i, turn[i], COL[column]), source_track(kind, group), horizontal=False)
    outn = dict(STUBS)["outn"]
    for i, m in enumerate(turn):
        if m is None:
            continue
        # the sink's outn drain lies at the unit's right edge (as drawn) or left edge (mirrored), next to the in_p
        # drain of the unit beside it there
        j = i - 1 if m else i + 1
        adjacent = 0 <= j < len(turn) and turn[j] == m and abs(abs(COL_X[j] - COL_X[i]) - W) < 1e-6
        x_sink = unit_x(i, m, SINK_OUTN)
        if adjacent:
            x_drain = unit_x(j, m, outn)
            hwire(c, "m1", min(x_sink, x_drain) - M1W / 2, max(x_sink, x_drain) + M1W / 2, Y_BRIDGE, M1W)
        else:
            x_drain = unit_x(i, m, outn)
            for x in (x_sink, x_drain):
                via(c, "via1", x, Y_BRIDGE)
            hwire(c, "m2", min(x_sink, x_drain), max(x_sink, x_drain), Y_BRIDGE, M2W)
    for kind in ORDER:
        for group in GROUPS:
            hwire(c, "m2", 0, ROW, group_track(kind, group), M2W)
    # each source line from its group's first unit to its last; group 0, one unit, needs none
    for kind, group in SOURCE_ORDER:
        xs = [unit_x(i, turn[i], COL[kind if kind == "sp" else "tail_sn"]) for i, g in enumerate(COLUMNS) if g == group]
        hwire(c, "m3", min(xs) - 0.25, max(xs) + 0.25, source_track(kind, group), SOURCE_W)
    for y in (Y_VSS, Y_VDD):
        hwire(c, "m2", 0, ROW, y, 0.5)
        c.rect("m4", 0, y - SUPPLY_M4 / 2, ROW, y + SUPPLY_M4 / 2)
        for i in range(len(COLUMNS)):
            x = COL_X[i] + (COL["sink2"] + 0.6 if y == Y_VSS else X_R - 1.2)
            via(c, "via2", x, y)
            via(c, "via3", x, y)
    return c


def band_terminals(middle_mirrored):
    """(port, x) of every band terminal of a row, in the row's frame."""
    out = []
    for i, m in enumerate(orientation(middle_mirrored)):
        if m is not None:
            out += [(port, unit_x(i, m, x)) for port, x in STUBS]
    return out


# the end column of a gm row, left of it in the i row's frame: the sense resistors under the band, the straps, and
# the cmfb, its diode loads and the groups' sink-line switches stacked below the group band

SEG_PITCH = 2.2
STRAP_PITCH = 0.8
SEGMENTS = 4                                     # of each sense resistor
STRAP_NETS = ["cms", "cma", "cmo"] + [f"sink{k}" for k in range(len(BINARY))] + ["ptail"] + GLOBAL \
    + ["vdd", "vss"]
OUTER = ["ptail"] + GLOBAL + ["vdd", "vss"]      # straps that run down to the end column's bus
SEG_X = [snap(-1.6 - SENSE["w"] - k * SEG_PITCH) for k in range(2 * SEGMENTS)]
STRAP_X = {net: snap(SEG_X[-1] - 2.4 - k * STRAP_PITCH) for k, net in enumerate(STRAP_NETS)}
BLOCKS_RIGHT = snap(min(STRAP_X.values()) - 1.2)
BLOCK_TOP = snap(group_track("tail", GROUPS[-1]) - 0.7)


def tracks(c, rows, x_left, straps):
    """Horizontal met2 tracks {net: y} from x_left to each net's strap, with a via2 on the strap (to the blocks'
    right edge for a net with no strap)."""
    for net, y in rows.items():
        if net in straps:
            hwire(c, "m2", x_left, straps[net], y, M2W)
            via(c, "via2", straps[net], y)
        else:
            hwire(c, "m2", x_left, BLOCKS_RIGHT, y, M2W)


def drop(c, x, y_from, y_track):
    """A met1 column from a terminal to a met2 track, with its via1."""
    vwire(c, "m1", x, y_track - 0.2 if y_track < y_from else y_track + 0.2, y_from, M1W)
    via(c, "via1", x, y_track, horizontal=False)


def diode_block(c, x_right, y0):
    """cm_load and cm_diode: four nfet fingers (source, gate, drain, gate, source, ...), drains on their gates.
    Tracks under them: vss, cma, cmo. Returns (left edge, top, tracks)."""
    for name, size in (("cm_load", CM_LOAD), ("cm_diode", CM_DIODE)):
        if size["m"] % 2 or (size["w"], size["l"]) != (CM_LOAD["w"], CM_LOAD["l"]):
            fail(f"{name} is drawn as pairs of one finger size with cm_load; m={size['m']}, w={size['w']}, l={size['l']}")
    kinds = ["cma"] * (CM_LOAD["m"] // 2) + ["cmo"] * (CM_DIODE["m"] // 2)
    w, l = CM_LOAD["w"], CM_LOAD["l"]
    nf = 2 * len(kinds)
    rows = {"vss": y0, "cma": y0 + 0.5, "cmo": y0 + 1.0}
    x0 = snap(x_right - fet_width(nf, l))
    yd = snap(y0 + 2.1)
    sd_x = [snap(x0 + SD / 2 + k * (SD + l)) for k in range(nf + 1)]
    f = fet(c, x0, yd, "nfet", w, l, nf, bars=[("bottom", [2 * i, 2 * i + 1], sd_x[2 * i + 1]) for i in range(len(kinds))])
    for i, kind in enumerate(kinds):
        drop(c, f.sd[2 * i + 1], f.stripes[2 * i + 1][3], rows[kind])
    for i in range(0, nf + 1, 2):
        drop(c, f.sd[i], f.stripes[i][1], rows["vss"])
    xt = snap(x0 - 0.4 - TAP_H)
    tap = tap_column(c, xt, yd, yd + w, "p")
    drop(c, xt + TAP_H / 2, tap[1], rows["vss"])
    return xt - 0.2, yd + w + 0.15, rows


def onoff_block(c, x_right, y0):
    """For each group k: on_k (cmo to sink_k, gate en_k) and off_k (sink_k to vss, gate dis_k) in one diffusion, the on
    gate's contact up and left, the off gate's down and right. Tracks under the row: cmo, vss, dis0..4; over it:
    en0..4, sink0..4. Returns (left edge, top, tracks)."""
    n = len(BINARY)
    w, l = ONOFF["w"], ONOFF["l"]
    below = ["cmo", "vss"] + [f"dis{k}" for k in range(n)]
    rows = {net: snap(y0 + k * 0.5) for k, net in enumerate(below)}
    y_diff = snap(y0 + 0.5 * len(below) + 0.9)
    y_top = y_diff + w
    above = [f"en{k}" for k in range(n)] + [f"sink{k}" for k in range(n)]
    rows.update({net: snap(y_top + 1.3 + k * 0.5) for k, net in enumerate(above)})
    pitch = fet_width(2, l) + 1.35
    x = snap(x_right - n * pitch - 1.0)
    left = x - 0.5
    for k in range(n):
        sd_x = [snap(x + SD / 2 + i * (SD + l)) for i in range(3)]
        f = fet(c, x, y_diff, "nfet", w, l, 2, bars=[("top", [0], snap(x - 0.45)), ("bottom", [1], snap(sd_x[2] + 0.45))])
        cmo_s, sink_d, vss_s = f.sd
        drop(c, cmo_s, f.stripes[0][3], rows["cmo"])
        drop(c, vss_s, f.stripes[2][3], rows["vss"])
        drop(c, sink_d, f.stripes[1][1], rows[f"sink{k}"])
        on, off = f.bars
        drop(c, (on[0] + on[2]) / 2, on[1], rows[f"en{k}"])
        drop(c, (off[0] + off[2]) / 2, off[3], rows[f"dis{k}"])
        x = snap((off[0] + off[2]) / 2 + 0.9)
    tap = tap_column(c, x, y_diff - 1.0, y_top + 1.0, "p")
    drop(c, x + TAP_H / 2, tap[1], rows["vss"])
    return left, max(rows.values()) + 0.3, rows


def cmfb_block(c, x_right, y0):
    """The cmfb pair (cm_a and cm_b, one finger each, in the cmt well) and beside it the cmfb tail (in a vdd well).
    Tracks under them: vcm, cmo, cma, ptail, vdd; over them: cms, cmt. Returns (left edge, top, tracks)."""
    below = ["vcm", "cmo", "cma", "ptail", "vdd"]
    rows = {net: snap(y0 + k * 0.5) for k, net in enumerate(below)}
    y_d = snap(y0 + 0.5 * len(below) + 1.2)
    wt, nt = CM_TAIL["w"], CM_TAIL["m"]
    width = (TAP_H + 0.3 + fet_width(2, CM_PAIR["l"]) + 0.3 + TAP_H + WELL + 1.27 + WELL + fet_width(nt, CM_TAIL["l"])
             + 0.4 + TAP_H)
    x0 = snap(x_right - width)
    # pair: drain cma, source cmt, drain cmo
    x_diff = snap(x0 + TAP_H + 0.3)
    sd_x = [snap(x_diff + SD / 2 + i * (SD + CM_PAIR["l"])) for i in range(3)]
    pair = fet(c, x_diff, y_d, "pfet_lvt", CM_PAIR["w"], CM_PAIR["l"], 2,
               bars=[("top", [0], sd_x[0]), ("bottom", [1], sd_x[1])])
    top = y_d + CM_PAIR["w"]
    rows.update({"cms": snap(top + 1.3), "cmt": snap(top + 1.8)})
    drop(c, pair.sd[0], pair.stripes[0][1], rows["cma"])
    drop(c, pair.sd[2], pair.stripes[2][1], rows["cmo"])
    drop(c, pair.sd[1], pair.stripes[1][3], rows["cmt"])
    pad_a, pad_b = pair.bars
    drop(c, sd_x[0], pad_a[3], rows["cms"])
    drop(c, sd_x[1], pad_b[1], rows["vcm"])
    right_tap = snap(pair.diff[2] + 0.3)
    for xt in (x0, right_tap):
        tap = tap_column(c, xt, y_d, top, "n")
        drop(c, xt + TAP_H / 2, tap[3], rows["cmt"])
    well_right = right_tap + TAP_H + WELL
    c.rect("nwell", x0 - WELL, y_d - WELL, well_right, top + WELL)
    # tail: sources vdd, drains cmt, gates ptail
    xt = snap(well_right + 1.27 + WELL)
    t_sd = [snap(xt + SD / 2 + i * (SD + CM_TAIL["l"])) for i in range(nt + 1)]
    tail = fet(c, xt, y_d, "pfet", wt, CM_TAIL["l"], nt, bars=[("bottom", list(range(nt)), t_sd[1])])
    for i in range(nt + 1):
        if i % 2:
            drop(c, tail.sd[i], tail.stripes[i][3], rows["cmt"])
        else:
            drop(c, tail.sd[i], tail.stripes[i][1], rows["vdd"])
    drop(c, t_sd[1], tail.bars[0][1], rows["ptail"])
    x_vtap = snap(tail.diff[2] + 0.4)
    tap = tap_column(c, x_vtap, y_d, y_d + wt, "n")
    drop(c, x_vtap + TAP_H / 2, tap[1], rows["vdd"])
    c.rect("nwell", xt - WELL, y_d - WELL, x_vtap + TAP_H + WELL, y_d + wt + WELL)
    return x0 - WELL - 0.3, rows["cmt"] + 0.3, rows


def end_column(layout, name):
    """The end column, drawn left of x = 0 in the i row's frame. Returns (cell, {outp, outn: x of the band terminal},
    {net: y of its line on the column's bus under the blocks}, the column's left edge)."""
    c = Cell(layout, name)
    # sense resistors: p segments right to left from outp, n segments left to right from outn, both end at cms
    seg_l = SENSE["l"] / SEGMENTS
    y_top = H - 0.9
    y_seg = snap(y_top - seg_l - 2 * 2.08)
    heads = [res_high_po(c, x, y_seg, SENSE["w"], seg_l)[:2] for x in SEG_X]
    xc = [snap(x + SENSE["w"] / 2) for x in SEG_X]
    chains = [list(range(SEGMENTS)), list(range(2 * SEGMENTS - 1, SEGMENTS - 1, -1))]
    for seq in chains:
        for j, (a, b) in enumerate(zip(seq, seq[1:])):
            head = heads[a][0 if j % 2 == 0 else 1]
            hwire(c, "m1", xc[a], xc[b], (head[1] + head[3]) / 2, M1W)
    last_p, last_n = chains[0][-1], chains[1][-1]
    y_head = (heads[last_p][1][1] + heads[last_p][1][3]) / 2
    hwire(c, "m1", xc[last_p], xc[last_n], y_head, M1W)
    x_cms = snap((xc[last_p] + xc[last_n]) / 2)
    y_link = snap(y_seg - 0.8)
    vwire(c, "m1", x_cms, y_link - 0.2, y_head, M1W)
    via(c, "via1", x_cms, y_link, horizontal=False)
    hwire(c, "m2", x_cms, STRAP_X["cms"], y_link, M2W)
    via(c, "via2", STRAP_X["cms"], y_link)
    terminals = {}
    for port, k in (("outp", chains[0][0]), ("outn", chains[1][0])):
        top_head = heads[k][1]
        vwire(c, "m1", xc[k], top_head[1], H, M1W)
        terminals[port] = xc[k]
    # blocks, top down from under the group band, each a child cell
    spans = {net: [] for net in STRAP_NETS}
    spans["cms"].append(y_link)
    y, left = BLOCK_TOP, 0.0
    for block in (cmfb_block, onoff_block, diode_block):
        b = Cell(layout, f"{name}_{block.__name__}")
        b_left, b_top, rows = block(b, BLOCKS_RIGHT, 0.0)
        tracks(b, rows, b_left, STRAP_X)
        base = snap(y - b_top)
        c.place(b, 0, base)
        for net, yy in rows.items():
            if net in spans:
                spans[net].append(base + yy)
        left = min(left, b_left)
        y = snap(base + min(rows.values()) - 0.9)
    # the column's bus under the blocks: one line a net that leaves the column
    bus = {net: snap(y - 0.2 - k * 0.5) for k, net in enumerate(OUTER)}
    for net, yy in bus.items():
        hwire(c, "m2", left - 1.0, STRAP_X[net], yy, M2W)
        via(c, "via2", STRAP_X[net], yy)
        spans[net].append(yy)
    # group band: sink lines onto their straps; vss rail onto the vss strap
    for group in GROUPS:
        net = SINK_NETS[group]
        yy = group_track("sink", group)
        hwire(c, "m2", STRAP_X[net], 0.0, yy, M2W)
        via(c, "via2", STRAP_X[net], yy)
        spans[net].append(yy)
    via(c, "via2", STRAP_X["vss"], Y_VSS)
    spans["vss"].append(Y_VSS)
    for net, ys in spans.items():
        if len(ys) < 2:
            fail(f"the end column's strap {net} joins only {len(ys)} point")
        vwire(c, "m3", STRAP_X[net], min(ys) - 0.3, max(ys) + 0.3, M3W)
    return c, terminals, bus, left - 1.0


# the band: four met3 tracks shared by the two rows of a side, their order changed in four equal segments

SHIELD_W, SHIELD_GAP = 0.3, 0.4   # yp lines about every track, so that each node's wiring sees y, not its neighbours
SHIELDS = [snap(SHIELD_W / 2 + k * (SHIELD_W + M3W + 2 * SHIELD_GAP)) for k in range(5)]   # above the row's edge
BAND = [snap(y + SHIELD_W / 2 + SHIELD_GAP + M3W / 2) for y in SHIELDS[:4]]                  # track centres
BAND_H = snap(SHIELDS[-1] + SHIELD_W / 2)
Y_Q = 2 * H + BAND_H               # the q row is the i row's cell turned by 180 degrees about (x, Y_Q / 2)
# left of the middle of the rows, and right of it: each row's outputs on the two tracks next to it, their order
# swapped at the middle so that each output stub is as long in one half as its neighbour's in the other
SEGMENTS_ORDER = [("p1", "p3", "p0", "p2"), ("p3", "p1", "p2", "p0")]
ROW_NETS = {"i": {"inp": "p0", "inn": "p2", "outp": "p3", "outn": "p1"},
            "q": {"inp": "p1", "inn": "p3", "outp": "p0", "outn": "p2"}}
CROSS = 1.2          # half length of a crossover


# x offset of the turned q row against the i row (modulo a column). Each row's gate stubs cross the band; at this
# offset each of them lies between one gate stub of the other row and one of its own row's (the q row's middle column
# mirrored, see orientation), so that, summed over both halves, each quadrature pair of nodes has the same stubs
# beside each other; found by a sweep over the offset with the band's stubs on a 5 nm grid, all offsets clear of
# collisions compared
D_Q = 6.4



def crossover(c, x0, y_lo, y_hi):
    """Swap the nets of two tracks at x0: the lower net climbs on met3, the upper one drops over it on met4."""
    vwire(c, "m3", x0, y_lo, y_hi, M3W)
    via(c, "via3", x0 - CROSS, y_hi)
    via(c, "via3", x0 + CROSS, y_lo)
    vwire(c, "m4", x0 - CROSS, y_lo - M3W / 2, y_hi, M3W)
    hwire(c, "m4", x0 - CROSS - M3W / 2, x0 + CROSS + M3W / 2, y_lo, M3W)


def draw_band(c, terminals, x_start, ends, cross_at):
    """terminals: [(net, x, kind)], kind one of below, above, tab0, tab1; ends: {net: x where its track ends};
    cross_at: x of each change of order. Returns {net: [(x1, x2, y)]} of the track pieces and the crossovers."""
    crossings = []
    for x0, (before, after) in zip(cross_at, zip(SEGMENTS_ORDER, SEGMENTS_ORDER[1:])):
        swapped = [j for j in range(4) if before[j] != after[j]]
        pairs = [(j, j + 1) for j in (0, 2) if j in swapped]
        if sorted(j for p in pairs for j in p) != swapped:
            fail(f"the band's orders {before} and {after} differ by more than swaps of neighbours")
        for net, x, _ in terminals:
            if net in {before[j] for j in swapped} and abs(x - x0) < CROSS + 0.8:
                fail(f"a terminal of {net} at {x:.3f} lies in the crossover at {x0:.3f}")
        crossings.append((x0, pairs))
    pieces = {}
    bounds = [x_start] + [x0 for x0, _ in crossings] + [max(ends.values())]
    for s, order in enumerate(SEGMENTS_ORDER):
        for j, net in enumerate(order):
            x1, x2 = bounds[s], bounds[s + 1]
            if s > 0 and any(j in p for p in crossings[s - 1][1]):
                lower = any(j == p[0] for p in crossings[s - 1][1])
                x1 = crossings[s - 1][0] + (CROSS if lower else 0.0) - M3W / 2
            if s < len(crossings) and any(j in p for p in crossings[s][1]):
                lower = any(j == p[0] for p in crossings[s][1])
                x2 = crossings[s][0] + (0.0 if lower else -CROSS) + M3W / 2
            if s == len(SEGMENTS_ORDER) - 1:
                x2 = ends[net]
            if x2 > x1:
                pieces.setdefault(net, []).append((x1, x2, BAND[j]))
                hwire(c, "m3", x1, x2, H + BAND[j], M3W)
    for x0, pairs in crossings:
        for lo, hi in pairs:
            crossover(c, x0, H + BAND[lo], H + BAND[hi])
    # no two stubs of different nets from the two sides of the band come closer than 0.45 um where they overlap
    spans = []
    for net, x, kind in terminals:
        if kind in ("below", "above"):
            s = sum(1 for x0, _ in crossings if x > x0)
            y = BAND[SEGMENTS_ORDER[s].index(net)]
            spans.append((x, net, (0.0, y + 0.2) if kind == "below" else (y - 0.2, BAND_H)))
    spans.sort()
    for k, (x, net, (a, b)) in enumerate(spans):
        for x2, net2, (a2, b2) in spans[k + 1:]:
            if x2 - x >= 0.45:
                break
            if net2 != net and a < b2 and a2 < b:
                fail(f"band stubs of {net} and {net2} at {x:.3f} and {x2:.3f} come too close")
    # terminals onto their tracks: stubs from a row under (below) or over (above) the band, met4 tabs of the array
    stubs = []
    for net, x, kind in terminals:
        s = sum(1 for x0, _ in crossings if x > x0)
        y = H + BAND[SEGMENTS_ORDER[s].index(net)]
        if kind == "below":
            vwire(c, "m1", x, H - 0.1, y + 0.2, STUB_W)
        elif kind == "above":
            vwire(c, "m1", x, y - 0.2, H + BAND_H + 0.1, STUB_W)
        if kind in ("below", "above"):
            stubs.append((x, net, kind, y - H))
        elif kind == "tab0":
            c.rect("m4", x - 0.5, CN_ROW0 + CN["l"] - 0.3, x + 0.5, y + 0.35)
        elif kind == "tab1":
            c.rect("m4", x - 0.5, y - 0.35, x + 0.5, CN_ROW1 + 0.3)
        if kind in ("below", "above"):
            via(c, "via1", x, y, horizontal=False)
            via(c, "via2", x, y)
        else:
            via(c, "via3", x, y)
    stub_shields(c, stubs, [x0 for x0, _ in crossings])
    return pieces, crossings


STUB_W = 0.14        # met1 of a stub in the band, so that a yp line fits between two stubs 0.665 apart
PAD_HALF = (0.13, 0.16)   # half sizes of a stub's via1 pad on met1


def stub_shields(c, stubs, cross_x):
    """A met1 yp line between each two neighbouring stubs of different nets where both cross the same height of the
    band, so that their coupling goes to y. Each line climbs (or drops) beside the stub that ends first, past its pad,
    onto the yp shield 0.8 um beyond that stub's track. stubs: [(x, net, kind, track y above H)]."""
    span = lambda s: (0.0, s[3] + 0.2) if s[2] == "below" else (s[3] - 0.2, BAND_H)
    stubs = sorted(stubs)
    vias = {}
    for a, b in zip(stubs, stubs[1:]):
        d = b[0] - a[0]
        if a[1] == b[1] or not 0.63 <= d <= 1.6:
            continue
        (a0, a1), (b0, b1) = span(a), span(b)
        lo_raw, hi_raw = max(a0, b0), min(a1, b1)
        if hi_raw - lo_raw < 0.6:
            continue
        # the stub that ends inside the overlap, and the way out past its end
        way = None
        for e in (a, b):
            if e[2] == "below" and abs(span(e)[1] - hi_raw) < 1e-6:
                way = (e, 1)
            elif e[2] == "above" and abs(span(e)[0] - lo_raw) < 1e-6 and way is None:
                way = (e, -1)
        e, sense = way
        if any(abs(e[0] - x0) < 2.0 for x0 in cross_x):
            continue
        y_jog = snap(e[3] + sense * 0.35) if sense > 0 else snap(e[3] - 0.35 - STUB_W)   # jog bottom
        y_via = snap(e[3] + sense * 0.8)
        lo = max(lo_raw, 0.14) if sense > 0 else y_jog
        hi = y_jog + STUB_W if sense > 0 else min(hi_raw, BAND_H - 0.14)
        # the line's centre: mid-way, or away from a neighbour's pad where the two are close
        mid = snap((a[0] + b[0]) / 2)
        zones = []
        if d < 0.69:
            for s, x_c in ((a, snap(a[0] + 0.345)), (b, snap(b[0] - 0.345))):
                zones.append((s[3] - PAD_HALF[1] - 0.14 - STUB_W, s[3] + PAD_HALF[1] + 0.14 + STUB_W, x_c))
        cuts = sorted({lo, hi} | {v for z in zones for v in z[:2] if lo < v < hi})
        for y1, y2 in zip(cuts, cuts[1:]):
            x_c = next((z[2] for z in zones if z[0] <= (y1 + y2) / 2 <= z[1]), mid)
            # pieces overlap by a width where the line steps sideways, so that the step leaves no neck
            c.rect("m1", x_c - STUB_W / 2, H + max(lo, y1 - STUB_W), x_c + STUB_W / 2, H + min(hi, y2 + STUB_W))
        x_end = next((z[2] for z in zones if z[0] <= (y_jog if sense > 0 else y_jog + STUB_W) <= z[1]), mid)
        c.rect("m1", min(x_end, e[0]) - STUB_W / 2, H + y_jog, max(x_end, e[0]) + STUB_W / 2, H + y_jog + STUB_W)
        vwire(c, "m1", e[0], H + y_jog + (0 if sense > 0 else STUB_W), H + y_via, STUB_W)
        if (e[0], y_via) not in vias:
            near = [x for x, y in vias if y == y_via and abs(x - e[0]) < 1.0]
            if near:
                print(f"note: shield vias at {e[0]:.3f} and {near[0]:.3f}, {y_via:.2f}")
            vias[(e[0], y_via)] = True
            via(c, "via1", e[0], H + y_via, horizontal=False)
            via(c, "via2", e[0], H + y_via)


# switches, under the band at the inner end of the rows

SW_GAP = 1.4         # between two switches, with a vss tap column in the middle
CLOCK_PITCH = 1.0


def switch_row(c, x0, nets, clock):
    """The four switches of a side in a row from x0, their diffusion tops 1 um under the band. Drains climb to their
    tracks (returned as terminals), sources join on the xcp track, gates drop to the clock lines clock {k: y}.
    Returns (terminals, xcp track y, {k: (x of the gate contact, y of the contact)}, the row's right end)."""
    nf = SWITCH["fingers"]
    if nf % 2:
        fail(f"the switch has {nf} fingers; an even count puts its source stripes at both ends")
    wf = SWITCH["w"] / nf
    if not 5 <= wf <= 10:
        fail(f"the switch's fingers are {wf} um wide; keep them between 5 and 10 um")
    y_diff = snap(H - 1.0 - wf)
    y_xcp = snap(y_diff - 1.0)
    terminals, gates = [], {}
    x = x0
    for k, net in nets:
        sd_x = [snap(x + SD / 2 + i * (SD + SWITCH["l"])) for i in range(nf + 1)]
        xg = sd_x[nf // 2 if (nf // 2) % 2 else nf // 2 + 1]
        f = fet(c, x, y_diff, "nfet_lvt", wf, SWITCH["l"], nf, bars=[("bottom", list(range(nf)), xg)])
        for i, xs in enumerate(f.sd):
            if i % 2:
                vwire(c, "m1", xs, f.stripes[i][1], H - 0.1, M1W)
                terminals.append((net, xs, "below"))
            else:
                drop(c, xs, f.stripes[i][3], y_xcp)
        pad = f.bars[0]
        vwire(c, "m1", xg, clock[k] - 0.2, pad[3], M1W)
        via(c, "via1", xg, clock[k], horizontal=False)
        gates[k] = (xg, (pad[1] + pad[3]) / 2)
        x = snap(x + fet_width(nf, SWITCH["l"]) + SW_GAP)
        # a vss tap after each switch, for latch-up, on the vss rail under the row
        xt = snap(x - SW_GAP / 2 - TAP_H / 2)
        tap = tap_column(c, xt, y_diff, y_diff + wf, "p")
        vwire(c, "m1", xt + TAP_H / 2, Y_VSS - 0.2, tap[3], M1W)
        via(c, "via1", xt + TAP_H / 2, Y_VSS, horizontal=False)
    hwire(c, "m2", x0, x - SW_GAP, y_xcp, M2W)
    hwire(c, "m2", x0 - 1.0, x, Y_VSS, 0.5)
    return terminals, y_xcp, gates, x - SW_GAP


# C_n array of a side: two rows of stacked sites about the band, four core columns between two dummy columns

CN_GAP = 3.0                       # between the plates of two sites
CN_MARGIN = 2.0                    # a capacitor's edge to the band's outer yp shield (capm.11, capm.2b, cap2m.11)
CN_PX = snap(CN["w"] + 0.4 + CN_GAP)
CN_COLS = 8
# nets of the core sites, p_k as k, row 0 under the band: found by trying every split of the twelve sites into four
# triples, keeping those whose centroids lie within a sixth of a column and of a row of the array's centre, then the
# one where each quadrature pair of plates lies side by side once
CN_MAP = ("021031", "133220")
CN_ROW0 = snap(H + SHIELDS[0] - SHIELD_W / 2 - CN_MARGIN - CN["l"])     # capm bottom of the row under the band
CN_ROW1 = snap(H + SHIELDS[-1] + SHIELD_W / 2 + CN_MARGIN)               # capm bottom of the row over it
CN_STRAP = 4.0                     # the y strap along a row's outer edge: met3, met4 islands, met5


def cn_net(row, col):
    """The net of a site; columns 0 and CN_COLS - 1 are dummies."""
    if col in (0, CN_COLS - 1):
        return None
    return f"p{CN_MAP[row][col - 1]}"


def cn_array(c, x0, via3_cell, via4_cell):
    """Draw the array from x0 (left edge of the first met3 plate). Returns ({net: [x of its tabs]}, right edge, top,
    bottom, {"vss": [x of the dummies' met5 risers]})."""
    tabs = {}
    risers = []
    rows_y = (CN_ROW0, CN_ROW1)
    for r, y in enumerate(rows_y):
        outward = -1 if r == 0 else 1
        for col in range(CN_COLS):
            xs = snap(x0 + 0.2 + col * CN_PX)
            net = cn_net(r, col)
            m3, m4, stripes = mim_stack(c, xs, y, CN["w"], CN["l"], via3_cell, via4_cell)
            edge_out = y - 0.2 if r == 0 else y + CN["l"] + 0.2
            if net is None:
                # dummy: met3, met4 and met5 joined beyond the side away from the core, all on vss
                side = -1 if col == 0 else 1
                xe = xs if side < 0 else xs + CN["w"]
                xo = snap(xe + side * 2.8)
                c.rect("m3", xe + side * 0.2, m3[1], xo, m3[3])
                c.rect("m4", xe + side * 0.2, m4[1], xo, m4[3])
                xv = snap(xe + side * 0.6)
                for k in range(int((CN["l"] - 1.0) // 1.0)):
                    via(c, "via3", xv, y + 0.8 + k * 1.0)
                xv4 = snap(xe + side * 1.9)
                for k in range(int((CN["l"] - 1.0) // 1.6)):
                    c.rect("via4", xv4 - 0.4, y + 0.5 + k * 1.6, xv4 + 0.4, y + 1.3 + k * 1.6)
                near = stripes[0] if side < 0 else stripes[-1]
                c.rect("m5", min(xo, near[0]), near[1], max(xo, near[2]), near[3])
                if r == 0:
                    risers.append(snap((near[0] + near[2]) / 2))
            else:
                # tab from the met4 plate into the band, the first unit's left of centre, the second's right
                x_tab = snap(xs + (4.0 if r == 0 else CN["w"] - 4.0))
                tabs.setdefault(net, []).append((x_tab, r))
            # met5 stripes run on over the band to the row above and out to the strap
            for s in stripes:
                y1 = edge_out + outward * (CN_STRAP - 0.2) if net is not None else s[1 if r == 0 else 3]
                y2 = s[3] if r == 0 else s[1]
                c.rect("m5", s[0], min(y1, y2), s[2], max(y1, y2))
                if r == 0:
                    c.rect("m5", s[0], s[3], s[2], CN_ROW1 + 1.0)
        # the y sheet: met3 under the core sites and out to the strap, met4 islands, met5 strap
        xa = snap(x0 + 0.2 + CN_PX - 0.2)
        xb = snap(x0 + 0.2 + (CN_COLS - 2) * CN_PX + CN["w"] + 0.2)
        if r == 0:
            c.rect("m3", xa, y - 0.2 - CN_STRAP, xb, y + CN["l"] + 0.2)
            band_y = (y - 0.2 - CN_STRAP, y - 2.2)
        else:
            c.rect("m3", xa, y - 0.2, xb, y + CN["l"] + 0.2 + CN_STRAP)
            band_y = (y + CN["l"] + 2.2, y + CN["l"] + 0.2 + CN_STRAP)
        c.rect("m5", xa, band_y[0], xb, band_y[1])
        for k in range(int((xb - xa - 2.0) // 6.0) + 1):
            xi = snap(xa + 1.0 + k * 6.0)
            c.rect("m4", xi, band_y[0] + 0.2, xi + 1.4, band_y[1] - 0.2)
            via_array(c, "via3", xi, band_y[0] + 0.2, xi + 1.4, band_y[1] - 0.2)
            c.rect("via4", xi + 0.3, (band_y[0] + band_y[1]) / 2 - 0.4, xi + 1.1, (band_y[0] + band_y[1]) / 2 + 0.4)
    right = snap(x0 + CN_COLS * CN_PX - CN_GAP + 2.8)
    bottom = snap(CN_ROW0 - 0.2 - CN_STRAP)
    top = snap(CN_ROW1 + CN["l"] + 0.2 + CN_STRAP)
    return tabs, right, top, bottom, risers


# one side (p) of the core, and the whole core

BIAS_STRAP = 2.0     # supply straps of the bias channel
TOP_M4 = 4.0         # the top bus's vss and vdd


class Side:
    """Where a side's parts lie, filled in by side()."""


def side(layout):
    sd = Side()
    c = Cell(layout, "bandstop_side")
    unit, dummy = gm_unit(layout, "bandstop_gm_unit"), gm_unit(layout, "bandstop_gm_dummy", dummy=True)
    row_i = gm_row(layout, "bandstop_gm_row_i", unit, dummy, False)
    row_q = gm_row(layout, "bandstop_gm_row_q", unit, dummy, True)
    c.place(row_i, 0, 0)
    c.place(row_q, ROW + D_Q, Y_Q, mirror_x=True, mirror_y=True)
    end, end_terms, bus, e_left = end_column(layout, "bandstop_end")
    c.place(end, 0, 0)
    c.place(end, D_Q, Y_Q, mirror_y=True)
    terminals = [(ROW_NETS["i"][port], x, "below") for port, x in band_terminals(False)]
    terminals += [(ROW_NETS["q"][port], snap(ROW + D_Q - x), "above") for port, x in band_terminals(True)]
    terminals += [(ROW_NETS["i"][port], x, "below") for port, x in end_terms.items()]
    terminals += [(ROW_NETS["q"][port], snap(D_Q + x), "above") for port, x in end_terms.items()]
    # switches, and the clock lines under the array
    y_clock0 = snap(CN_ROW0 - 0.2 - CN_STRAP - 2.0)
    sd.clock = {k: snap(y_clock0 - CLOCK_PITCH * k) for k in range(4)}
    sd.shields = [snap(y_clock0 + CLOCK_PITCH / 2)] + [snap(y - CLOCK_PITCH / 2) for y in sd.clock.values()]
    x_sw0 = snap(ROW + 2.4)
    sw_terms, sd.y_xcp, gates, sw_right = switch_row(c, x_sw0, [(k, f"p{k}") for k in range(4)], sd.clock)
    terminals += sw_terms
    sd.x_xcp = x_sw0 + 1.0
    # array
    via3_cell, via4_cell = via_cells(layout, "bandstop_cn")
    x_a0 = snap(sw_right + 5.5)
    tabs, a_right, a_top, a_bottom, risers = cn_array(c, x_a0, via3_cell, via4_cell)
    ends = {}
    for net, items in tabs.items():
        for x, r in items:
            terminals.append((net, x, f"tab{r}"))
        ends[net] = snap(max(x for x, _ in items) + 0.6)
    sd.x_c = snap(a_right + 3.0)
    x_start = snap(min(x for _, x, _ in terminals) - 0.6)
    # the orders change in the slot left of the middle column, where neither row has a terminal
    near = sorted(x for _, x, kind in terminals if kind in ("below", "above")
                  and abs(x - (COL_X[MIDDLE] - SLOT / 2)) < SLOT + W)
    gap = max(zip(near, near[1:]), key=lambda g: g[1] - g[0])
    x_cross = snap((gap[0] + gap[1]) / 2)
    pieces, crossings = draw_band(c, terminals, x_start, ends, [x_cross])
    # the yp shields: joined by a comb left of the tracks, cut where a crossover climbs through them, each one onto
    # the middle met5 stripe of the array's first core column
    x_y = snap(x_a0 + 0.2 + CN_PX + 0.25 + (CN["w"] - 1.3) / 2 + 0.4)
    x_comb = snap(x_start - SHIELD_GAP - SHIELD_W / 2)
    x_end = snap(max(max(ends.values()), x_y + 0.6) + 0.5)
    vwire(c, "m3", x_comb, H + SHIELDS[0], H + SHIELDS[-1], SHIELD_W)
    for k, y in enumerate(SHIELDS):
        cuts = [x0 for x0, pairs in crossings if any(lo < k <= hi for lo, hi in pairs)]
        bounds = [x_comb - SHIELD_W / 2] + [v for x0 in cuts for v in (x0 - M3W / 2 - SHIELD_GAP,
                                                                     x0 + M3W / 2 + SHIELD_GAP)] + [x_end]
        for x1, x2 in zip(bounds[::2], bounds[1::2]):
            hwire(c, "m3", x1, x2, H + y, SHIELD_W)
        via(c, "via3", x_y, H + y)
        c.rect("m4", x_y - 0.6, H + y - 0.6, x_y + 0.6, H + y + 0.6)
        c.rect("via4", x_y - 0.4, H + y - 0.4, x_y + 0.4, H + y + 0.4)
    sd.labels = {net: ((p[0][0] + p[0][1]) / 2, H + p[0][2]) for net, p in pieces.items()}
    sd.yp = (snap(x_a0 + CN_PX + 15.0), snap(CN_ROW0 - 2.0))
    # clock lines: each as long as the others from its gate contact to the centre, vss shields between and outside
    drops = {k: gates[k][1] - sd.clock[k] for k in gates}
    longest = max(drops[k] + sd.x_c - gates[k][0] for k in gates)
    x_tap = snap(x_sw0 - 1.4 - TAP_H)
    for k, y in sd.clock.items():
        start = snap(sd.x_c - (longest - drops[k]))
        if start < x_tap + 1.0:
            fail(f"clock line g{k} would start at {start:.2f}, into the rows")
        hwire(c, "m2", start, sd.x_c, y, M2W)
    sd.clock_length = {k: longest for k in gates}
    for y in sd.shields:
        hwire(c, "m2", x_tap + TAP_H / 2 - 0.2, sd.x_c, y, M2W)
        via(c, "via1", x_tap + TAP_H / 2, y, horizontal=False)
    # vss beside the switches: a tap column on the i row's vss rail, down to the shields
    y_sw = snap(H - 1.0 - SWITCH["w"] / SWITCH["fingers"])
    tap = tap_column(c, x_tap, y_sw, H - 1.0, "p")
    vwire(c, "m1", x_tap + TAP_H / 2, min(sd.shields) - 0.2, tap[3], M1W)
    hwire(c, "m2", ROW - 1.0, x_tap + TAP_H / 2 + 0.3, Y_VSS, 0.5)
    via(c, "via1", x_tap + TAP_H / 2, Y_VSS, horizontal=False)
    # bias channel, left of the end columns: a met3 strap a bias line, then vss and vdd
    x_b = snap(e_left - 1.5)
    sd.bias_x = {net: snap(x_b - k * STRAP_PITCH) for k, net in enumerate(BIAS)}
    x_s = snap(x_b - len(BIAS) * STRAP_PITCH - 0.6 - BIAS_STRAP / 2)
    sd.bias_x["vss"], sd.bias_x["vdd"] = x_s, snap(x_s - BIAS_STRAP - 1.0)
    q_y = lambda y: snap(Y_Q - y)
    q_top = q_y(min(bus.values()) - 0.5)
    sd.bus = {net: snap(q_top + 1.5 + 0.5 * k) for k, net in enumerate(BIAS)}
    y = sd.bus[BIAS[-1]] + 2.0 + TOP_M4 / 2
    sd.bus["vss"], sd.bus["vdd"] = snap(y), snap(y + TOP_M4 + 1.0)
    sd.top = sd.bus["vdd"] + TOP_M4 / 2
    y_low = min(bus.values()) - 0.5
    for net in BIAS:
        x = sd.bias_x[net]
        vwire(c, "m3", x, y_low if net in bus else min(group_track("tail", g) for g in GROUPS) - 0.3,
              sd.bus[net] + 0.3, M3W)
        hwire(c, "m2", x, sd.x_c, sd.bus[net], M2W)
        via(c, "via2", x, sd.bus[net])
    for net in ("vss", "vdd"):
        x = sd.bias_x[net]
        vwire(c, "m3", x, y_low, sd.bus[net] + TOP_M4 / 2, BIAS_STRAP)
        c.rect("m4", x - BIAS_STRAP / 2, sd.bus[net] - TOP_M4 / 2, sd.x_c, sd.bus[net] + TOP_M4 / 2)
        via_array(c, "via3", x - BIAS_STRAP / 2, sd.bus[net] - TOP_M4 / 2, x + BIAS_STRAP / 2, sd.bus[net] + TOP_M4 / 2)
    # the end columns' buses onto the channel
    for net, yy in bus.items():
        for y_side, x_from in ((yy, e_left), (q_y(yy), D_Q + e_left)):
            hwire(c, "m2", sd.bias_x[net], x_from, y_side, M2W)
            via(c, "via2", sd.bias_x[net], y_side)
    # tail lines of both rows onto the channel
    for g in GROUPS:
        net = TAIL_NETS[g]
        for y_side, x_to in ((group_track("tail", g), 0.0), (q_y(group_track("tail", g)), D_Q)):
            hwire(c, "m2", sd.bias_x[net], x_to + 0.5, y_side, M2W)
            via(c, "via2", sd.bias_x[net], y_side)
    # rows' supplies onto the channel: the vss rail, the vss and vdd met4 buses
    for y_i, net in ((Y_VSS, "vss"), (Y_VDD, "vdd")):
        for y_side, x_to in ((y_i, 0.0), (q_y(y_i), D_Q)):
            x = sd.bias_x[net]
            c.rect("m4", x - BIAS_STRAP / 2, y_side - SUPPLY_M4 / 2, x_to + 0.5, y_side + SUPPLY_M4 / 2)
            via_array(c, "via3", x - BIAS_STRAP / 2, y_side - SUPPLY_M4 / 2, x + BIAS_STRAP / 2, y_side + SUPPLY_M4 / 2)
            if net == "vss":
                hwire(c, "m2", x, x_to + 0.5, y_side, 0.5)
                via(c, "via2", x, y_side)
    # the array's dummies up to the vss bus on met5
    for xr in risers:
        c.rect("m5", xr - 0.8, CN_ROW1 + CN["l"] - 1.0, xr + 0.8, sd.bus["vss"] + 1.0)
        c.rect("via4", xr - 0.4, sd.bus["vss"] - 0.4, xr + 0.4, sd.bus["vss"] + 0.4)
    sd.cell, sd.crossings, sd.x_a0, sd.x_start = c, crossings, x_a0, x_start
    return sd


PORTS = ["xcp", "xcn", "yp", "yn", "g0", "g1", "g2", "g3"] + BIAS + ["vdd", "vss"]


def bandstop(layout):
    sd = side(layout)
    top = Cell(layout, "bandstop")
    top.place(sd.cell, 0, 0)
    top.place(sd.cell, 2 * sd.x_c, 0, mirror_x=True)
    mirror = lambda x: snap(2 * sd.x_c - x)
    for net in BIAS:
        top.text("m2", net, sd.x_c, sd.bus[net])
    for net in ("vdd", "vss"):
        top.text("m4", net, sd.x_c, sd.bus[net])
    for k, y in sd.clock.items():
        top.text("m2", f"g{k}", sd.x_c, y)
    top.text("m2", "xcp", sd.x_xcp, sd.y_xcp)
    top.text("m2", "xcn", mirror(sd.x_xcp), sd.y_xcp)
    top.text("m3", "yp", *sd.yp)
    top.text("m3", "yn", mirror(sd.yp[0]), sd.yp[1])
    for net, (x, y) in sd.labels.items():
        top.text("m3", net, x, y)
        top.text("m3", "n" + net[1:], mirror(x), y)
    return top, sd


def read_subckts(path):
    """{name: {"ports": [...], "inst": {instance: {"model": m, "nodes": [...], key: value}}}} of a SPICE file."""
    text = re.sub(r"\n[ \t]*\+", " ", path.read_text())
    subckts, current = {}, None
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = subckts[words[1].lower()] = {"ports": [w.lower() for w in words[2:] if "=" not in w], "inst": {}}
        elif head == ".ends":
            current = None
        elif current is not None and not head.startswith("."):
            values = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
            nodes = [w.lower() for w in words[1:] if "=" not in w]
            current["inst"][head] = {"model": nodes[-1], "nodes": nodes[:-1], **values}
    return subckts


def expected():
    """(subckt, instance, model, {key: value}) that this script draws."""
    nfet, pfet = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
    res, mim1, mim2 = "sky130_fd_pr__res_high_po", "sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2"
    rows = []
    unit = {"xtail_p": (pfet, TAIL), "xtail_n": (pfet, TAIL), "xin_p": (pfet + "_lvt", INPUT),
            "xin_n": (pfet + "_lvt", INPUT), "xdeg": (res, DEGEN), "xsink_p": (nfet, UNIT_SINK), "xsink_n": (nfet, UNIT_SINK)}
    for name, (model, size) in unit.items():
        rows.append(("bandstop_gmunit", name, model, {"w": size["w"], "l": size["l"], "m": "{n}"}))
    rows.append(("bandstop_gmcell", "xbase", "bandstop_gmunit", {"n": BASE}))
    for k, n in enumerate(BINARY):
        rows.append(("bandstop_gmcell", f"xgroup{k}", "bandstop_gmunit", {"n": n}))
        rows.append(("bandstop_gmcell", f"xon{k}", nfet, {"w": ONOFF["w"], "l": ONOFF["l"]}))
        rows.append(("bandstop_gmcell", f"xoff{k}", nfet, {"w": ONOFF["w"], "l": ONOFF["l"]}))
    for name, model, size in (("xrcm_p", res, SENSE), ("xrcm_n", res, SENSE), ("xcm_tail", pfet, CM_TAIL),
                              ("xcm_a", pfet + "_lvt", CM_PAIR), ("xcm_b", pfet + "_lvt", CM_PAIR),
                              ("xcm_load", nfet, CM_LOAD), ("xcm_diode", nfet, CM_DIODE)):
        rows.append(("bandstop_gmcell", name, model, dict(size)))
    for side in "pn":
        for k in range(4):
            rows.append(("bandstop", f"xsw{side}{k}", nfet + "_lvt", {"w": SWITCH["w"], "l": SWITCH["l"]}))
            rows.append(("bandstop", f"xcn{side}{k}a", mim1, dict(CN)))
            rows.append(("bandstop", f"xcn{side}{k}b", mim2, dict(CN)))
        for cell in ("q", "i"):
            rows.append(("bandstop", f"xgm{side}_{cell}", "bandstop_gmcell", {}))
    return rows


def check_schematic(path):
    """Stop unless the schematic holds exactly the devices, sizes and ports that this script draws."""
    if not path.exists():
        fail(f"{path} is missing")
    found = read_subckts(path)
    problems = []
    rows = expected()
    for subckt in {row[0] for row in rows}:
        if subckt not in found:
            problems.append(f"no subcircuit {subckt}")
            continue
        drawn = {name for s, name, *_ in rows if s == subckt}
        written = {name for name, inst in found[subckt]["inst"].items() if not name.startswith("c")}
        if written - drawn:
            problems.append(f"{subckt} has {', '.join(sorted(written - drawn))}, which this script does not draw")
        if drawn - written:
            problems.append(f"{subckt} lacks {', '.join(sorted(drawn - written))}, which this script draws")
    for subckt, name, model, sizes in rows:
        inst = found.get(subckt, {}).get("inst", {}).get(name)
        if inst is None:
            continue
        if inst["model"] != model:
            problems.append(f"{subckt}/{name} is {inst['model']}, drawn as {model}")
        for key, value in sizes.items():
            given = inst.get(key, "1" if key == "m" else None)
            same = given == value if isinstance(value, str) else given is not None and _number(given) is not None \
                and math.isclose(_number(given), value, rel_tol=1e-6)
            if not same:
                problems.append(f"{subckt}/{name} has {key}={given}, the script draws {key}={value}")
    # the stack: the switched node on the lower capacitor's top plate and the upper one's bottom plate
    for side in "pn":
        for k in range(4):
            for suffix, nodes in (("a", [f"{side}{k}", f"y{side}"]), ("b", [f"y{side}", f"{side}{k}"])):
                inst = found.get("bandstop", {}).get("inst", {}).get(f"xcn{side}{k}{suffix}")
                if inst is not None and inst["nodes"] != nodes:
                    problems.append(f"bandstop/xcn{side}{k}{suffix} is on {' '.join(inst['nodes'])}, drawn on {' '.join(nodes)}")
    ports = found.get("bandstop", {}).get("ports", [])
    if ports and set(ports) != set(PORTS):
        problems.append(f"the ports of bandstop are {' '.join(ports)}; the script labels {' '.join(PORTS)}")
    if problems:
        fail(f"{path} differs from the sizes drawn here; change the constants at the top of layout/bandstop.py "
             "(or the drawing) to match:\n  " + "\n  ".join(problems))


def _number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        return None
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(match[1]) * scale.get(match[2], 1)



def main(argv):
    if len(argv) != 2:
        sys.exit("usage: layout/bandstop.py OUT.gds")
    check_schematic(SCHEMATIC)
    layout = db.Layout()
    layout.dbu = 0.001
    top, sd = bandstop(layout)
    out = pathlib.Path(argv[1])
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    box = top.bbox()
    print(f"wrote {out}: cell bandstop, {box.width():.1f} x {box.height():.1f} um; rows of {len(COLUMNS)} columns, "
          f"q row shifted {D_Q} um; band crossovers at {', '.join(f'{x:.1f}' for x, _ in sd.crossings)} um; "
          f"clock lines g0 to g3 {2 * sd.clock_length[0]:.2f} um each (metal from contact to contact)")


if __name__ == "__main__":
    main(sys.argv)
