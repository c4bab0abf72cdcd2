"""The power-down bench: supply current of the whole macro with EN low and the clock running.

Plan (benches/pd_plan.inc): pd_ta, pd_tb (window of the average).
Vectors: time, ivdd, iiref, ivddl: the currents INTO the macro's VDD, IREF and VDDL pins (A),
positive when the macro draws.
Log: RUN/run.log, the deck's ngspice output.

    i_pd_ua = 1e6 * (mean over [pd_ta, pd_tb] of ivdd + iiref + ivddl)     (tone.window_mean:
              trapezoid on the samples, ends interpolated; the mean of the sum is the sum of the
              three pins' means, and each is kept to check its sign)

Errors (no figure):
  - run.log missing, unreadable or empty (the checks below cannot run);
  - run.log holds 'Transient op': the operating point failed and ngspice replaced it by a
    pseudo-transient one, which leaves the sequencer's latches metastable;
  - run.log holds 'Unable to open input file': d_cosim could not load its .vvp (Icarus' message),
    so the sequencer never ran;
  - a pin whose mean is below -PIN_TOL_A: current flows out of the macro through that pin, which
    here means a sign error in the deck (a source's branch current is negative when it feeds the
    circuit); a wrong sign on a small pin would otherwise pass unseen inside a positive sum;
  - a sum that is not positive: the macro would be feeding its supplies, and a negative figure
    meets a lone upper limit. An exact zero is refused too: a transistor-level macro always leaks.
"""

from __future__ import annotations

from pathlib import Path

import numpy as np

from .errors import MeasurementError
from .plan import PlanError, require
from .tone import clean_grid, window_mean

__all__ = ["LOG_NAME", "LOG_FAILURES", "PD_PINS", "PIN_TOL_A", "check_run_log", "pd_figures",
           "pd_figures_from_plot"]

#: The deck's log in the run folder.
LOG_NAME = "run.log"
#: Strings whose presence in the log fails the bench, with what each means.
LOG_FAILURES = (
    ("Transient op", "the operating point failed and ngspice replaced it by a pseudo-transient "
                     "one, which leaves latches metastable"),
    ("Unable to open input file", "d_cosim could not load its .vvp, so the sequencer never ran"),
)
#: Vectors of the pin currents, in the order they are summed.
PD_PINS = ("ivdd", "iiref", "ivddl")
#: Most negative mean current (A) a pin may carry before it is taken for a sign error: a wrong
#: sign on a pin below it moves the figure by at most 2 nA (0.1% of a 2 uA limit).
PIN_TOL_A = 1e-9


def check_run_log(path: str | Path) -> None:
    """MeasurementError if the log is missing, unreadable or empty, or holds a LOG_FAILURES string
    (the message names the line)."""
    p = Path(path)
    try:
        text = p.read_bytes().decode("latin-1")
    except FileNotFoundError:
        raise MeasurementError(f"log not found: {p} (the operating point cannot be checked)") \
            from None
    except OSError as exc:
        raise MeasurementError(f"cannot read log {p}: {exc}") from None
    if not text.strip():
        raise MeasurementError(f"log {p} is empty (the operating point cannot be checked)")
    for lineno, line in enumerate(text.splitlines(), start=1):
        for needle, meaning in LOG_FAILURES:
            if needle in line:
                raise MeasurementError(f"{p}:{lineno}: {line.strip()[:120]!r}: {meaning}")


def pd_figures(t, currents: dict[str, np.ndarray], plan: dict[str, float]) -> dict[str, float]:
    """i_pd_ua (module docstring) from time t, the PD_PINS currents and the pd plan."""
    ta, tb = require(plan, "pd_ta", "pd_tb")
    if not tb > ta >= 0:
        raise PlanError("pd plan: need 0 <= pd_ta < pd_tb")
    missing = [p for p in PD_PINS if p not in currents]
    if missing:
        raise MeasurementError(f"pin current(s) not given: {', '.join(missing)}")
    t, idx = clean_grid(t, np.arange(len(t)))
    means = {}
    for pin in PD_PINS:
        x = np.asarray(currents[pin], dtype=float)[idx]
        means[pin] = window_mean(t, x, ta, tb, what=f"pd window, {pin}")
        if means[pin] < -PIN_TOL_A:
            raise MeasurementError(
                f"mean {pin} is {1e6 * means[pin]:.6g} uA: current flows out of the macro through "
                f"this pin (the deck must save currents into the pins, positive when the macro "
                f"draws; wrong sign?)")
    total = sum(means[pin] for pin in PD_PINS)
    if not total > 0:
        raise MeasurementError(f"summed supply current {1e6 * total:.6g} uA is not positive "
                               f"(the macro cannot feed its supplies; sign of the pin currents?)")
    return {"i_pd_ua": 1e6 * total}


def pd_figures_from_plot(plot, plan: dict[str, float]) -> dict[str, float]:
    """pd_figures from a raw plot holding time and PD_PINS."""
    return pd_figures(plot.vector("time"), {pin: plot.vector(pin) for pin in PD_PINS}, plan)
