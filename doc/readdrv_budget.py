#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# readdrv_budget.py   Net-by-net energy budget of read path and drivers
# ------------------------------------------------------------------------------
# "deck RUN OUT" copies a row run folder into OUT with a 0 V meter on each
# group of driver cells and read-path instances, and saves the nets of the
# budget into OUT/budget.txt ("plain" leaves the meters out). ngspice is then
# run by hand in OUT. "table OUT" prints the meters and the net-by-net budget
# of doc/notes/readdrv.md section 3. Nothing is written outside OUT.
import os
import re
import shutil
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

LIBERTY = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
CELLS = 16

# ------------------------------------------------------------------------------
# Meters
# ------------------------------------------------------------------------------
# Instance name patterns of tk_drivers and tk_readpath, one meter a group.

DRIVER_GROUPS = [
    ("buf_p1", r"xbp1$"), ("buf_wle", r"xbwle$"), ("inv_row", r"xirow\d$"),
    ("inv_p1", r"xip1$"), ("pre_lo", r"xlo\d$"), ("pre_hi", r"xhi\d$"),
    ("ph2_latch", r"xph2$"), ("ph2_group", r"xph2g\d$"),
    ("wlen_latch", r"x(iph2|s2lo|wset|wlen)$"), ("rdy", r"xrdy$"),
    ("wlg", r"xwlg$"), ("whi", r"xwhi\d$"), ("hd_rep", r"xhd_rep$"),
    ("sel_row", r"xsel_\d+$"), ("hd_0", r"xhd_0$"), ("hd_idle", r"xhd_\d+$"),
    ("wl_0", r"xwl_0$"), ("wl_idle", r"xwl_\d+$"), ("inv_col", r"xicol\d$"),
    ("sel_col", r"xseln\d$"), ("buf_pre", r"xbpre$"), ("buf_sae", r"xbsae$"),
]
READ_GROUPS = [("precharge", r"xpre\d+$"), ("mux", r"xmux\d$")] + \
    [(f"sa{j}", rf"xsa{j}$") for j in range(4)]

DRIVER_NETS = ("p1d wled rowb0 selb_rep lo0 hi0 hi1 ph2 ph2g0 ph2g1 ph2b s2low wlset "
               "wl_en wlg whi0 whi1 selb0 selb1 colb0 colb1 "
               "xhd_0.go1 xhd_0.go2 xhd_rep.go1 xhd_rep.go2").split()
MACRO_NETS = ("pre_n sae sel_n0 sel_n1 sel_n2 sel_n3 wl0 wl1 rst0 rst1 supn1_0 supn2_0 "
              "supn1_1 supn2_1 supn1_rep supn2_rep rst_rep det_lo det_st vrep").split() + \
    [f"{side}{column}" for column in range(16) for side in ("bl", "blb")]
READ_NETS = [f"{side}{j}" for j in range(4) for side in ("dl", "dlb")] + \
    [f"xsa{j}.{node}" for j in range(4)
     for node in "tail midn midp outn outp qi qbi sn1 sb1".split()]
TOP_NETS = "p1 pre_in wle col0 col1 col_en sae row0 rdy q0 q1 q2 q3".split()


def rail_swap(line, old, new, positions):
    tokens = line.split()
    for position in positions:
        if tokens[position] == old:
            tokens[position] = new
    return " ".join(tokens)


def meter_subckt(text, subckt, groups, rail, positions, meter_prefix):
    # Put each instance of one subckt on the rail of its group's meter.
    start = text.index(f".subckt {subckt} ")
    end = text.index(f".ends {subckt}", start)
    lines = text[start:end].split("\n")
    used = []
    for index, line in enumerate(lines):
        if not line.lower().startswith("x"):
            continue
        name = line.split()[0]
        for group, pattern in groups:
            if re.match(pattern, name):
                lines[index] = rail_swap(line, rail, f"{rail}_{group}", positions(line))
                if group not in used:
                    used.append(group)
                break
    meters = [f"v{meter_prefix}{group} {rail} {rail}_{group} 0" for group in used]
    body = "\n".join(lines[:1] + meters + lines[1:])
    return text[:start] + body + text[end:], used


def make_deck(run, out, metered=True):
    out.mkdir(parents=True, exist_ok=True)
    for item in run.iterdir():
        if item.name.startswith("cosim"):
            shutil.copy(item, out / item.name)
    cells = (run / "cells.spice").read_text()
    deck = (run / "run.sp").read_text()

    if not metered:
        DRIVER_GROUPS.clear()
        READ_GROUPS.clear()

    # drivers: kit cells take VPB VPWR third and fourth from the end
    cells, driver_used = meter_subckt(cells, "tk_drivers", DRIVER_GROUPS, "vdd",
                                      lambda line: [1] if line.split()[-1] == "tk_hdrdrv" else [-4, -3],
                                      "m_")

    # read path: precharge, multiplexers and amplifiers take vdda first
    deck, read_used = meter_subckt(deck, "tk_readpath", READ_GROUPS, "vdda",
                                   lambda line: [1], "m_")

    saves = [f"xmac.xdrv.{net}" for net in DRIVER_NETS] + \
        [f"xmac.{net}" for net in MACRO_NETS] + \
        [f"xmac.xrp.{net}" for net in READ_NETS] + TOP_NETS
    saves += [f"i(v.xmac.xdrv.vm_{group})" for group in driver_used]
    saves += [f"i(v.xmac.xrp.vm_{group})" for group in read_used]
    # the bench's own saves stay, because its let lines need them
    deck = re.sub(r"^(save .*)$", lambda m: m.group(1) + " i(vseq) " + " ".join(saves),
                  deck, count=1, flags=re.M)
    body = ["set wr_singlescale", "set wr_vecnames", "option numdgt=7",
            "wrdata budget.txt " + " ".join(
                s if s.startswith("i(") else f"v({s})"
                for s in ["vdd", "vdda_array"] + saves + ["i(varray)", "i(vreplica)",
                                                            "i(vread)", "i(vdrivers)", "i(vseq)"])]
    deck = deck.replace("wrdata waves.txt $names", "wrdata waves.txt $names\n" + "\n".join(body))
    (out / "cells.spice").write_text(cells)
    (out / "run.sp").write_text(deck)


# ------------------------------------------------------------------------------
# Capacitance from the netlist
# ------------------------------------------------------------------------------
# Gate: W L Cox plus both overlaps, the channel counted whether on or off.
# Junction: the kit's zero-bias cjs, cjsws and cjswgs, derated to their
# average over a 0 to 1.8 V swing. Kit cells count as their Liberty input pin.

MOS = {
    "n": dict(cox=8.32e-15, cgo=0.245e-15, cj=1.34e-15, cjsw=0.0367e-15, cjswg=0.238e-15, pb=0.729, mj=0.44),
    "p": dict(cox=8.16e-15, cgo=0.052e-15, cj=0.74e-15, cjsw=0.0989e-15, cjswg=0.239e-15, pb=0.659, mj=0.346),
}   # F/um^2 and F/um, from the tt models' first bin


def derate(kind, swing=1.8):
    p = MOS[kind]
    v = np.linspace(0, swing, 50)
    return float(np.mean((1 + v / p["pb"]) ** -p["mj"]))


def liberty_pins():
    text = Path(LIBERTY).read_text()
    pins = {}
    for match in re.finditer(r'cell \("(sky130_fd_sc_hd__\w+)"\)', text):
        name = match.group(1)
        end = text.find('\n    cell (', match.end())
        body = text[match.end():end if end > 0 else None]
        for pin, pin_body in re.findall(r'pin \("(\w+)"\)\s*\{(.*?)\n        \}', body, re.S):
            cap = re.search(r'\n\s*capacitance : ([\d.]+)', pin_body)
            if 'direction : "input"' in pin_body and cap:
                pins[(name, pin)] = float(cap.group(1)) * 1e-12
    return pins


def parse_subckts(text):
    subckts = {}
    text = re.sub(r"\n\+", " ", text)
    for match in re.finditer(r"^\.subckt (\S+) (.*?)$(.*?)^\.ends", text, re.S | re.M | re.I):
        subckts[match.group(1)] = (match.group(2).split(), match.group(3).strip().split("\n"))
    return subckts


def flatten(subckts, pins, top, ports_map, prefix, loads):
    ports, lines = subckts[top]
    local = lambda net: ports_map.get(net, prefix + net) if net not in ("0",) else "0"
    for line in lines:
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        tokens = line.split()
        name = tokens[0].lower()
        if name[0] == "c" and len(tokens) >= 4:
            value = float(re.sub(r"[fF]$", "", tokens[3])) * 1e-15 if tokens[3][-1] in "fF" \
                else float(tokens[3])
            for net in tokens[1:3]:
                loads[local(net)]["wire"] += value
        elif name[0] == "x":
            params = dict(t.split("=") for t in tokens if "=" in t)
            nodes = [t for t in tokens[1:] if "=" not in t]
            cell = nodes[-1]
            nodes = nodes[:-1]
            if "fet" in cell:
                kind = "p" if "pfet" in cell else "n"
                w = float(params["w"].rstrip("u")) * (1e-6 if params["w"].endswith("u") else 1)
                l = float(params["l"].rstrip("u")) * (1e-6 if params["l"].endswith("u") else 1)
                p = MOS[kind]
                drain, gate, source, _ = [local(n) for n in nodes[:4]]
                loads[gate]["gate"] += w * l * p["cox"] + 2 * w * p["cgo"]
                for node, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                    a = float(params.get(area, 0))
                    per = float(params.get(perimeter, 0))
                    if a:
                        junction = a * p["cj"] + max(per - w, 0) * p["cjsw"] + w * p["cjswg"]
                        loads[node]["junction"] += junction * derate(kind)
                    loads[node]["overlap"] += w * p["cgo"]
            elif cell.startswith("sky130_fd_sc_hd__"):
                cell_ports = subckts[cell][0] if cell in subckts else []
                for port, node in zip(cell_ports, nodes):
                    if (cell, port) in pins:
                        loads[local(node)]["pin"] += pins[(cell, port)]
            elif cell in subckts:
                child_ports = subckts[cell][0]
                mapping = {port: local(node) for port, node in zip(child_ports, nodes)}
                flatten(subckts, pins, cell, mapping, f"{prefix}{name}.", loads)


def net_loads(run):
    text = (run / "cells.spice").read_text() + "\n" + (run / "run.sp").read_text()
    subckts = parse_subckts(text)
    loads = defaultdict(lambda: defaultdict(float))
    flatten(subckts, liberty_pins(), "tk_macro_metered", {}, "xmac.", loads)
    return loads


# ------------------------------------------------------------------------------
# Swing from the waveforms
# ------------------------------------------------------------------------------

def read_waves(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    return names, data


def first_falls(t, v, level, count):
    below = v < level
    edges = np.where(~below[:-1] & below[1:])[0]
    return [t[i + 1] for i in edges[:count]]


MACRO_PORTS = {"sae": "sae_in"}
NET_GROUPS = [
    ("bit lines, 32", r"xmac\.blb?\d+$"), ("dl and dlb, 8", r"\.dlb?\d$"),
    ("amplifier latch and tail, 4", r"xsa\d\.(tail|midn|midp|outn|outp)$"),
    ("amplifier SR latch, 4", r"xsa\d\.(qi|qbi|sn1|sb1)$"), ("q0 to q3", r"^q\d$"),
    ("pre_n", r"\.pre_n$"), ("sae", r"xmac\.sae$"), ("sel_n0 to sel_n3", r"\.sel_n\d$"),
    ("colb0, colb1", r"\.colb\d$"), ("wl0", r"\.wl0$"),
    ("rst0, supn1_0, supn2_0", r"\.(rst0|supn1_0|supn2_0)$"),
    ("rst_rep, supn1_rep, supn2_rep", r"\.(rst_rep|supn1_rep|supn2_rep)$"),
    ("header drive go1, go2 (two)", r"\.xhd_(0|rep)\.go\d$"),
    ("p1d, selb_rep", r"\.(p1d|selb_rep)$"), ("hi0, selb0", r"\.(hi0|selb0)$"),
    ("ph2, ph2g0", r"\.(ph2|ph2g0)$"),
    ("wl_en latch nets, wlg, whi0, wled", r"\.(ph2b|s2low|wlset|wl_en|wlg|whi0|wled)$"),
    ("inputs from the sequencer", r"^(p1|pre_in|wle|col0|col1|col_en|sae|row0)$"),
]


def meter_of(net):
    if re.match(r"q\d$", net):
        return "vread"
    if net in TOP_NETS:
        return "vseq"
    if re.search(r"\.(bl|blb)\d+$|xrp\.|^q\d$", net):
        return "vread"
    if re.search(r"\.(det_lo|det_st)$", net):
        return "varray"
    if net.endswith(".vrep"):
        return "vreplica"
    return "vdrivers"


def crossings(t, v, level, t0, t1):
    mask = (t >= t0) & (t <= t1)
    above = v[mask] > level
    return int(np.sum(~above[:-1] & above[1:]))


def rising(t, v, t0, t1, gate):
    # sum of rises while the gate holds, so that charge moved between nets
    # (a dl share, a coupled bump) is not counted as supply charge
    mask = (t >= t0) & (t <= t1)
    dv = np.diff(v[mask]) * gate[mask][1:]
    return float(np.sum(dv[dv > 0]))


def swing(net, t, column, t0, t1, vdd):
    # bit lines and dl rise from the supply only while pre_n is low, the
    # amplifiers' inner nodes only while sae is low; logic nets swing rail to
    # rail once a rising crossing
    wave = column[f"v({net})"]
    if re.search(r"\.(bl|blb|dl|dlb)\d+$", net):
        return rising(t, wave, t0, t1, column["v(xmac.pre_n)"] < vdd / 2), "pre_n low"
    if re.search(r"xsa\d\.(tail|midn|midp|outn|outp)$", net):
        return rising(t, wave, t0, t1, column["v(xmac.sae)"] < vdd / 2), "sae low"
    count = crossings(t, wave, vdd / 2, t0, t1)
    return count * vdd, f"{count} x"


def table(out):
    names, data = read_waves(out / "budget.txt")
    t = data[:, 0]
    column = {}
    for index, name in enumerate(names[1:]):
        column.setdefault(name, data[:, index + 1])
    vdd = 1.8
    t0, t1 = first_falls(t, column["v(p1)"], vdd / 2, 2)
    loads = net_loads(out)
    mask = (t >= t0) & (t <= t1)

    print(f"evaluation {t0 * 1e9:.2f} to {t1 * 1e9:.2f} ns, the first and second falls of p1 as in meas_row.py\n")
    print("meters, fJ a bit")
    for name in names[1:]:
        if name.startswith("i("):
            # a block's own meter sees the supply's current, a group's the load's
            sign = 1 if ".vm_" in name else -1
            charge = sign * np.trapezoid(column[name][mask], t[mask])
            print(f"  {name:40s} {charge * vdd * 1e15 / CELLS:8.2f}")

    totals = defaultdict(float)
    energies = {}
    print("\nnets: C (fF), rising swing (V), fJ a bit = C x swing x 1.8 V / 16, C by part")
    for name in names[1:]:
        if not name.startswith("v(") or name in ("v(vdd)", "v(vdda_array)"):
            continue
        net = name[2:-1]
        parts = loads.get(net if net.startswith("xmac.") else "xmac." + MACRO_PORTS.get(net, net), {})
        c = sum(parts.values())
        rise, how = swing(net, t, column, t0, t1, vdd)
        block = meter_of(net)
        totals[block] += c * rise * vdd * 1e15 / CELLS
        energies[net] = c * rise * vdd * 1e15 / CELLS
        detail = " ".join(f"{k}={v * 1e15:.1f}" for k, v in sorted(parts.items()) if v)
        print(f"  {net:26s} C={c * 1e15:6.1f}  swing={rise:6.2f} ({how:9s}) "
              f"E={c * rise * vdd * 1e15 / CELLS:6.2f}   {detail}")
    print("\nnets by group, fJ a bit")
    for label, pattern in NET_GROUPS:
        chosen = [n for n in energies if re.search(pattern, n)]
        print(f"  {label:34s} {sum(energies[n] for n in chosen):7.2f}  ({len(chosen)} nets)")
    print("\nnets' sum by the meter that supplies them, fJ a bit")
    for block, energy in totals.items():
        print(f"  {block:10s} {energy:8.2f}")


if __name__ == "__main__":
    if sys.argv[1] in ("deck", "plain"):
        make_deck(Path(sys.argv[2]), Path(sys.argv[3]), sys.argv[1] == "deck")
    elif sys.argv[1] == "table":
        table(Path(sys.argv[2]))
