"""Bench runner"""
import pytest

from benches import spice


def test_every_locked_corner_has_a_header():
    for name, lib in (("tt", "mos_tt"), ("ss", "mos_ss"), ("ff", "mos_ff")):
        corner = spice.limits_corner(name)
        text = spice.header(corner)
        assert f"cornerMOSlv.lib {lib}" in text
        assert f".param vdd={corner.vdd}" in text
        assert ".param line_r=" in text and ".param line_c=" in text


def test_slow_corner_takes_worst_case_passives():
    text = spice.header(spice.limits_corner("ss"))
    assert "res_wcs" in text and "cap_wcs" in text and ".temp 125" in text


def test_unknown_corner_is_refused():
    with pytest.raises(spice.SimError):
        spice.limits_corner("nokit")


def test_run_reads_figures_and_fails_on_a_missing_measure(tmp_path):
    deck = """* two resistors
v1 a 0 1.2
r1 a b 1k
r2 b 0 1k
.control
op
let vb = v(b)
echo "RESULT vb $&vb"
.endc
.end
"""
    out = spice.run(deck, tmp_path / "ok", need=["vb"])
    assert out["vb"] == pytest.approx(0.6)
    with pytest.raises(spice.SimError):
        spice.run(deck, tmp_path / "missing", need=["vb", "vc"])


def test_run_fails_on_an_ngspice_error(tmp_path):
    deck = "* broken\nv1 a 0 1\nr1 a 0 nosuchvalue\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SimError):
        spice.run(deck, tmp_path / "err")


# drawn leaves by hand

def test_a_drawn_leaf_by_hand_needs_its_extraction(monkeypatch, tmp_path):
    print("drawn leaf with no extracted netlist")
    monkeypatch.delenv("SCHEMATIC", raising=False)
    monkeypatch.setattr(spice, "EXTRACTED", tmp_path)
    with pytest.raises(spice.SimError):
        spice.leaf_file("cml_div2")


def test_a_drawn_leaf_by_hand_takes_its_extraction(monkeypatch, tmp_path):
    print("drawn leaf with its extracted netlist")
    monkeypatch.delenv("SCHEMATIC", raising=False)
    monkeypatch.setattr(spice, "EXTRACTED", tmp_path)
    (tmp_path / "cml_div2.spice").write_text(".subckt cml_div2 inp inn outp outn vbn vdd vss\n.ends\n")
    assert spice.leaf_file("cml_div2") == tmp_path / "cml_div2.spice"
    assert spice.leaf_file("tap_buf") == spice.IP / "tap_buf.sp"
    assert str(tmp_path / "cml_div2.spice") in spice.blocks()


def test_schematic_takes_the_drawn_leaf_from_ip(monkeypatch, tmp_path):
    print("drawn leaf by its schematic")
    monkeypatch.setenv("SCHEMATIC", "1")
    monkeypatch.setattr(spice, "EXTRACTED", tmp_path)
    assert spice.leaf_file("cml_div2") == spice.IP / "cml_div2.sp"


def test_window_follows_the_supply():
    print("vref_lo, vmid and vref_hi from the bias block's ladder at 1.14, 1.2 and 1.26 V")
    for vdd, known in ((1.14, (0.332, 0.570, 0.808)), (1.2, (0.350, 0.600, 0.850)),
                       (1.26, (0.3675, 0.630, 0.8925))):
        got = spice.window(vdd)
        print(f"{vdd} V: {got}")
        assert got == pytest.approx(known, abs=1e-3)
