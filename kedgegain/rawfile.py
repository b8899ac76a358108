"""Reader for ngspice raw files (binary and ascii, real and complex, one or more plots).

Layout of one plot, as ngspice's `write` and `-r` produce it (all text lines end in '\\n'):

    Title: <deck title>
    Date: <date>
    Command: <simulator>            (zero or more; also Option:)
    Plotname: <analysis name>
    Flags: real | complex            ('padded' may follow)
    No. Variables: <nvars>
    No. Points: <npoints>
    Dimensions: <d1,d2...>          (optional, multi-dimensional sweeps; data stays flat)
    Variables:
    \\t<i>\\t<name>\\t<type>[\\t<extra>...]   (nvars lines, i = 0 .. nvars-1)
    Binary:                          then npoints * nvars little-endian float64
                                     (real), or (re, im) float64 pairs (complex)
    Values:                          or, in ascii: ' <p>\\t<value>' for the first variable
                                     of point p, '\\t<value>' for each further one,
                                     'value' = 're,im' for complex, a blank line after each

Plots follow one another in the same file (set appendwrite, or several plots in one write).

The reader refuses, with RawFileError:
- a header line it does not know, or a number it cannot read (garbled header);
- fewer bytes (binary) or points (ascii) than the header's 'No. Points' (truncated file);
- an ascii data line it cannot parse, or data beyond 'No. Points' that is not a new plot;
- NaN or Inf anywhere in the data.

A run that stops early on 'timestep too small' writes a complete file with fewer points, which
is well formed: `require_stop` catches it by comparing the last time point with the stop time.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

__all__ = ["RawFileError", "Plot", "read", "require_stop"]


class RawFileError(ValueError):
    """A raw file that cannot be trusted: garbled, truncated, non-finite, or a run cut short."""


# Header keys ngspice writes, lower-case, without the colon.
_KNOWN_KEYS = {
    "title", "date", "command", "option", "plotname", "flags",
    "no. variables", "no. points", "dimensions", "variables", "binary", "values",
}
_KNOWN_FLAGS = {"real", "complex", "padded"}


@dataclass
class Plot:
    """One plot of a raw file.

    name:      the plot's name ('Transient Analysis', 'AC Analysis', ...)
    variables: variable names, lower-case, in file order; variables[0] is the scale
               ('time', 'frequency', ...)
    types:     variable types ('time', 'voltage', 'current', ...)
    data:      name -> 1-D array of length `points`; complex128 in a complex plot, except the
               scale, which is real when its imaginary part is zero (ngspice's frequency)
    """

    name: str
    title: str
    flags: str
    variables: list[str]
    types: list[str]
    data: dict[str, np.ndarray] = field(repr=False)
    dimensions: tuple[int, ...] | None = None

    def __getitem__(self, name: str) -> np.ndarray:
        key = name.strip().lower()
        if key not in self.data:
            raise KeyError(f"plot '{self.name}' has no variable '{name}'; "
                           f"it has: {', '.join(self.variables)}")
        return self.data[key]

    def __contains__(self, name: str) -> bool:
        return name.strip().lower() in self.data

    @property
    def scale(self) -> str:
        """Name of the independent variable (the first one)."""
        return self.variables[0]

    @property
    def points(self) -> int:
        return len(self.data[self.variables[0]])

    @property
    def is_complex(self) -> bool:
        return self.flags == "complex"


def read(path) -> list[Plot]:
    """Read every plot of an ngspice raw file (binary or ascii)."""
    path = Path(path)
    try:
        buf = path.read_bytes()
    except OSError as exc:
        raise RawFileError(f"{path}: cannot read: {exc}") from exc
    if not buf.strip():
        raise RawFileError(f"{path}: empty file")
    plots: list[Plot] = []
    pos = 0
    while True:
        # Blank lines between plots (ascii) are allowed; anything else must be a header.
        while pos < len(buf) and buf[pos:pos + 1] in (b"\n", b"\r", b" ", b"\t"):
            pos += 1
        if pos >= len(buf):
            break
        plot, pos = _read_plot(buf, pos, path, len(plots) + 1)
        plots.append(plot)
    return plots


def require_stop(plot: Plot, tstop: float, rel: float = 1e-6) -> None:
    """Raise unless a transient plot reaches its stop time: t_last >= tstop * (1 - rel).

    A transient that ends on 'timestep too small' leaves a well-formed file whose last time
    point is short of tstop; measuring it would read missing code windows or partial periods.
    """
    if not (isinstance(tstop, (int, float)) and math.isfinite(tstop) and tstop > 0):
        raise RawFileError(f"stop time must be a positive finite number, got {tstop!r}")
    if plot.scale != "time":
        raise RawFileError(f"plot '{plot.name}' is not a transient (its scale is "
                           f"'{plot.scale}', not 'time')")
    t_last = float(np.real(plot["time"][-1]))
    if t_last < tstop * (1.0 - rel):
        raise RawFileError(
            f"plot '{plot.name}' stops at t = {t_last:.9g} s, short of the stop time "
            f"{tstop:.9g} s (points: {plot.points}): the run ended early "
            f"(for example on 'timestep too small')")


# --------------------------------------------------------------------------- internals

def _line(buf: bytes, pos: int) -> tuple[str | None, int]:
    """Next text line (without '\\n') and the position after it; None at end of buffer."""
    if pos >= len(buf):
        return None, pos
    end = buf.find(b"\n", pos)
    if end < 0:
        end = len(buf)
        nxt = end
    else:
        nxt = end + 1
    raw = buf[pos:end]
    try:
        text = raw.decode("ascii")
    except UnicodeDecodeError:
        text = raw.decode("latin-1")
        # A header line with binary bytes in it is garbage; let the caller say where.
        text = "\x00" + text
    return text.rstrip("\r"), nxt


def _split_key(text: str) -> tuple[str, str] | None:
    if "\x00" in text or ":" not in text:
        return None
    key, value = text.split(":", 1)
    key = key.strip().lower()
    if key not in _KNOWN_KEYS:
        return None
    return key, value.strip()


def _int_field(value: str, key: str, where: str) -> int:
    try:
        n = int(value)
    except ValueError:
        raise RawFileError(f"{where}: garbled header: '{key}' is '{value}', not an integer") \
            from None
    return n


def _read_plot(buf: bytes, pos: int, path: Path, index: int) -> tuple[Plot, int]:
    where = f"{path}: plot {index}"
    head: dict[str, str] = {}
    names: list[str] = []
    types: list[str] = []
    lineno = buf.count(b"\n", 0, pos) + 1
    fmt = None
    while True:
        text, nxt = _line(buf, pos)
        if text is None:
            raise RawFileError(f"{where}: truncated: the file ends inside the header "
                               f"(no 'Binary:' or 'Values:' line)")
        kv = _split_key(text)
        if kv is None:
            shown = text.replace("\x00", "")[:60]
            raise RawFileError(f"{where}: garbled header at line {lineno}: '{shown}'")
        key, value = kv
        if not head and not names and key != "title":
            raise RawFileError(f"{where}: garbled header at line {lineno}: a plot starts "
                               f"with 'Title:', not '{text[:40]}'")
        pos, lineno = nxt, lineno + 1
        if key in ("binary", "values"):
            if value:
                raise RawFileError(f"{where}: garbled header at line {lineno - 1}: "
                                   f"text after '{key.title()}:'")
            fmt = key
            break
        if key == "variables":
            if value:
                raise RawFileError(f"{where}: garbled header at line {lineno - 1}: "
                                   f"text after 'Variables:'")
            if "no. variables" not in head:
                raise RawFileError(f"{where}: garbled header: 'Variables:' before "
                                   f"'No. Variables:'")
            nvars = _int_field(head["no. variables"], "No. Variables", where)
            for i in range(nvars):
                text, nxt = _line(buf, pos)
                if text is None:
                    raise RawFileError(f"{where}: truncated: the file ends inside the "
                                       f"variable list")
                fields = text.split()
                if (len(fields) < 3 or "\x00" in text or fields[0] != str(i)
                        or not text.startswith(("\t", " "))):
                    raise RawFileError(f"{where}: garbled variable line {lineno} "
                                       f"(expected variable {i}): '{text[:60]}'")
                names.append(fields[1].lower())
                types.append(fields[2].lower())
                pos, lineno = nxt, lineno + 1
            head[key] = ""
            continue
        if key in head and key not in ("command", "option"):
            raise RawFileError(f"{where}: garbled header: '{key}' appears twice in one plot")
        head[key] = value

    for key in ("plotname", "flags", "no. variables", "no. points", "variables"):
        if key not in head:
            raise RawFileError(f"{where}: garbled header: no '{key.title()}:' line")
    nvars = _int_field(head["no. variables"], "No. Variables", where)
    npoints = _int_field(head["no. points"], "No. Points", where)
    if nvars < 1:
        raise RawFileError(f"{where}: garbled header: No. Variables = {nvars}")
    if npoints < 1:
        raise RawFileError(f"{where}: the plot holds no points (No. Points = {npoints})")
    if len(set(names)) != len(names):
        raise RawFileError(f"{where}: garbled header: a variable name appears twice")
    flags = head["flags"].lower().split()
    unknown = [f for f in flags if f not in _KNOWN_FLAGS]
    kinds = [f for f in flags if f in ("real", "complex")]
    if unknown or len(kinds) != 1:
        raise RawFileError(f"{where}: unsupported or garbled flags '{head['flags']}' "
                           f"(expected 'real' or 'complex')")
    is_complex = kinds[0] == "complex"
    dims = None
    if "dimensions" in head:
        try:
            dims = tuple(int(d) for d in head["dimensions"].replace(",", " ").split())
        except ValueError:
            raise RawFileError(f"{where}: garbled header: Dimensions '{head['dimensions']}'") \
                from None

    if fmt == "binary":
        values, pos = _binary_values(buf, pos, nvars, npoints, is_complex, where)
    else:
        values, pos = _ascii_values(buf, pos, nvars, npoints, is_complex, where, lineno)

    if not np.all(np.isfinite(values)):
        bad = np.argwhere(~np.isfinite(values))[0]
        raise RawFileError(f"{where}: non-finite data (NaN or Inf): variable "
                           f"'{names[bad[1]]}' at point {bad[0]}")

    data: dict[str, np.ndarray] = {}
    for i, name in enumerate(names):
        col = np.ascontiguousarray(values[:, i])
        if is_complex and i == 0 and not np.any(col.imag):
            col = col.real.copy()
        data[name] = col
    plot = Plot(name=head["plotname"], title=head.get("title", ""),
                flags="complex" if is_complex else "real",
                variables=names, types=types, data=data, dimensions=dims)
    return plot, pos


def _binary_values(buf, pos, nvars, npoints, is_complex, where):
    width = 16 if is_complex else 8
    need = npoints * nvars * width
    have = len(buf) - pos
    if have < need:
        whole = have // (nvars * width)
        raise RawFileError(
            f"{where}: truncated: the header says {npoints} points ({need} bytes) but only "
            f"{have} bytes ({whole} whole points) follow 'Binary:'")
    raw = np.frombuffer(buf, dtype="<f8", count=need // 8, offset=pos)
    if is_complex:
        values = (raw[0::2] + 1j * raw[1::2]).reshape(npoints, nvars)
    else:
        values = raw.reshape(npoints, nvars).copy()
    return values, pos + need


def _parse_number(tok: str, is_complex: bool) -> complex | float:
    if is_complex:
        parts = tok.split(",")
        if len(parts) != 2:
            raise ValueError(tok)
        return complex(float(parts[0]), float(parts[1]))
    return float(tok)


def _ascii_values(buf, pos, nvars, npoints, is_complex, where, lineno):
    values = np.empty((npoints, nvars), dtype=complex if is_complex else float)
    p = 0   # point
    v = 0   # variable within the point
    while p < npoints:
        text, nxt = _line(buf, pos)
        if text is None:
            raise RawFileError(
                f"{where}: truncated: the header says {npoints} points but the data ends "
                f"after {p} whole points")
        if not text.strip():
            if v != 0:
                raise RawFileError(f"{where}: garbled data at line {lineno}: point {p} ends "
                                   f"after {v} of {nvars} values")
            pos, lineno = nxt, lineno + 1
            continue
        if v == 0 and _split_key(text) is not None:
            raise RawFileError(
                f"{where}: truncated: the header says {npoints} points but a new plot "
                f"starts at line {lineno} after {p} whole points")
        fields = text.split()
        try:
            if v == 0:
                if len(fields) != 2 or fields[0] != str(p):
                    raise ValueError
                values[p, 0] = _parse_number(fields[1], is_complex)
            else:
                if len(fields) != 1:
                    raise ValueError
                values[p, v] = _parse_number(fields[0], is_complex)
        except ValueError:
            raise RawFileError(f"{where}: garbled data at line {lineno} (point {p}, "
                               f"variable {v}): '{text[:60]}'") from None
        pos, lineno = nxt, lineno + 1
        v += 1
        if v == nvars:
            v, p = 0, p + 1
    # What follows must be blank lines, the end of the file, or the next plot's header.
    look = pos
    while True:
        text, nxt = _line(buf, look)
        if text is None:
            break
        if not text.strip():
            look = nxt
            continue
        if _split_key(text) is None:
            raise RawFileError(f"{where}: garbled data: more values than the header's "
                               f"{npoints} points, or an unparsed line: '{text[:60]}'")
        break
    return values, pos
