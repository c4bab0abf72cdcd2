"""ngspice raw files: genuine ngspice output (made at test time by the decks in tests/cases; the
raw_cases fixture runs them) in
binary and ascii, real and complex; and every damaged file refused."""

import numpy as np
import pytest

from perwake.raw import RawError, base_name, parse_raw, read_plot, read_raw, write_raw



def test_binary_and_ascii_agree_real(raw_cases):
    b = read_plot(raw_cases / "rc_tran.raw", scale="time")
    a = read_plot(raw_cases / "rc_tran_ascii.raw", scale="time")
    assert b.names == ["time", "v(vin)", "v(vout)", "i(ic)", "vtp"]
    assert not b.is_complex and b.plotname == "Transient Analysis"
    assert b.n_points == a.n_points > 50
    np.testing.assert_allclose(b.data, a.data, rtol=1e-14, atol=1e-18)


def test_transient_values_match_the_circuit(raw_cases):
    """RC low-pass (1 kohm, 1 pF, tau = 1 ns) from a 1 V, 1 GHz sine at rest:
    vout = (sin wt - wtau cos wt + wtau e^(-t/tau)) / (1 + (wtau)^2); current into V1's + node
    is -(vin - vout)/R."""
    p = read_plot(raw_cases / "rc_tran.raw")
    t = p.vector("time")
    w, tau = 2 * np.pi * 1e9, 1e-9
    np.testing.assert_allclose(p.vector("vin"), np.sin(w * t), atol=1e-9)
    vout = (np.sin(w * t) - w * tau * np.cos(w * t) + w * tau * np.exp(-t / tau)) / (1 + (w * tau) ** 2)
    np.testing.assert_allclose(p.vector("vout"), vout, atol=2e-3)
    np.testing.assert_allclose(p.vector("ic"), -(p.vector("vin") - p.vector("vout")) / 1e3,
                               atol=1e-9)
    assert np.all(p.vector("vtp") == 0.4)
    assert p.vector("v(vout)") is not None and base_name("V(VOUT)") == "vout"


def t_network_s(f):
    """S of series 10 ohm, shunt 1 pF, series 10 ohm between 50 ohm ports, from its ABCD matrix:
    A = D = 1 + Z Y, B = 2 Z + Z^2 Y, C = Y; S11 = (A + B/Z0 - C Z0 - D) / den, S21 = 2 / den,
    den = A + B/Z0 + C Z0 + D."""
    z, z0 = 10.0, 50.0
    y = 2j * np.pi * f * 1e-12
    a = d = 1 + z * y
    b = 2 * z + z * z * y
    den = a + b / z0 + y * z0 + d
    return (a + b / z0 - y * z0 - d) / den, 2 / den


@pytest.mark.parametrize("name", ["rc_sp.raw", "rc_sp_ascii.raw"])
def test_complex_sparams_match_the_circuit(raw_cases, name):
    p = read_plot(raw_cases / name, scale="frequency")
    assert p.is_complex and p.plotname == "SP Analysis"
    f = p.vector("frequency")
    np.testing.assert_allclose(f, np.linspace(1e9, 2e9, 5))
    s11, s21 = t_network_s(f)
    np.testing.assert_allclose(p.vector("S_1_1", "complex"), s11, atol=1e-9)
    np.testing.assert_allclose(p.vector("s_2_1", "complex"), s21, atol=1e-9)
    np.testing.assert_allclose(p.vector("s_1_2", "complex"), s21, atol=1e-9)
    np.testing.assert_allclose(p.vector("s_2_2", "complex"), s11, atol=1e-9)
    with pytest.raises(RawError, match="complex"):
        p.vector("s_2_1", "real")


@pytest.mark.parametrize("name", ["rc_tran.raw", "rc_tran_ascii.raw", "rc_sp.raw", "rc_sp_ascii.raw"])
@pytest.mark.parametrize("binary", [True, False])
def test_write_read_round_trip(raw_cases, tmp_path, name, binary):
    p = read_plot(raw_cases / name)
    out = tmp_path / "copy.raw"
    write_raw(out, p.names, p.types, p.data, plotname=p.plotname, binary=binary)
    q = read_plot(out)
    assert q.names == p.names and q.flags == p.flags
    np.testing.assert_allclose(q.data, p.data, rtol=1e-14, atol=0)


def test_two_plots_in_one_file(raw_cases, tmp_path):
    buf = (raw_cases / "rc_tran.raw").read_bytes() + (raw_cases / "rc_sp_ascii.raw").read_bytes()
    plots = parse_raw(buf)
    assert [p.plotname for p in plots] == ["Transient Analysis", "SP Analysis"]
    (tmp_path / "two.raw").write_bytes(buf)
    with pytest.raises(RawError, match="2 plots"):
        read_plot(tmp_path / "two.raw")


def test_missing_vector_and_wrong_scale(raw_cases):
    p = read_plot(raw_cases / "rc_tran.raw")
    with pytest.raises(RawError, match="no vector 'vgp'"):
        p.vector("vgp")
    with pytest.raises(RawError, match="scale"):
        read_plot(raw_cases / "rc_tran.raw", scale="frequency")
    with pytest.raises(RawError, match="real"):
        p.vector("vout", "complex")


def test_missing_and_empty(tmp_path):
    with pytest.raises(RawError, match="not found"):
        read_raw(tmp_path / "none.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawError, match="empty"):
        read_raw(tmp_path / "empty.raw")
    (tmp_path / "blank.raw").write_bytes(b"\n\n  \n")
    with pytest.raises(RawError, match="no plot"):
        read_raw(tmp_path / "blank.raw")


@pytest.mark.parametrize("name", ["rc_tran.raw", "rc_sp.raw"])
@pytest.mark.parametrize("cut", [1, 8, 100])
def test_truncated_binary(raw_cases, name, cut):
    buf = (raw_cases / name).read_bytes()
    with pytest.raises(RawError, match="truncated"):
        parse_raw(buf[:-cut])


@pytest.mark.parametrize("name", ["rc_tran_ascii.raw", "rc_sp_ascii.raw"])
def test_truncated_ascii(raw_cases, name):
    buf = (raw_cases / name).read_bytes()
    with pytest.raises(RawError, match="truncated"):
        parse_raw(buf[: len(buf) * 2 // 3])


def test_truncated_header(raw_cases):
    buf = (raw_cases / "rc_tran.raw").read_bytes()
    with pytest.raises(RawError, match="truncated header"):
        parse_raw(buf[:buf.find(b"Binary:")])


def _replace(buf: bytes, old: bytes, new: bytes) -> bytes:
    assert old in buf
    return buf.replace(old, new, 1)


@pytest.mark.parametrize("old, new, match", [
    (b"No. Points: ", b"No. Pints: ", "garbled header"),
    (b"Flags: real", b"Flags: rael", "flags"),
    (b"No. Variables: 5", b"No. Variables: 4", "variables"),
    (b"No. Variables: 5", b"No. Variables: five", "No. Variables"),
    (b"\t2\tv(vout)\tvoltage", b"\t7\tv(vout)\tvoltage", "variable line"),
    (b"Binary:", b"Binery:", "garbled header"),
])
def test_garbled_binary_headers(raw_cases, old, new, match):
    buf = (raw_cases / "rc_tran.raw").read_bytes()
    with pytest.raises(RawError, match=match):
        parse_raw(_replace(buf, old, new))


def test_garbled_binary_data(raw_cases):
    """Extra bytes after the declared data are neither a plot nor padding."""
    buf = (raw_cases / "rc_tran.raw").read_bytes()
    with pytest.raises(RawError):
        parse_raw(buf + b"\x01\x02\x03garbage")


def test_garbled_ascii_values(raw_cases):
    buf = (raw_cases / "rc_tran_ascii.raw").read_bytes()
    lines = buf.split(b"\n")
    i = lines.index(b"Values:") + 3
    bad = b"\n".join(lines[:i] + [b"\t4.0e-01x"] + lines[i + 1:])
    with pytest.raises(RawError, match="garbled"):
        parse_raw(bad)
    buf_c = (raw_cases / "rc_sp_ascii.raw").read_bytes()
    with pytest.raises(RawError, match="garbled"):
        parse_raw(_replace(buf_c, b" 1\t1.250000000000000e+09,", b" 9\t1.250000000000000e+09,"))


def test_nan_is_refused(raw_cases, tmp_path):
    p = read_plot(raw_cases / "rc_tran.raw")
    data = p.data.copy()
    data[2, 17] = np.nan
    write_raw(tmp_path / "nan.raw", p.names, p.types, data)
    q = read_plot(tmp_path / "nan.raw")
    q.vector("vin")
    with pytest.raises(RawError, match="non-finite"):
        q.vector("vout")
