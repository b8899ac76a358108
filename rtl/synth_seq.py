"""Synthesise the test sequencer (rtl/kedgegain_seq.sv) with yosys onto sky130_fd_sc_hd and
write it as a transistor-level SPICE subcircuit, kg_seq, for the test-pass bench.

    python3 rtl/synth_seq.py [-o circuit/kg_seq.spice]

yosys (read_slang, synth, dfflibmap and abc against the kit's typical Liberty, tt 25 C 1.80 V)
maps the RTL; the cells the kit keeps out of a digital flow (lpflow_*, probe*) are excluded,
and every cell used must have a .subckt in the kit's SPICE library. The netlist is read from
yosys's JSON and each cell becomes one X line in the port order of that .subckt, with VPWR and
VPB on VDD, VGND and VNB on VSS: the cell's transistors come from the kit's library, which the
bench includes. The output is the same text on every run of the same yosys and kit; it starts
with a comment naming this generator. Exit status 1 with a message on any failure (yosys
error, a constant or undriven net, a cell with no SPICE, a pin that does not match).
"""

from __future__ import annotations

import argparse
import json
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = "rtl/kedgegain_seq.sv"
TOP = "kedgegain_seq"
SUBCKT = "kg_seq"
LIB_REL = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
SPICE_REL = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
DONT_USE = ("*lpflow*", "*probe*")          # power-domain and probe cells: not for this logic
# the subcircuit's ports, in order: supplies, inputs, outputs (buses split, MSB first)
PORTS = ["VDD", "VSS", "TCK", "RST_N", "TEST", "GAIN2", "GAIN1", "GAIN0",
         "G2", "G1", "G0", "TSEL", "STROBE"]
SUPPLY = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
# outputs that may stay unconnected (a tie cell's unused side): an own node nc_<X>_<pin>
OPEN_OK = {("sky130_fd_sc_hd__conb_1", "HI"), ("sky130_fd_sc_hd__conb_1", "LO")}


class SynthError(RuntimeError):
    pass


def kit_subckts(path: str) -> dict[str, list[str]]:
    """Port order of every .subckt in the kit's SPICE library (continuation lines joined)."""
    ports: dict[str, list[str]] = {}
    with open(path) as f:
        lines = f.read().splitlines()
    i = 0
    while i < len(lines):
        line = lines[i]
        if line.lower().startswith(".subckt"):
            words = line.split()
            while i + 1 < len(lines) and lines[i + 1].startswith("+"):
                i += 1
                words += lines[i][1:].split()
            ports[words[1]] = words[2:]
        i += 1
    return ports


def run_yosys(pdk_root: str, workdir: str) -> dict:
    lib = os.path.join(pdk_root, LIB_REL)
    if not os.path.isfile(lib):
        raise SynthError(f"no Liberty at {lib}")
    dont = " ".join(f"-dont_use {p}" for p in DONT_USE)
    out_json = os.path.join(workdir, "kg_seq.json")
    script = "\n".join([
        f"read_liberty -lib {lib}",
        f"read_slang {os.path.join(ROOT, RTL)}",
        f"synth -top {TOP} -flatten",
        f"dfflibmap -liberty {lib} {dont}",
        f"abc -liberty {lib} {dont}",
        # constants (the pass flip-flop's D is 1) from one tie cell
        "hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO",
        "opt_clean -purge",
        "check -assert -noinit",
        f"write_json {out_json}",
    ]) + "\n"
    ys = os.path.join(workdir, "synth.ys")
    with open(ys, "w") as f:
        f.write(script)
    log = os.path.join(workdir, "yosys.log")
    with open(log, "w") as f:
        r = subprocess.run(["yosys", "-q", "-s", ys], stdout=f, stderr=subprocess.STDOUT,
                           cwd=workdir)
    if r.returncode != 0:
        with open(log) as f:
            tail = f.read()[-3000:]
        raise SynthError(f"yosys failed (status {r.returncode}):\n{tail}")
    with open(out_json) as f:
        return json.load(f)


def spice_name(name: str) -> str:
    """A yosys net name as a SPICE node: '\\cnt_q[1]' -> cnt_q_1."""
    name = name.lstrip("\\")
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return name


def convert(design: dict, subckts: dict[str, list[str]]) -> tuple[list[str], dict[str, int]]:
    mod = design["modules"].get(TOP)
    if mod is None:
        raise SynthError(f"yosys wrote no module {TOP}")
    # node name of each bit: ports first, then public nets, then n<bit>
    node: dict[int, str] = {}
    for pname, p in mod["ports"].items():
        bits = p["bits"]
        for k, b in enumerate(bits):
            if not isinstance(b, int):
                raise SynthError(f"port {pname} bit {k} is the constant {b!r}")
            # bus bits MSB first in the name: GAIN[2] -> GAIN2
            nm = pname if len(bits) == 1 else f"{pname}{k}"
            if b in node:
                raise SynthError(f"ports {node[b]} and {nm} are one net; a buffer is needed")
            node[b] = nm
    wanted = set(PORTS[2:])
    if set(node.values()) != wanted:
        raise SynthError(f"ports {sorted(node.values())} differ from {sorted(wanted)}")
    for nname in sorted(mod["netnames"]):
        net = mod["netnames"][nname]
        if net.get("hide_name"):
            continue
        bits = net["bits"]
        for k, b in enumerate(bits):
            if isinstance(b, int) and b not in node:
                node[b] = spice_name(nname if len(bits) == 1 else f"{nname}[{k}]")
    used_names = set(node.values())
    if len(used_names) != len(node):
        raise SynthError("two nets map to one node name")

    def net_of(b) -> str:
        if not isinstance(b, int):
            raise SynthError(f"a cell pin is tied to the constant {b!r}: no tie cell is mapped")
        if b not in node:
            node[b] = f"n{b}"
        return node[b]

    lines: list[str] = []
    count: dict[str, int] = {}
    driven: set[str] = set()
    for k, (cname, cell) in enumerate(mod["cells"].items(), start=1):
        ctype = cell["type"]
        if ctype.startswith("$"):
            raise SynthError(f"cell {cname} is unmapped ({ctype})")
        if ctype not in subckts:
            raise SynthError(f"cell {ctype} has no .subckt in the kit's SPICE")
        conns = cell["connections"]
        dirs = cell.get("port_directions", {})
        pins = subckts[ctype]
        logic_pins = [p for p in pins if p not in SUPPLY]
        missing = {p for p in logic_pins if p not in conns}
        if set(conns) - set(logic_pins) or any((ctype, p) not in OPEN_OK for p in missing):
            raise SynthError(f"{ctype}: yosys pins {sorted(conns)} differ from the SPICE "
                             f"pins {sorted(logic_pins)}")
        words = [f"X{k}"]
        for p in pins:
            if p in SUPPLY:
                words.append(SUPPLY[p])
                continue
            if p in missing:
                words.append(f"nc_X{k}_{p}")
                continue
            bits = conns[p]
            if len(bits) != 1:
                raise SynthError(f"{cname}.{p}: {len(bits)} bits")
            n = net_of(bits[0])
            if dirs.get(p) == "output":
                if n in driven:
                    raise SynthError(f"net {n} has two drivers")
                driven.add(n)
            words.append(n)
        words.append(ctype)
        lines.append(" ".join(words))
        count[ctype] = count.get(ctype, 0) + 1
    for out in ("G2", "G1", "G0", "TSEL", "STROBE"):
        if out not in driven:
            raise SynthError(f"output {out} is not driven by a cell")
    return lines, count


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("-o", "--out", default=os.path.join(ROOT, "circuit", "kg_seq.spice"))
    args = ap.parse_args(argv)
    try:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise SynthError("PDK_ROOT is not set")
        spice = os.path.join(pdk_root, SPICE_REL)
        if not os.path.isfile(spice):
            raise SynthError(f"no standard-cell SPICE at {spice}")
        subckts = kit_subckts(spice)
        with tempfile.TemporaryDirectory(prefix="synth_seq_") as tmp:
            design = run_yosys(pdk_root, tmp)
        lines, count = convert(design, subckts)
    except (SynthError, OSError, KeyError, ValueError) as exc:
        print(f"synth_seq: error: {exc}", file=sys.stderr)
        return 1
    total = sum(count.values())
    head = [
        f"* kg_seq: the test sequencer ({RTL}), generated by rtl/synth_seq.py; do not edit.",
        "* yosys (read_slang, synth, dfflibmap, abc) onto sky130_fd_sc_hd, typical Liberty",
        f"* ({os.path.basename(LIB_REL)}), without the cells {', '.join(DONT_USE)}.",
        "* Each X line is one standard cell in the port order of its .subckt in the kit's",
        f"* $PDK_ROOT/{SPICE_REL}, which the bench includes",
        "* (the cells' transistors); VPWR and VPB on VDD, VGND and VNB on VSS.",
        "* Ports: VDD VSS | TCK RST_N TEST GAIN2 GAIN1 GAIN0 (in) | G2 G1 G0 TSEL STROBE (out)",
        f"* {total} cells: " + ", ".join(f"{n} {c.replace('sky130_fd_sc_hd__', '')}"
                                          for c, n in sorted(count.items())),
        f".subckt {SUBCKT} " + " ".join(PORTS),
    ]
    text = "\n".join(head + lines + [f".ends {SUBCKT}", ""])
    out_dir = os.path.dirname(os.path.abspath(args.out))
    os.makedirs(out_dir, exist_ok=True)
    with open(args.out, "w") as f:
        f.write(text)
    print(f"synth_seq: {args.out}: {total} cells", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
