"""Touchstone files of the macro: python3 scripts/s2p.py SPEC_DIR OUT_DIR

Reads each corner's sp.raw under SPEC_DIR/sp/<corner>/ (the sp bench of signoff/perwake.toml: the
extracted core, 50 ohm ports at RFIN and RFOUT, 0.1 to 10 GHz) and writes OUT_DIR/perwake_<corner>.s2p
(Touchstone 1.1, GHz, real and imaginary parts, 50 ohm), for an integrator's own simulator. `make s2p`
runs the sp bench at every corner first and then this script. Fails if no corner's sp.raw is found.
"""

from __future__ import annotations

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from perwake.raw import read_plot  # noqa: E402


def write_s2p(raw: Path, out: Path, corner: str) -> int:
    p = read_plot(raw, scale="frequency")
    f = p.vector("frequency")
    s = {k: p.vector(k, kind="complex") for k in ("s_1_1", "s_2_1", "s_1_2", "s_2_2")}
    with open(out, "w") as fh:
        fh.write(f"! Perwake 2.44 GHz transmit driver, corner {corner}: port 1 RFIN, port 2 RFOUT\n")
        fh.write("! Written by scripts/s2p.py from the sp bench (signoff/perwake.toml) of the extracted\n")
        fh.write(f"! core (C-only extraction of the drawn cells), controls on; source {raw}\n")
        fh.write("# GHZ S RI R 50\n")
        for i in range(f.size):
            row = [f"{f[i] / 1e9:.6f}"]
            for k in ("s_1_1", "s_2_1", "s_1_2", "s_2_2"):
                row += [f"{s[k][i].real:.8e}", f"{s[k][i].imag:.8e}"]
            fh.write(" ".join(row) + "\n")
    return f.size


def main(argv: list[str]) -> int:
    if len(argv) != 2:
        print(__doc__.splitlines()[0], file=sys.stderr)
        return 2
    spec, out = Path(argv[0]), Path(argv[1])
    raws = sorted((spec / "sp").glob("*/sp.raw"))
    if not raws:
        print(f"s2p.py: no sp.raw under {spec / 'sp'}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    for raw in raws:
        corner = raw.parent.name
        n = write_s2p(raw, out / f"perwake_{corner}.s2p", corner)
        print(f"{out / f'perwake_{corner}.s2p'}: {n} frequencies")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
