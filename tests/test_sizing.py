import math

import pytest

import delay
import gmid
import tables


def test_gm_rows_known_point():
    # 10 uA with 200 uS and 2 uS of gds over 2 um, cgg 10 fF
    rows = gmid.gm_rows([(0.8, 10e-6, 200e-6, 2e-6, 10e-15, 0.5)], "n")
    assert rows[0]["gm_id"] == pytest.approx(20.0)
    assert rows[0]["gm_gds"] == pytest.approx(100.0)
    assert rows[0]["id_per_um"] == pytest.approx(5e-6)
    assert rows[0]["vov"] == pytest.approx(0.3)
    assert rows[0]["ft_hz"] == pytest.approx(200e-6 / (2 * math.pi * 10e-15))


def test_gm_rows_pmos_signs_folded():
    rows = gmid.gm_rows([(-0.8, -10e-6, 200e-6, 2e-6, 10e-15, -0.5)], "p")
    assert rows[0]["vgs"] == pytest.approx(0.8)
    assert rows[0]["vov"] == pytest.approx(0.3)


def test_ron_known_point():
    rows = gmid.ron_rows([(0.85, 1e-6)])
    assert rows[0]["ron_ohm_um"] == pytest.approx(gmid.RON_VDS / 1e-6 * gmid.WIDTH)


def test_read_table_garbled(tmp_path):
    path = tmp_path / "gm.dat"
    path.write_text("header\n")
    with pytest.raises(ValueError):
        gmid.read_table(path)
    path.write_text("header\n0.1 abc\n0.2 0.3\n")
    with pytest.raises(ValueError):
        gmid.read_table(path)


def test_interpolate_both_orders():
    rising = [{"x": 1.0, "y": 10.0}, {"x": 2.0, "y": 20.0}]
    falling = [{"x": 2.0, "y": 20.0}, {"x": 1.0, "y": 10.0}]
    assert tables.interpolate(rising, "x", 1.25, "y") == pytest.approx(12.5)
    assert tables.interpolate(falling, "x", 1.25, "y") == pytest.approx(12.5)
    with pytest.raises(ValueError):
        tables.interpolate(rising, "x", 3.0, "y")


def test_gate_ron_parallel(monkeypatch):
    values = {"n": 4000.0, "p": 12000.0}
    monkeypatch.setattr(tables, "ron", lambda device, length, corner, vs: values[device])
    assert tables.gate_ron("n", 2.0, "p", 2.0, "tt", 0.85) == pytest.approx(1500.0)


def test_delay_parse_known_and_missing():
    lines = []
    for gate in delay.GATES:
        for index in range(len(delay.LOADS_FF)):
            lines.append(f"{gate}_fall_{index}          =  {1e-10 * (index + 1):e} targ= 1 trig= 0")
            lines.append(f"{gate}_rise_{index}          =  {2e-10 * (index + 1):e} targ= 1 trig= 0")
    rows = delay.parse("\n".join(lines))
    assert rows[0]["fall_ns"] == pytest.approx(0.1)
    assert rows[0]["rise_ns"] == pytest.approx(0.2)
    with pytest.raises(ValueError):
        delay.parse("\n".join(lines[:-1]))
