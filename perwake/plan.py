"""Bench plan files: the numbers a deck and its post script share.

A plan file (benches/<bench>_plan.inc) is .included by the deck and read here. It holds only

    .param NAME=VALUE [NAME=VALUE ...]      (case-insensitive, spaces allowed around '=')
    * a comment line
    (blank lines)

VALUE is a plain SPICE number: an optional sign, digits with an optional decimal point, an optional
exponent, then an optional scale suffix, as ngspice reads them:

    t 1e12   g 1e9   meg 1e6   k 1e3   mil 25.4e-6   m 1e-3   u 1e-6   n 1e-9   p 1e-12   f 1e-15   a 1e-18

Letters after the suffix (ngspice ignores them, so "1mhz" is 1e-3) are refused here, as are
expressions and braces: the post script must read the same number that the simulator used, and a
unit written after a number is the classic way to make them differ. Any other line is an error.
"""

from __future__ import annotations

import math
import re
from pathlib import Path

from .errors import MeasurementError

__all__ = ["PlanError", "SUFFIXES", "parse_spice_number", "parse_plan", "read_plan",
           "require", "require_int"]


class PlanError(MeasurementError):
    """A plan file is missing, has a line that is not '.param NAME=VALUE', or lacks a value."""


#: Scale suffixes of SPICE numbers, longest first so that "meg" and "mil" win over "m".
SUFFIXES = (("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3),
            ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18))

_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)$")
_NAME = re.compile(r"^[a-z_][a-z0-9_]*$")
_PAIR = re.compile(r"([^\s=]+)\s*=\s*([^\s=]+)")


def parse_spice_number(text: str) -> float:
    """Value of one SPICE number: mantissa times the scale of its suffix (see SUFFIXES).

    "2.44g" -> 2.44e9, "40n" -> 4e-8, "-25" -> -25.0, "1e-9" -> 1e-9, "50meg" -> 5e7.
    Raises PlanError on anything else (unknown or trailing letters, expressions, empty text).
    """
    s = text.strip().lower()
    m = _NUMBER.match(s)
    if not m:
        raise PlanError(f"not a SPICE number: {text!r}")
    mantissa, suffix = m.group(1), m.group(2)
    scale = 1.0
    if suffix:
        for name, value in SUFFIXES:
            if suffix == name:
                scale = value
                break
        else:
            raise PlanError(f"not a SPICE number: {text!r} (suffix {suffix!r} is not one of "
                            f"{', '.join(n for n, _ in SUFFIXES)}; write units nowhere)")
    value = float(mantissa) * scale
    if not math.isfinite(value):
        raise PlanError(f"not a finite number: {text!r}")
    return value


def parse_plan(text: str, source: str = "plan") -> dict[str, float]:
    """Parse plan text into {name: value} (names lower-case).

    Accepts '.param' lines with one or more NAME=VALUE pairs, '*' comment lines and blank lines.
    A repeated name, a bad name, a bad number or any other line raises PlanError naming the line.
    """
    values: dict[str, float] = {}
    for lineno, raw_line in enumerate(text.splitlines(), start=1):
        line = raw_line.strip()
        if not line or line.startswith("*"):
            continue
        where = f"{source}:{lineno}"
        head, rest = (line.split(None, 1) + [""])[:2]
        if head.lower() != ".param":
            raise PlanError(f"{where}: only '.param NAME=VALUE' and '*' comment lines belong in a "
                            f"plan file, got {raw_line.strip()!r}")
        rest = rest.strip()
        pairs = _PAIR.findall(rest)
        if not pairs or _PAIR.sub("", rest).strip():
            raise PlanError(f"{where}: cannot read {raw_line.strip()!r} as '.param NAME=VALUE'")
        for name, value_text in pairs:
            name = name.lower()
            if not _NAME.match(name):
                raise PlanError(f"{where}: bad parameter name {name!r}")
            if name in values:
                raise PlanError(f"{where}: parameter {name!r} given twice")
            try:
                values[name] = parse_spice_number(value_text)
            except PlanError as exc:
                raise PlanError(f"{where}: {name}: {exc}") from None
    if not values:
        raise PlanError(f"{source}: no .param lines")
    return values


def read_plan(path: str | Path) -> dict[str, float]:
    """Read and parse a plan file (see parse_plan); a missing or unreadable file is a PlanError."""
    p = Path(path)
    try:
        text = p.read_text(encoding="ascii")
    except FileNotFoundError:
        raise PlanError(f"plan file not found: {p}") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise PlanError(f"cannot read plan file {p}: {exc}") from None
    return parse_plan(text, source=str(p))


def require(plan: dict[str, float], *names: str) -> list[float]:
    """Values of the named parameters, in order; PlanError listing every one that is missing."""
    missing = [n for n in names if n.lower() not in plan]
    if missing:
        raise PlanError(f"plan lacks parameter(s): {', '.join(missing)}")
    return [plan[n.lower()] for n in names]


def require_int(plan: dict[str, float], name: str) -> int:
    """A parameter that must be a whole number (a count), as an int."""
    (value,) = require(plan, name)
    if value != round(value):
        raise PlanError(f"plan parameter {name} must be a whole number, got {value!r}")
    return int(round(value))


def run_overrides(plan: dict[str, float], environ) -> dict[str, float]:
    """The plan as the run used it: a sign-off row may set a plan parameter for its runs (its
    `at` values, which signoff passes to the deck and, as SIGNOFF_<NAME> in upper case, to the
    post script). Each plan key with such a variable takes its value; a value that is no plain
    SPICE number is a PlanError. Variables of no plan key are left alone."""
    out = dict(plan)
    for key in plan:
        text = environ.get(f"SIGNOFF_{key.upper()}")
        if text is not None:
            try:
                out[key] = parse_spice_number(text)
            except PlanError:
                raise PlanError(f"SIGNOFF_{key.upper()}={text!r} (the run's {key}) is not a "
                                f"SPICE number") from None
    return out
