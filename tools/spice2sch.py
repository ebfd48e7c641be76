#!/usr/bin/env python3
"""Draw an xschem schematic of a leaf cell from a device list.

A drawing aid: it places each device of the list on a grid, puts a net label on every
terminal and writes the device's sizing reason as a text beside it, so that xschem
netlists the cell exactly as listed. The .sch it writes says that it was drawn so; the
device list under xschem/src/ is the source to edit, and `make schematics` redraws.

Device list (one item a line; '#' starts a comment line, ';' the reason of a device):
    .cell NAME                      subcircuit name
    .title TEXT                     a line of text at the top of the sheet
    .pin NAME in|out|inout          a port, in port order
    M<name> D G S B nmos|pmos w=.. l=.. [ng=..] [m=..] ; reason
    R<name> P M B w=.. l=.. [b=..] [m=..] ; reason      (rppd, body terminal B)
    C<name> P M VALUE [m=..] ; reason                   (ideal wire-load capacitor)
    K<name> P M w=.. l=.. [m=..] ; reason               (MIM capacitor, cap_cmim)
    V<name> P M VALUE ; reason                          (0 V sense source)
"""
import re
import sys
from pathlib import Path

MOS_SYM = {"nmos": "sg13g2_pr/sg13_lv_nmos.sym", "pmos": "sg13g2_pr/sg13_lv_pmos.sym"}
# terminal offsets of the kit's symbols (from the .sym files)
MOS_PINS = {"nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
            "pmos": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)}}
TWO_PINS = {"P": (0, -30), "M": (0, 30)}
PIN_SYM = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}

COLS = 4
DX, DY = 520, 200


def kv(tokens):
    out = {}
    for t in tokens:
        k, _, v = t.partition("=")
        out[k.lower()] = v
    return out


def parse(text):
    cell, titles, pins, devs = None, [], [], []
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        body, _, reason = line.partition(";")
        tok = body.split()
        key = tok[0]
        if key == ".cell":
            cell = tok[1]
        elif key == ".title":
            titles.append(body[len(".title"):].strip())
        elif key == ".pin":
            pins.append((tok[1], tok[2]))
        elif key[0] in "Mm":
            d, g, s, b, kind = tok[1:6]
            devs.append(("M", key, dict(D=d, G=g, S=s, B=b), kind, kv(tok[6:]), reason.strip()))
        elif key[0] in "Rr":
            p, m, b = tok[1:4]
            devs.append(("R", key, dict(P=p, M=m), b, kv(tok[4:]), reason.strip()))
        elif key[0] in "Kk":
            p, m = tok[1:3]
            devs.append(("K", key, dict(P=p, M=m), "cap_cmim", kv(tok[3:]), reason.strip()))
        elif key[0] in "CcVv":
            p, m, val = tok[1:4]
            devs.append((key[0].upper(), key, dict(P=p, M=m), val, kv(tok[4:]), reason.strip()))
        else:
            sys.exit(f"line {n}: cannot read '{raw}'")
    if not cell:
        sys.exit("no .cell line")
    nets = {n for d in devs for n in d[2].values()} | {p for p, _ in pins}
    seen = {}
    for n in sorted(nets):
        if n.lower() in seen:
            sys.exit(f"nets '{seen[n.lower()]}' and '{n}' differ only in case: SPICE takes them as one")
        seen[n.lower()] = n
    return cell, titles, pins, devs


def label(x, y, net, i):
    return f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{i} sig_type=std_logic lab={net}}}"


def draw(src):
    cell, titles, pins, devs = parse(Path(src).read_text())
    out = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    note = [f"{cell}: drawn by tools/spice2sch.py from {Path(src).as_posix()}; edit the device list and redraw."]
    for i, t in enumerate(note + titles):
        out.append(f"T {{{t}}} -200 {-260 - 30 * (len(titles) - i)} 0 0 0.4 0.4 {{}}")
    for i, (name, d) in enumerate(pins):
        out.append(f"C {{{PIN_SYM[d]}}} -200 {i * 40} 0 0 {{name=p{i + 1} lab={name}}}")
    nl = 0
    for i, (kind, name, nets, model, p, reason) in enumerate(devs):
        x = 200 + (i % COLS) * DX
        y = (i // COLS) * DY
        if kind == "M":
            w, l = p["w"], p["l"]
            ng, m = p.get("ng", "1"), p.get("m", "1")
            attrs = f"name={name} l={l} w={w} ng={ng} m={m} model=sg13_lv_{model} spiceprefix=X"
            out.append(f"C {{{MOS_SYM[model]}}} {x} {y} 0 0 {{{attrs}}}")
            pinmap = MOS_PINS[model]
        elif kind == "R":
            attrs = (f"name={name} w={p['w']} l={p['l']} model=rppd body={model} spiceprefix=X "
                     f"b={p.get('b', '0')} m={p.get('m', '1')}")
            out.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{{attrs}}}")
            pinmap = TWO_PINS
        elif kind == "K":
            attrs = f"name={name} w={p['w']} l={p['l']} model=cap_cmim spiceprefix=X m={p.get('m', '1')}"
            out.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{{attrs}}}")
            pinmap = TWO_PINS
        elif kind == "C":
            out.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} value={model} m={p.get('m', '1')}}}")
            pinmap = TWO_PINS
        else:
            out.append(f"C {{vsource.sym}} {x} {y} 0 0 {{name={name} value={model} savecurrent=false}}")
            pinmap = TWO_PINS
        for term, (dx, dy) in pinmap.items():
            nl += 1
            out.append(label(x + dx, y + dy, nets[term], nl))
        if reason:
            txt = reason.replace("{", "(").replace("}", ")")
            out.append(f"T {{{txt}}} {x + 110} {y - 20} 0 0 0.18 0.18 {{}}")
    return cell, "\n".join(out) + "\n"


if __name__ == "__main__":
    for src in sys.argv[1:]:
        cell, sch = draw(src)
        dst = Path("xschem") / f"{cell}.sch"
        dst.write_text(sch)
        print(f"{src} -> {dst}")
