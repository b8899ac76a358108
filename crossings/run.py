#!/usr/bin/env python3
"""The crossings run: each short transistor bench once at every crossing of the specification's
ranges that the locked corners do not hold. Not part of CI (make crossings).

Every run is `signoff sim CONFIG BENCH --corner C [--at ...] --samples 0 -j 1` into its own folder
build/crossings/<crossing>/<bench>, two at a time (-j N: N at a time). The figures and their status are copied from
the table that signoff leaves in each folder (spec/table.md, spec/values.csv); nothing is judged
here. A run that leaves no table, or a row with no value, is a failure: it is written down with
the tail of its log, and the script exits 1. A missed row is recorded, not a failure.
Writes doc/crossings.md.
"""
import concurrent.futures
import datetime
import pathlib
import re
import subprocess
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "crossings"
DOC = ROOT / "doc" / "crossings.md"
WORKERS = 2  # the default share of the machine: two simulations at a time, one ngspice thread each

# The short benches of signoff/kedgegain.toml that judge the transistors (no mismatch samples).
# Every bench here judges a row (headroom: headroom_margin); NO_ROW would name one that judges none.
BENCHES = ["gain", "thd", "bw", "noise", "loop", "startup", "headroom", "idd", "func", "bias", "pd", "wake",
           "psrr"]
NO_ROW = set()

# (folder, what it is, configuration, corner, --at)
CROSSINGS = [
    ("ss_hot", "ss, 70 C, 1.62 V, res/cap high", "signoff/kedgegain.toml", "ss_cold", "temp=70"),
    ("ff_cold", "ff, -10 C, 1.98 V, res/cap low", "signoff/kedgegain.toml", "ff_hot", "temp=-10"),
    ("ff_hot_lowvdd", "ff, 70 C, 1.62 V, res/cap low", "signoff/kedgegain.toml", "ff_hot", "vdd=1.62"),
    ("sf_hot", "sf, 70 C, 1.62 V, res/cap high", "signoff/kedgegain.toml", "sf_cold", "temp=70"),
    ("fs_cold", "fs, -10 C, 1.62 V, res/cap high", "signoff/kedgegain.toml", "fs_hot", "temp=-10"),
    ("ss_cold_rclow", "ss, -10 C, 1.62 V, res/cap LOW", "crossings/kedgegain.toml", "ss_cold_rclow", None),
    ("ff_hot_rchigh", "ff, 70 C, 1.98 V, res/cap HIGH", "crossings/kedgegain.toml", "ff_hot_rchigh", None),
]


def rows_of(config):
    """Each [[spec]] of a configuration and its includes, by the text signoff's table shows."""
    data = tomllib.loads((ROOT / config).read_text())
    rows = {}
    for inc in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        rows.update(rows_of(inc))
    for s in data.get("spec", []):
        rows[s.get("about", s["name"])] = s
    return rows


def run(job):
    cross, bench = job
    folder, _, config, corner, at = cross
    out = OUT / folder / bench
    cmd = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "-j", "1",
           "--out", str(out.relative_to(ROOT))] + (["--at", at] if at else [])
    t0 = time.monotonic()
    p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    log = p.stdout + p.stderr
    (OUT / folder).mkdir(parents=True, exist_ok=True)
    (OUT / folder / f"{bench}.log").write_text(" ".join(cmd) + "\n" + log)
    return job, p.returncode, log, time.monotonic() - t0


def cells(line):
    """A markdown table line's cells; a pipe escaped as \\| (in a row's text) does not split."""
    return [c.strip() for c in re.split(r"(?<!\\)\|", line.strip()[1:-1])]


def read_table(out):
    """Signoff's table rows (dicts by column) and the netlists signoff wrote for the run."""
    table = out / "spec" / "table.md"
    if not table.exists():
        return None, set()
    lines = [l for l in table.read_text().splitlines() if l.startswith("|")]
    head = cells(lines[0])
    rows = [dict(zip(head, cells(l))) for l in lines[2:]]
    netlists = {"extracted " + f.name[:-len(".spice")] if not f.name.endswith(".schematic.spice")
                else "schematic " + f.name[:-len(".schematic.spice")]
                for f in (out / "netlists").glob("*.spice")}
    return rows, netlists


def failure(bench, rc, rows):
    """Why a run counts as failed, or None."""
    if rows is None:
        return f"no spec/table.md (signoff exit {rc})"
    if bench in NO_ROW:
        return None if rc == 0 else f"signoff exit {rc}"
    if not rows:
        return f"signoff's table has no row (exit {rc})"
    bad = [r["Row"] for r in rows if not r["Worst"]]
    return f"no value for {len(bad)} row(s), status '{rows[0]['Status']}'" if bad else None


def tail(log, out, n=15):
    text = log.strip().splitlines()[-n:]
    for rl in sorted((out / "spec").glob("*/*/*.log")):
        text += [f"--- {rl.relative_to(ROOT)}"] + rl.read_text(errors="replace").strip().splitlines()[-n:]
    return "\n".join(text)


def main():
    workers = int(sys.argv[sys.argv.index("-j") + 1]) if "-j" in sys.argv else WORKERS
    t0 = time.monotonic()
    rev = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                         text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    started = datetime.datetime.now().strftime("%Y-%m-%d %H:%M")
    jobs = [(c, b) for c in CROSSINGS for b in BENCHES]
    results = {}
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        for job, rc, log, secs in pool.map(run, jobs):
            print(f"{job[0][0]:14s} {job[1]:9s} exit {rc}  {secs:6.1f} s", flush=True)
            results[job] = (rc, log, secs)
    wall = time.monotonic() - t0

    doc = [f"Generated by crossings/run.py (make crossings) on {started}, at commit {rev}"
           + (" with uncommitted changes" if dirty else "") + "; do not edit.",
           "",
           "# Crossings run",
           "",
           f"{len(jobs)} runs, {workers} at a time, {wall / 60:.1f} min wall.",
           "",
           "Each short transistor bench of signoff/kedgegain.toml ("
           + ", ".join(BENCHES) + ") once at each crossing of the specification's ranges "
           "(1.62 to 1.98 V, -10 to 70 C, res/cap low or high) that the locked corners do not "
           "hold, with `signoff sim ... --samples 0`. Rows, figures, limits and status are copied "
           "from the table signoff left in each run folder (build/crossings/CROSSING/BENCH/spec/). "
           "The netlists simulated are those signoff wrote into each run folder (netlists/), "
           "listed under Summary: a block's file NAME.spice is its extracted layout, "
           "NAME.schematic.spice its schematic. Rows that the specification binds at fewer "
           "corners are run here anyway and marked.",
           ""]
    misses, failures, netlists = {}, [], set()
    for cross in CROSSINGS:
        folder, what, config, corner, at = cross
        spec = rows_of(config)
        doc += [f"## {folder}: {what}", "",
                f"`signoff sim {config} BENCH --corner {corner}" + (f" --at {at}" if at else "")
                + f" --samples 0 --out build/crossings/{folder}/BENCH`", "",
                "| Row | Figure | Limit | Worst | Unit | Status |", "|---|---|---|---|---|---|"]
        notes = []
        for bench in BENCHES:
            rc, log, _ = results[(cross, bench)]
            out = OUT / folder / bench
            rows, nl = read_table(out)
            netlists |= nl
            why = failure(bench, rc, rows)
            if why:
                failures.append((folder, bench, why, tail(log, out)))
                doc.append(f"| {bench} (run failed) | | | | | FAILED: {why} |")
                continue
            if bench in NO_ROW:
                printed = [l.split(": ", 1)[1] for l in log.splitlines() if l.startswith(bench + " ")]
                notes.append(f"- {bench} (judged by no row) printed: " + "; ".join(printed))
            for r in rows:
                s = spec.get(r["Row"].replace("\\|", "|"), {})
                name = s.get("name", r["Row"])
                if "corners" in s:
                    name += f" (specified at {', '.join(s['corners'])} only)"
                doc.append(f"| {name} | {s.get('figure', '')} | {r['Limit']} | {r['Worst']} | "
                           f"{r['Unit']} | {r['Status']} |")
                if r["Status"].startswith("missed"):
                    side = "corners" in s or "stretch" in r["Status"]
                    misses.setdefault((side, s.get("name", r["Row"]), r["Limit"], r["Unit"]),
                                      []).append(f"{folder} {r['Worst']}")
        doc += [""] + notes + ([""] if notes else [])

    doc += ["## Summary", "",
            f"Netlists in the run folders: {', '.join(sorted(netlists)) or 'none (a failure)'}.", ""]
    if not misses:
        doc += ["No row missed at a crossing.", ""]
    for side, title in ((False, "Binding rows missed at a crossing"),
                        (True, "Also missed: stretch rows, and rows the specification binds at "
                               "fewer corners (run here anyway)")):
        found = [(k, v) for k, v in misses.items() if k[0] == side]
        if found:
            doc += [f"{title} (worst figure at each crossing):", ""]
            doc += [f"- {name} ({limit} {unit}): " + ", ".join(where)
                    for (_, name, limit, unit), where in found] + [""]
    if failures:
        doc += ["Runs that failed (no table or no value; counted as failures, not as passes):", ""]
        for folder, bench, why, text in failures:
            doc += [f"### {folder} / {bench}: {why}", "", "```", text, "```", ""]
    else:
        doc += ["Every run left its table.", ""]
    DOC.write_text("\n".join(doc))
    print(f"wrote {DOC.relative_to(ROOT)}: {sum(map(len, misses.values()))} miss(es) of a row, "
          f"{len(failures)} run(s) failed, {wall:.0f} s wall")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
