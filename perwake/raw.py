"""ngspice raw files: read (binary and ascii, real and complex) and write.

Layout, as ngspice-45 writes it with `write FILE.raw vec ...` (binary by default, ascii after
`set filetype=ascii`):

    Title: <first line of the deck>
    Date: ...
    Plotname: Transient Analysis | SP Analysis | ...
    Flags: real | complex            (optionally followed by 'padded')
    No. Variables: NV
    No. Points: NP
    Variables:
    <tab>0<tab>time<tab>time          (the scale vector comes first)
    <tab>1<tab>v(vout)<tab>voltage
    ...
    Binary:                          then NP records of NV little-endian float64 values
                                     (complex: NV pairs re, im; the scale too)
  or
    Values:                          then NP records: ' <index><tab><value>' and NV-1 lines
                                     '<tab><value>', a complex value written 're,im'

Several plots may follow each other in one file. ngspice lower-cases names, and writes a vector
made with `let NAME = ...` as v(NAME) if it is a voltage or i(NAME) if a current, so a vector is
found by its name with or without that wrapper (Plot.vector('vout') finds 'v(vout)').

Everything that does not fit this layout (an empty, truncated or garbled file, an unknown header
line, a count that disagrees with the data, a missing vector, a NaN) raises RawError.
"""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .errors import MeasurementError

__all__ = ["RawError", "Plot", "parse_raw", "read_raw", "read_plot", "base_name", "write_raw"]


class RawError(MeasurementError):
    """A raw file is missing, empty, truncated or garbled, or lacks a requested vector."""


_KNOWN_KEYS = {"title", "date", "plotname", "flags", "no. variables", "no. points", "command",
               "option", "variables", "binary", "values"}
_WRAPPED = re.compile(r"^[vi]\((.+)\)$")


def base_name(name: str) -> str:
    """Name without ngspice's v(...) or i(...) wrapper, lower-case: 'v(vout)' -> 'vout'."""
    n = name.strip().lower()
    m = _WRAPPED.match(n)
    return m.group(1) if m else n


@dataclass
class Plot:
    """One plot of a raw file.

    data has one row per variable (row 0 is the scale: time or frequency), dtype float64 for
    real plots and complex128 for complex ones.
    """

    plotname: str
    flags: tuple[str, ...]
    names: list[str]
    types: list[str]
    data: np.ndarray
    title: str = ""
    source: str = "raw file"
    header: dict[str, str] = field(default_factory=dict)

    @property
    def is_complex(self) -> bool:
        return "complex" in self.flags

    @property
    def n_points(self) -> int:
        return int(self.data.shape[1])

    def index(self, name: str) -> int:
        """Row of the vector called name, or v(name) / i(name); RawError if absent or ambiguous."""
        want = name.strip().lower()
        exact = [i for i, n in enumerate(self.names) if n == want]
        hits = exact or [i for i, n in enumerate(self.names) if base_name(n) == base_name(want)]
        if not hits:
            raise RawError(f"{self.source}: no vector {name!r} (it has: {', '.join(self.names)})")
        if len(hits) > 1:
            raise RawError(f"{self.source}: vector {name!r} is ambiguous: "
                           f"{', '.join(self.names[i] for i in hits)}")
        return hits[0]

    def has(self, name: str) -> bool:
        """True if vector(name) would find exactly one vector."""
        try:
            self.index(name)
        except RawError:
            return False
        return True

    def vector(self, name: str, kind: str = "real") -> np.ndarray:
        """The vector's values, checked finite.

        kind 'real': a real array (from a complex plot only if every imaginary part is zero);
        kind 'complex': a complex array, from a complex plot only.
        """
        i = self.index(name)
        v = self.data[i]
        if kind == "complex":
            if not self.is_complex:
                raise RawError(f"{self.source}: vector {name!r} is real; complex data expected "
                               f"(plot {self.plotname!r})")
            out = np.array(v, dtype=complex)
        elif kind == "real":
            if self.is_complex:
                if np.any(v.imag != 0):
                    raise RawError(f"{self.source}: vector {name!r} is complex; real data expected")
                out = np.array(v.real, dtype=float)
            else:
                out = np.array(v, dtype=float)
        else:
            raise ValueError(f"kind must be 'real' or 'complex', not {kind!r}")
        bad = ~np.isfinite(out)
        if np.any(bad):
            k = int(np.argmax(bad))
            raise RawError(f"{self.source}: vector {name!r} has a non-finite value ({out[k]}) at "
                           f"point {k} of {out.size}")
        return out

    def scale(self) -> np.ndarray:
        """The scale vector (row 0), real and finite."""
        return self.vector(self.names[0], "real")

    def base_names(self) -> list[str]:
        """Names of all vectors without the v(...) / i(...) wrapper."""
        return [base_name(n) for n in self.names]


def _lines(buf: bytes, pos: int):
    """Yield (line_text, next_pos) from pos, splitting on b'\\n'."""
    n = len(buf)
    while pos < n:
        end = buf.find(b"\n", pos)
        if end < 0:
            end = n
        yield buf[pos:end].decode("latin-1").rstrip("\r"), end + 1
        pos = end + 1


def _parse_int(text: str, what: str, source: str) -> int:
    try:
        value = int(text.strip())
    except ValueError:
        raise RawError(f"{source}: bad '{what}' header: {text.strip()!r}") from None
    if value < 0:
        raise RawError(f"{source}: negative '{what}': {value}")
    return value


def _parse_plot(buf: bytes, pos: int, source: str) -> tuple[Plot, int]:
    header: dict[str, str] = {}
    names: list[str] = []
    types: list[str] = []
    n_vars = n_points = None
    in_vars = False
    data_kind = None
    for line, nxt in _lines(buf, pos):
        pos = nxt
        if in_vars and (line.startswith("\t") or line.startswith(" ")) and line.strip():
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                raise RawError(f"{source}: garbled variable line {line!r}")
            names.append(parts[1].lower())
            types.append(parts[2].lower())
            continue
        if not line.strip():
            if not header:
                continue
            raise RawError(f"{source}: blank line inside the header")
        key, colon, value = line.partition(":")
        key_l = key.strip().lower()
        if not colon or key_l not in _KNOWN_KEYS:
            if key_l == "dimensions":
                raise RawError(f"{source}: multi-dimensional vectors are not supported")
            raise RawError(f"{source}: garbled header line {line[:80]!r}")
        in_vars = False
        if key_l in header:
            raise RawError(f"{source}: header line {key.strip()!r} repeated")
        header[key_l] = value.strip()
        if key_l == "no. variables":
            n_vars = _parse_int(value, "No. Variables", source)
        elif key_l == "no. points":
            n_points = _parse_int(value, "No. Points", source)
        elif key_l == "variables":
            in_vars = True
            if value.strip():  # first variable on the same line
                parts = value.split()
                if len(parts) < 3 or parts[0] != "0":
                    raise RawError(f"{source}: garbled variable line {line!r}")
                names.append(parts[1].lower())
                types.append(parts[2].lower())
        elif key_l in ("binary", "values"):
            data_kind = key_l
            break
    if data_kind is None:
        if not header:
            raise RawError(f"{source}: no plot in the file")
        raise RawError(f"{source}: truncated header (no 'Binary:' or 'Values:' line)")
    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in header:
            raise RawError(f"{source}: header lacks '{key}'")
    flags = tuple(header["flags"].lower().split())
    if not flags or flags[0] not in ("real", "complex") or any(
            f not in ("real", "complex", "padded") for f in flags) or \
            ("real" in flags and "complex" in flags):
        raise RawError(f"{source}: unsupported flags {header['flags']!r}")
    is_complex = "complex" in flags
    if n_vars == 0 or len(names) != n_vars:
        raise RawError(f"{source}: header says {n_vars} variables, lists {len(names)}")
    if n_points == 0:
        raise RawError(f"{source}: the plot has no points")
    if len(set(names)) != len(names):
        raise RawError(f"{source}: repeated vector names")

    if data_kind == "binary":
        width = 16 if is_complex else 8
        size = n_points * n_vars * width
        chunk = buf[pos:pos + size]
        if len(chunk) < size:
            raise RawError(f"{source}: truncated binary data: {len(chunk)} of {size} bytes "
                           f"({n_points} points x {n_vars} variables)")
        flat = np.frombuffer(chunk, dtype="<f8")
        if is_complex:
            flat = flat[0::2] + 1j * flat[1::2]
        data = flat.reshape(n_points, n_vars).T.copy()
        pos += size
    else:
        need = n_points * (n_vars + 1)
        tokens: list[str] = []
        for line, nxt in _lines(buf, pos):
            pos = nxt
            tokens.extend(line.split())
            if len(tokens) >= need:
                break
        if len(tokens) < need:
            raise RawError(f"{source}: truncated ascii data: {len(tokens)} of {need} values "
                           f"({n_points} points x {n_vars} variables)")
        if len(tokens) > need:
            raise RawError(f"{source}: garbled ascii data: extra values at the end of a point")
        rows = np.array(tokens, dtype=object).reshape(n_points, n_vars + 1)
        for k, idx in enumerate(rows[:, 0]):
            if idx != str(k):
                raise RawError(f"{source}: garbled ascii data: point {k} is labelled {idx!r}")
        try:
            if is_complex:
                def cval(tok: str) -> complex:
                    re_text, comma, im_text = tok.partition(",")
                    if not comma:
                        raise ValueError(tok)
                    return complex(float(re_text), float(im_text))
                data = np.array([[cval(t) for t in row] for row in rows[:, 1:]], dtype=complex).T
            else:
                data = np.array(rows[:, 1:].astype(float), dtype=float).T
        except ValueError as exc:
            raise RawError(f"{source}: garbled ascii value ({exc})") from None
        data = np.ascontiguousarray(data)
    plot = Plot(plotname=header["plotname"], flags=flags, names=names, types=types, data=data,
                title=header.get("title", ""), source=source, header=header)
    return plot, pos


def parse_raw(buf: bytes, source: str = "raw file") -> list[Plot]:
    """All plots in the bytes of a raw file, in file order (see the module docstring)."""
    if not buf:
        raise RawError(f"{source}: empty file")
    plots = []
    pos = 0
    while True:
        rest = buf[pos:]
        if not rest.strip():
            break
        plot, pos = _parse_plot(buf, pos, source)
        plots.append(plot)
    if not plots:
        raise RawError(f"{source}: no plot in the file")
    return plots


def read_raw(path: str | Path) -> list[Plot]:
    """All plots of a raw file; RawError if it is missing, unreadable, empty or malformed."""
    p = Path(path)
    try:
        buf = p.read_bytes()
    except FileNotFoundError:
        raise RawError(f"raw file not found: {p} (did the simulation run and write it?)") from None
    except OSError as exc:
        raise RawError(f"cannot read raw file {p}: {exc}") from None
    return parse_raw(buf, source=str(p))


def read_plot(path: str | Path, scale: str | None = None) -> Plot:
    """The single plot of a raw file; RawError if it holds several, or if scale (e.g. 'time' or
    'frequency') is given and the plot's scale vector has another name."""
    plots = read_raw(path)
    if len(plots) != 1:
        raise RawError(f"{path}: {len(plots)} plots; one expected (one write per bench)")
    plot = plots[0]
    if scale is not None and base_name(plot.names[0]) != scale.lower():
        raise RawError(f"{path}: scale vector is {plot.names[0]!r}, {scale!r} expected")
    return plot


def write_raw(path: str | Path, names: list[str], types: list[str], data, *,
              plotname: str = "Transient Analysis", title: str = "* perwake",
              binary: bool = True) -> None:
    """Write one plot in ngspice's raw layout (the inverse of read_raw).

    names/types: one per row of data (row 0 the scale); data real or complex, shape (NV, NP).
    Names are written as given (lower-case them to match ngspice).
    """
    arr = np.asarray(data)
    is_complex = np.iscomplexobj(arr)
    arr = arr.astype(complex if is_complex else float)
    n_vars, n_points = arr.shape
    if len(names) != n_vars or len(types) != n_vars:
        raise ValueError("names and types need one entry per row of data")
    head = [f"Title: {title}", "Date: -", f"Plotname: {plotname}",
            f"Flags: {'complex' if is_complex else 'real'}",
            f"No. Variables: {n_vars}", f"No. Points: {n_points}", "Variables:"]
    head += [f"\t{i}\t{n}\t{t}" for i, (n, t) in enumerate(zip(names, types))]
    out = bytearray()
    if binary:
        head.append("Binary:")
        out += ("\n".join(head) + "\n").encode("ascii")
        rec = arr.T
        if is_complex:
            flat = np.empty((n_points, n_vars, 2), dtype="<f8")
            flat[..., 0] = rec.real
            flat[..., 1] = rec.imag
        else:
            flat = np.ascontiguousarray(rec, dtype="<f8")
        out += flat.tobytes()
    else:
        head.append("Values:")
        lines = head
        fmt = (lambda z: f"{z.real:.15e},{z.imag:.15e}") if is_complex else (lambda x: f"{x:.15e}")
        for k in range(n_points):
            lines.append(f" {k}\t{fmt(arr[0, k])}")
            lines += [f"\t{fmt(arr[i, k])}" for i in range(1, n_vars)]
            lines.append("")
        out += ("\n".join(lines) + "\n").encode("ascii")
    Path(path).write_bytes(bytes(out))
