"""RF relations: powers from phasors, the 1 dB compression point, gate imbalance, PAE.

Phasors are complex peak amplitudes (perwake.tone). Powers in W unless the name says dBm.
"""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError

__all__ = ["dbm", "watts", "emf_amplitude", "available_power_w", "load_power_w",
           "delivered_power_w", "wrap_deg", "imbalance", "pae_pct", "Compression",
           "compression_point", "interp_at", "worst_abs_up_to"]


def dbm(p_w):
    """Power in dBm: 10 log10(P / 1 mW). MeasurementError for P <= 0 (no finite dBm)."""
    p = np.asarray(p_w, dtype=float)
    if np.any(~(p > 0)):
        raise MeasurementError(f"power {p_w!r} W has no dBm value (not positive)")
    out = 10.0 * np.log10(p / 1e-3)
    return float(out) if out.ndim == 0 else out


def watts(p_dbm):
    """Power in W from dBm: 1 mW * 10^(P / 10)."""
    out = 1e-3 * 10.0 ** (np.asarray(p_dbm, dtype=float) / 10.0)
    return float(out) if out.ndim == 0 else out


def emf_amplitude(p_avs_dbm, rs: float = 50.0):
    """Peak source EMF that makes p_avs_dbm available from rs: sqrt(8 rs 10^(P/10) / 1000)."""
    return np.sqrt(8.0 * rs * watts(p_avs_dbm))


def available_power_w(vs, rs: float = 50.0):
    """Available power of an EMF phasor vs behind rs: |Vs|^2 / (8 rs)."""
    return np.abs(vs) ** 2 / (8.0 * rs)


def load_power_w(v, r: float = 50.0):
    """Power of a voltage phasor v across a resistor r: |V|^2 / (2 r)."""
    return np.abs(v) ** 2 / (2.0 * r)


def delivered_power_w(vs, vin, rs: float = 50.0):
    """Power delivered into the input: Re(Vin conj(I)) / 2 with I = (Vs - Vin) / rs."""
    i = (np.asarray(vs) - np.asarray(vin)) / rs
    return 0.5 * np.real(np.asarray(vin) * np.conj(i))


def wrap_deg(x):
    """Angle wrapped to (-180, 180] degrees: x - 360 ceil((x - 180) / 360)."""
    x = np.asarray(x, dtype=float)
    out = x - 360.0 * np.ceil((x - 180.0) / 360.0)
    return float(out) if out.ndim == 0 else out


def imbalance(vgp, vgn):
    """(amp_db, phase_err_deg), signed, of two antiphase gate phasors:

    amp_db = 20 log10(|Vgp| / |Vgn|)
    phase_err_deg = wrap(wrap(angle(Vgp / Vgn)) - 180), angles in degrees wrapped to (-180, 180]

    The figures are the magnitudes |amp_db| and |phase_err_deg|; the signs are kept here so that
    values can be interpolated between levels before the magnitude is taken.
    """
    vgp = np.asarray(vgp, dtype=complex)
    vgn = np.asarray(vgn, dtype=complex)
    if np.any(vgn == 0) or np.any(vgp == 0):
        raise MeasurementError("a gate phasor is zero: no imbalance")
    ratio = vgp / vgn
    amp = 20.0 * np.log10(np.abs(ratio))
    phase = wrap_deg(wrap_deg(np.degrees(np.angle(ratio))) - 180.0)
    return amp, phase


def pae_pct(pout_w, pin_w, pdc_w):
    """Power-added efficiency in percent: 100 (Pout - Pin) / Pdc (Pdc must be positive)."""
    pdc = np.asarray(pdc_w, dtype=float)
    if np.any(~(pdc > 0)):
        raise MeasurementError(f"DC power {pdc_w!r} W is not positive: no PAE (sign of pdc?)")
    out = 100.0 * (np.asarray(pout_w, dtype=float) - np.asarray(pin_w, dtype=float)) / pdc
    return float(out) if out.ndim == 0 else out


@dataclass(frozen=True)
class Compression:
    """A bracketed 1 dB compression point between levels lo and lo + 1.

    frac is the interpolation weight of level lo + 1: a quantity q at compression is
    q[lo] + frac (q[lo + 1] - q[lo]) (interp_at).
    """

    lo: int
    frac: float
    gain_ss_db: float
    gain_db: float
    pin_dbm: float
    pout_dbm: float


def compression_point(pin_dbm, gain_db, drop_db: float = 1.0) -> Compression:
    """The input and output powers where the gain falls drop_db below the small-signal gain.

    The small-signal gain is that of the lowest level, G_ss = G[0]; the target is G_ss - drop_db.
    The first level k >= 1 with G[k] <= target and the level before it, G[k-1] > target, bracket
    the point; between them gain is taken linear in input power:

        frac = (G[k-1] - target) / (G[k-1] - G[k])
        Pin_c = Pin[k-1] + frac (Pin[k] - Pin[k-1]),   Pout_c = Pin_c + target

    Never extrapolated: MeasurementError if no level reaches the target. Levels must rise.
    """
    pin = np.asarray(pin_dbm, dtype=float)
    gain = np.asarray(gain_db, dtype=float)
    if pin.ndim != 1 or pin.shape != gain.shape or pin.size < 2:
        raise MeasurementError("compression needs at least two levels of input power and gain")
    if not np.all(np.isfinite(pin)) or not np.all(np.isfinite(gain)):
        raise MeasurementError("compression: a level's power or gain is not finite")
    if np.any(np.diff(pin) <= 0):
        raise MeasurementError(f"compression: input levels do not rise: {np.round(pin, 3)}")
    target = gain[0] - drop_db
    below = np.nonzero(gain[1:] <= target)[0]
    if below.size == 0:
        raise MeasurementError(
            f"compression not bracketed: gain falls at most {gain[0] - gain.min():.3f} dB below "
            f"the lowest level's {gain[0]:.3f} dB up to {pin[-1]:.3f} dBm input (needs "
            f"{drop_db} dB); no figure without a level past compression")
    k = int(below[0]) + 1
    frac = float((gain[k - 1] - target) / (gain[k - 1] - gain[k]))
    pin_c = float(pin[k - 1] + frac * (pin[k] - pin[k - 1]))
    return Compression(lo=k - 1, frac=frac, gain_ss_db=float(gain[0]), gain_db=float(target),
                       pin_dbm=pin_c, pout_dbm=pin_c + float(target))


def interp_at(values, cp: Compression) -> float:
    """A per-level quantity at the compression point: q[lo] + frac (q[lo + 1] - q[lo])."""
    q = np.asarray(values, dtype=float)
    return float(q[cp.lo] + cp.frac * (q[cp.lo + 1] - q[cp.lo]))


def worst_abs_up_to(values, cp: Compression) -> float:
    """Greatest |q| over the levels up to the compression point: levels 0 .. lo and the value
    interpolated at compression (interp_at). Level lo + 1 lies beyond compression and is left out.

    The magnitude is taken per level, so a value of either sign counts (a signed quantity that
    changes sign with level is worst where it is largest either way). MeasurementError if a
    value it reads is not finite.
    """
    q = np.asarray(values, dtype=float)
    if q.ndim != 1 or not 0 <= cp.lo < q.size - 1:
        raise MeasurementError(f"compression level {cp.lo} does not fit {q.size} values")
    upto = np.append(q[:cp.lo + 1], interp_at(q, cp))
    if not np.all(np.isfinite(upto)):
        raise MeasurementError(f"a value up to compression is not finite: {upto}")
    return float(np.max(np.abs(upto)))
