"""gm/ID tables of the SKY130 devices kedgegain is sized with.

    python3 -m kedgegain.gmid          (from the repository root; `make gmid`)

One ngspice deck per device and corner is written into build/gmid/, run with one thread
(`set num_threads=1`) in a pool of at most six ngspice processes, and read back from its
ASCII raw file. Each deck holds one instance of width W_REF per (L, V_SB, V_DS) and sweeps
the shared gate source, so a table is one DC sweep:

    VGS   (nV,)   gate-source voltage, V
    VDS   (nD,)   drain-source voltage, V
    VSB   (nB,)   source-bulk voltage, V (reverse body bias positive)
    L     (nL,)   drawn length, um
    ID, gm, gds, gmbs, cgg   (nL, nB, nD, nV)   per um of width: A/um, S/um, F/um
    vth, vdsat               (nL, nB, nD, nV)   V, as ngspice reports them

A p-channel table is stored in magnitudes (VGS is V_SG, VDS is V_SD, VSB is V_BS, ID the
current out of the drain), the convention ngspice's BSIM4 already uses for vth and vdsat.
cgg is the whole gate capacitance: the intrinsic cgg plus the overlaps cgso, cgdo and cgbo,
so fT = gm / (2 pi cgg).

lookup() interpolates a table: linear in VGS, VDS and VSB, in log L, and in the logarithm of
the currents and conductances, so weak inversion is followed exponentially. Per-W scaling is
exact only near W_REF: narrow devices (W under about 3 um) sit in other model bins, which is
why the headroom table (kedgegain.headroom) simulates its sizes directly.

A failed ngspice run, a missing or truncated raw file, or a non-finite value raises: no table
is written unless every deck ran and parsed.
"""

import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "gmid"
MAX_JOBS = 6            # ngspice processes at once (the machine is shared)
RUN_TIMEOUT = 600.0     # s, one deck

W_REF = 10.0            # um: in the widest bin of every flavour (W >= 7 um), one finger
VDS_GRID = (0.1, 0.3, 0.9)          # triode edge, the headroom point, mid-supply
VSB_GRID = (0.0, 0.35, 0.7, 1.3)    # bulk at source, and the switch tap levels
VGS_STEP = 0.025

# Lengths per flavour, inside the kit's bins (model_bins()); the native's model ends at
# L = 0.908 um, pfet_01v8_lvt starts at 0.35 um.
DEVICES = {
    "nfet_01v8":     {"pol": "n", "L": (0.15, 0.5, 1.0, 2.0, 4.0, 10.0), "vgs": (0.0, 2.0)},
    "pfet_01v8":     {"pol": "p", "L": (0.15, 0.5, 1.0, 2.0, 4.0, 10.0), "vgs": (0.0, 2.0)},
    "nfet_01v8_lvt": {"pol": "n", "L": (0.15, 0.5, 1.0, 2.0, 4.0, 10.0), "vgs": (0.0, 2.0)},
    "pfet_01v8_lvt": {"pol": "p", "L": (0.35, 1.0, 2.0, 4.0, 8.0), "vgs": (0.0, 2.0)},
    "nfet_03v3_nvt": {"pol": "n", "L": (0.5, 0.7, 0.9), "vgs": (-0.5, 2.0)},
}

# Process library and temperature: both ends of -10..70 C at every library, tt also at 27 C.
CORNERS = {"tt_27": ("tt", 27.0)}
for _p in ("tt", "ss", "ff", "sf", "fs"):
    CORNERS[f"{_p}_m10"] = (_p, -10.0)
    CORNERS[f"{_p}_70"] = (_p, 70.0)

OP_PARAMS = ("gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgso", "cgdo", "cgbo")
QUANTITIES = ("ID", "gm", "gds", "gmbs", "vth", "vdsat", "cgg")
LOG_QUANTITIES = ("ID", "gm", "gds", "gmbs", "cgg")


class SimulationError(RuntimeError):
    """An ngspice run failed or its output could not be read."""


# ----------------------------------------------------------------------------- the kit

def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    return pathlib.Path(root)


def model_lib():
    lib = pdk_root() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not lib.is_file():
        raise SimulationError(f"no model library at {lib}")
    return lib


def full_name(device):
    return device if device.startswith("sky130_fd_pr__") else "sky130_fd_pr__" + device


def short_name(device):
    return device.replace("sky130_fd_pr__", "")


def probe(instance, device, param):
    """ngspice vector of an operating-point parameter of a kit transistor.

    Each kit device is a subcircuit holding one BSIM4 instance M<full name>, so instance
    x1 of nfet_01v8 is read as @m.x1.msky130_fd_pr__nfet_01v8[gm].
    """
    return f"@m.{instance.lower()}.m{full_name(device)}[{param}]"


def diffusion(w):
    """ad, as, pd, ps, nrd, nrs of a one-finger device: 0.29 um source/drain extension
    (contacted diffusion at minimum rules), nrd = nrs = 0.14/W (the kit's own default)."""
    a = 0.29 * w
    p = 2.0 * (w + 0.29)
    n = 0.14 / w
    return f"ad={a:.6g} as={a:.6g} pd={p:.6g} ps={p:.6g} nrd={n:.6g} nrs={n:.6g}"


_BINS = {}


def model_bins(device):
    """Model bins of a kit device as (Lmin, Lmax, Wmin, Wmax) in um, read from the kit.

    ngspice picks the bin with Lmin <= L < Lmax and Wmin <= W < Wmax; a size in no bin
    stops the run with 'could not find a valid modelname'.
    """
    name = full_name(device)
    if name in _BINS:
        return _BINS[name]
    path = model_lib().parent / "continuous" / "models_fet.spice"
    text = path.read_text()
    sub = re.search(r"^\.subckt\s+" + re.escape(name) + r"\s.*?^\.ends", text, re.S | re.M)
    if not sub:
        raise SimulationError(f"{name} not found in {path}")
    inst = re.search(r"^M" + re.escape(name) + r"\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)",
                     sub.group(0), re.M)
    if not inst:
        raise SimulationError(f"no transistor line in subcircuit {name}")
    model = inst.group(1)
    bins = []
    for m in re.finditer(r"^\.model\s+" + re.escape(model) + r"\.\d+\s+[np]mos(.*?)(?=^\.model|^\.ends|\Z)",
                         sub.group(0), re.S | re.M | re.I):
        vals = {}
        for key in ("lmin", "lmax", "wmin", "wmax"):
            v = re.search(r"\b" + key + r"\s*=\s*([-+\d.eE]+)", m.group(1))
            if not v:
                raise SimulationError(f"{model}: bin without {key}")
            vals[key] = float(v.group(1)) * 1e6   # the file is in metres (scale = 1u)
        bins.append((vals["lmin"], vals["lmax"], vals["wmin"], vals["wmax"]))
    if not bins:
        raise SimulationError(f"no bins for model {model} of {name}")
    _BINS[name] = sorted(bins)
    return _BINS[name]


def has_bin(device, w, l):
    eps = 1e-9
    return any(l >= l0 - eps and l < l1 - eps and w >= w0 - eps and w < w1 - eps
               for l0, l1, w0, w1 in model_bins(device))


def length_range(device, w=W_REF):
    """(Lmin, Lmax) in um over the bins that hold width w."""
    bins = [b for b in model_bins(device) if b[2] <= w < b[3]]
    return min(b[0] for b in bins), max(b[1] for b in bins)


# ----------------------------------------------------------------------------- ngspice

def read_raw_ascii(path):
    """Variables and values of a one-plot ASCII raw file; refuses a short or garbled one."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no raw file")
    text = path.read_text()
    head, sep, body = text.partition("\nValues:\n")
    if not sep:
        raise SimulationError(f"{path}: no Values section")
    nvar = re.search(r"^No\. Variables:\s*(\d+)", head, re.M)
    npts = re.search(r"^No\. Points:\s*(\d+)", head, re.M)
    flags = re.search(r"^Flags:\s*(\S+)", head, re.M)
    if not (nvar and npts and flags) or flags.group(1) != "real":
        raise SimulationError(f"{path}: header not understood")
    nvar, npts = int(nvar.group(1)), int(npts.group(1))
    var_text = head.split("\nVariables:\n", 1)
    if len(var_text) != 2:
        raise SimulationError(f"{path}: no Variables section")
    names = []
    for line in var_text[1].strip("\n").split("\n"):
        parts = line.split()
        if len(parts) < 3 or parts[0] != str(len(names)):
            raise SimulationError(f"{path}: bad variable line {line!r}")
        name = parts[1].lower()
        if name.startswith("v(@") and name.endswith(")"):
            name = name[2:-1]
        names.append(name)
    if len(names) != nvar:
        raise SimulationError(f"{path}: {len(names)} variables, header says {nvar}")
    tokens = body.split()
    if len(tokens) != npts * (nvar + 1):
        raise SimulationError(f"{path}: {len(tokens)} values, expected {npts * (nvar + 1)}")
    try:
        arr = np.array(tokens, dtype=float).reshape(npts, nvar + 1)
    except ValueError as exc:
        raise SimulationError(f"{path}: {exc}") from None
    if not np.array_equal(arr[:, 0], np.arange(npts)):
        raise SimulationError(f"{path}: point indices out of order")
    vals = arr[:, 1:]
    if not np.all(np.isfinite(vals)):
        raise SimulationError(f"{path}: NaN or Inf in the results")
    return {n: vals[:, i] for i, n in enumerate(names)}


_FAILURE = re.compile(r"^\s*error\b|could not find a valid modelname|simulation interrupted|"
                      r"iteration limit|timestep too small|singular matrix|"
                      r"operating point could not", re.I | re.M)


def run_ngspice(deck, raw):
    """Run one deck in batch mode (no .spiceinit), keep its log; raise on any failure."""
    deck, raw = pathlib.Path(deck), pathlib.Path(raw)
    if raw.exists():
        raw.unlink()
    try:
        proc = subprocess.run(["ngspice", "-b", "-n", deck.name], cwd=deck.parent,
                              capture_output=True, text=True, timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck}: ngspice ran over {RUN_TIMEOUT:.0f} s") from None
    log = proc.stdout + proc.stderr
    deck.with_suffix(".log").write_text(log)
    bad = _FAILURE.search(log)
    if proc.returncode != 0 or bad:
        why = bad.group(0).strip() if bad else f"exit status {proc.returncode}"
        raise SimulationError(f"{deck}: ngspice failed ({why}); see {deck.with_suffix('.log')}")
    return read_raw_ascii(raw)


def run_decks(decks, jobs=MAX_JOBS):
    """Run (deck, raw) pairs, at most `jobs` (<= 6) ngspice processes at once, in order."""
    jobs = max(1, min(int(jobs), MAX_JOBS))
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_ngspice, d, r) for d, r in decks]
        try:
            return [f.result() for f in futures]
        except BaseException:
            for f in futures:
                f.cancel()
            raise


def deck_header(title, corner):
    process, temp = CORNERS[corner]
    return [f"* {title}",
            f"* corner {corner}: library {process}, {temp:g} C",
            f".lib {model_lib()} {process}",
            f".temp {temp:g}",
            ""]


# ----------------------------------------------------------------------------- sweeps

def _inst(il, ib, idd):
    return f"xm_l{il}_b{ib}_d{idd}"


def sweep_deck(device, corner, raw_name):
    """Deck text: one W_REF device per (L, VSB, VDS), the gate swept over the VGS grid."""
    spec = DEVICES[device]
    s = 1.0 if spec["pol"] == "n" else -1.0
    v0, v1 = spec["vgs"]
    lines = deck_header(f"gm/ID sweep of {full_name(device)}, W = {W_REF:g} um", corner)
    lines.append(f"vg g 0 {s * v0:g}")
    for ib, vsb in enumerate(VSB_GRID):
        lines.append(f"vb{ib} b{ib} 0 {-s * vsb:g}")
    saves = []
    for il, l in enumerate(spec["L"]):
        for ib in range(len(VSB_GRID)):
            for idd, vds in enumerate(VDS_GRID):
                x = _inst(il, ib, idd)
                lines.append(f"vd_l{il}_b{ib}_d{idd} d_l{il}_b{ib}_d{idd} 0 {s * vds:g}")
                lines.append(f"{x} d_l{il}_b{ib}_d{idd} g 0 b{ib} {full_name(device)} "
                             f"w={W_REF:g} l={l:g} {diffusion(W_REF)}")
                saves.append(f"i(vd_l{il}_b{ib}_d{idd})")
                saves += [probe(x, device, p) for p in OP_PARAMS]
    lines.append("")
    for i in range(0, len(saves), 4):
        lines.append(".save " + " ".join(saves[i:i + 4]))
    lines += ["",
              ".control",
              "set num_threads=1",
              "set filetype=ascii",
              f"dc vg {s * v0:g} {s * v1:g} {s * VGS_STEP:g}",
              f"write {raw_name}",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


def vgs_grid(device):
    v0, v1 = DEVICES[device]["vgs"]
    n = int(round((v1 - v0) / VGS_STEP)) + 1
    return np.round(v0 + VGS_STEP * np.arange(n), 6)


def sweep_to_table(device, corner, vec):
    spec = DEVICES[device]
    s = 1.0 if spec["pol"] == "n" else -1.0
    vgs = vgs_grid(device)
    sweep = s * vec["v(v-sweep)"]
    if sweep.shape != vgs.shape or np.max(np.abs(sweep - vgs)) > 1e-6:
        raise SimulationError(f"{device} {corner}: sweep points differ from the VGS grid")
    shape = (len(spec["L"]), len(VSB_GRID), len(VDS_GRID), len(vgs))
    out = {q: np.empty(shape) for q in QUANTITIES}
    for il in range(shape[0]):
        for ib in range(shape[1]):
            for idd in range(shape[2]):
                x = _inst(il, ib, idd)

                def get(name):
                    if name not in vec:
                        raise SimulationError(f"{device} {corner}: {name} missing from the raw file")
                    return vec[name]

                p = {k: get(probe(x, device, k)) for k in OP_PARAMS}
                cur = -s * get(f"i(vd_l{il}_b{ib}_d{idd})")   # current into the drain (n)
                out["ID"][il, ib, idd] = cur / W_REF
                out["gm"][il, ib, idd] = p["gm"] / W_REF
                out["gds"][il, ib, idd] = p["gds"] / W_REF
                out["gmbs"][il, ib, idd] = p["gmbs"] / W_REF
                out["cgg"][il, ib, idd] = (p["cgg"] + p["cgso"] + p["cgdo"] + p["cgbo"]) / W_REF
                out["vth"][il, ib, idd] = p["vth"]
                out["vdsat"][il, ib, idd] = p["vdsat"]
    process, temp = CORNERS[corner]
    return dict(out, VGS=vgs, VDS=np.array(VDS_GRID), VSB=np.array(VSB_GRID),
                L=np.array(spec["L"], dtype=float), W_ref=np.array(W_REF),
                device=np.array(full_name(device)), corner=np.array(corner),
                process=np.array(process), temp=np.array(temp),
                polarity=np.array(spec["pol"]),
                units=np.array("V, um; ID A/um, gm gds gmbs S/um, cgg F/um; p-channel in magnitudes"))


def table_path(device, corner):
    return BUILD / f"{short_name(device)}_{corner}.npz"


def build_tables(jobs=MAX_JOBS):
    """Write and run every sweep deck, then save every table; nothing is saved on a failure."""
    BUILD.mkdir(parents=True, exist_ok=True)
    for device, spec in DEVICES.items():
        for l in spec["L"]:
            if not has_bin(device, W_REF, l):
                raise SimulationError(f"{device}: no model bin for W = {W_REF:g}, L = {l:g} um")
    jobs_list = []
    for device in DEVICES:
        for corner in CORNERS:
            stem = f"{device}_{corner}"
            deck = BUILD / f"{stem}.spice"
            deck.write_text(sweep_deck(device, corner, f"{stem}.raw"))
            jobs_list.append((device, corner, deck, BUILD / f"{stem}.raw"))
    results = run_decks([(d, r) for _, _, d, r in jobs_list], jobs)
    tables = [(dev, cor, sweep_to_table(dev, cor, vec))
              for (dev, cor, _, _), vec in zip(jobs_list, results)]
    for dev, cor, tab in tables:
        path = table_path(dev, cor)
        tmp = path.with_name(path.stem + ".tmp.npz")
        np.savez(tmp, **tab)
        os.replace(tmp, path)
    for _, _, _, raw in jobs_list:
        raw.unlink()                     # raw sweeps are large; the tables hold them
    return [table_path(d, c) for d, c, _ in tables]


# ----------------------------------------------------------------------------- look-up

_TABLES = {}


def load(device, corner):
    key = (short_name(device), corner)
    if key not in _TABLES:
        path = table_path(*key)
        if not path.is_file():
            raise FileNotFoundError(f"{path} missing: run python3 -m kedgegain.gmid first")
        with np.load(path) as z:
            _TABLES[key] = {k: z[k] for k in z.files}
    return _TABLES[key]


def _axis(grid, x, name, log=False):
    """Index pair and weight of x on a grid (linear or log), refusing extrapolation."""
    g = np.log(grid) if log else np.asarray(grid, dtype=float)
    xv = np.log(x) if log else float(x)
    tol = 1e-9
    if xv < g[0] - tol or xv > g[-1] + tol:
        raise ValueError(f"{name} = {x:g} outside the table ({grid[0]:g} .. {grid[-1]:g})")
    if len(g) == 1:
        return 0, 0, 0.0
    i = int(np.clip(np.searchsorted(g, xv) - 1, 0, len(g) - 2))
    w = float(np.clip((xv - g[i]) / (g[i + 1] - g[i]), 0.0, 1.0))
    return i, i + 1, w


def _curves(tab, L, VDS, VSB):
    """Every quantity as a function of VGS at (L, VSB, VDS), per unit W."""
    axes = [_axis(tab["L"], L, "L", log=True), _axis(tab["VSB"], VSB, "VSB"),
            _axis(tab["VDS"], VDS, "VDS")]
    out = {}
    for q in QUANTITIES:
        data = tab[q]
        use_log = q in LOG_QUANTITIES
        acc = 0.0
        for cl, wl in ((axes[0][0], 1 - axes[0][2]), (axes[0][1], axes[0][2])):
            for cb, wb in ((axes[1][0], 1 - axes[1][2]), (axes[1][1], axes[1][2])):
                for cd, wd in ((axes[2][0], 1 - axes[2][2]), (axes[2][1], axes[2][2])):
                    w = wl * wb * wd
                    if w == 0.0:
                        continue
                    y = data[cl, cb, cd]
                    if use_log:
                        y = np.log(np.maximum(np.abs(y), 1e-30))
                    acc = acc + w * y
        out[q] = np.exp(acc) if use_log else acc
    return out


def _derived(c, name):
    if name in c:
        return c[name]
    if name == "ID/W":
        return c["ID"]
    if name == "gm/ID":
        return c["gm"] / c["ID"]
    if name == "gm/gds":
        return c["gm"] / c["gds"]
    if name == "fT":
        return c["gm"] / (2 * np.pi * c["cgg"])
    raise ValueError(f"unknown quantity {name!r}")


def _gmid_branch(vgs, gmid):
    """VGS and gm/ID on the branch where gm/ID falls with VGS (above its weak-inversion peak)."""
    k = int(np.argmax(gmid))
    return vgs[k:][::-1], gmid[k:][::-1]


def lookup(device, corner, L, quantity, VGS=None, VDS=0.3, VSB=0.0, gm_id=None):
    """Interpolate one quantity of a device at a corner.

    quantity: ID/W (A/um), gm/ID (1/V), gm/gds, fT (Hz), or a stored array (ID, gm, gds,
    gmbs, cgg per um of W; vth, vdsat in V); or VGS, with gm_id given.
    The bias is VGS (V), or gm_id (1/V, on the strong-inversion side of the gm/ID peak);
    VDS and VSB in V; p-channel values are magnitudes. VGS may be an array.
    """
    if (VGS is None) == (gm_id is None):
        raise ValueError("give exactly one of VGS and gm_id")
    tab = load(device, corner)
    c = _curves(tab, L, VDS, VSB)
    vgs = tab["VGS"]
    if gm_id is not None:
        xs, ys = _gmid_branch(vgs, c["gm"] / c["ID"])
        if not ys[0] <= gm_id <= ys[-1]:
            raise ValueError(f"gm/ID = {gm_id:g} outside {ys[0]:.3g} .. {ys[-1]:.3g} here")
        VGS = float(np.interp(gm_id, ys, xs))
        if quantity == "VGS":
            return VGS
    if quantity == "VGS":
        return np.asarray(VGS, dtype=float)
    v = np.asarray(VGS, dtype=float)
    if np.any(v < vgs[0] - 1e-9) or np.any(v > vgs[-1] + 1e-9):
        raise ValueError(f"VGS outside the table ({vgs[0]:g} .. {vgs[-1]:g})")
    y = _derived(c, quantity)
    if np.all(y > 0):
        r = np.exp(np.interp(v, vgs, np.log(y)))
    else:
        r = np.interp(v, vgs, y)
    return float(r) if r.ndim == 0 else r


def vgs_at(device, corner, W, L, ID, VDS, VSB=0.0):
    """|VGS| that carries |ID| (A) in a W/L (um) device at |VDS|, |VSB|; W scales W_REF."""
    tab = load(device, corner)
    c = _curves(tab, L, VDS, VSB)
    idw = c["ID"]
    target = abs(ID) / W
    # ID rises with VGS; take the rising tail (junction leakage can flatten its foot)
    y = np.log(idw)
    flat = np.nonzero(np.diff(y) <= 0)[0]
    k = int(flat[-1]) + 1 if flat.size else 0
    x, y = tab["VGS"][k:], y[k:]
    lt = np.log(target)
    if not y[0] <= lt <= y[-1]:
        raise ValueError(f"ID/W = {target:g} A/um outside the table at this bias")
    return float(np.interp(lt, y, x))


# ----------------------------------------------------------------------------- main

def main(argv=None):
    t0 = time.monotonic()
    try:
        paths = build_tables()
    except (SimulationError, OSError) as exc:
        print(f"gmid: {exc}", file=sys.stderr)
        return 1
    dt = time.monotonic() - t0
    print(f"gmid: {len(paths)} tables in {BUILD.relative_to(ROOT)} ({dt:.0f} s, "
          f"{len(DEVICES)} devices x {len(CORNERS)} corners, W = {W_REF:g} um)")
    for device, spec in DEVICES.items():
        lo, hi = length_range(device)
        print(f"  {device:14s} L {', '.join(f'{l:g}' for l in spec['L'])} um "
              f"(kit bins at W = {W_REF:g} um: {lo:g} .. {hi:g} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
