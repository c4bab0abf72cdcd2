"""Perwake measurements: ngspice raw files and bench plans in, sign-off figures out.

Modules (each function usable on its own):
  raw      ngspice raw files, binary and ascii, real and complex
  plan     bench plan files (.param NAME=VALUE lines with SPICE numbers)
  tone     uniform resampling, tone phasors at a carrier, envelopes, window means, band power
  rf       power conversions, 1 dB compression point, gate imbalance, PAE
  sparams  Rollett K, |Delta|, band maxima and interpolated values of S-parameters
  pa       the stepped-amplitude compression bench
  wake     the wake-up bench
  idle     the idle (DC power and quiet output) bench
  pd       the power-down (supply current) bench
  post     the command line run after each deck: python3 -m perwake.post <bench>
"""

from .errors import MeasurementError

__all__ = ["MeasurementError"]
