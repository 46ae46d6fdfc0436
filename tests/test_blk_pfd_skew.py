"""Phase detector input skew bench readings"""
import numpy as np
import pytest

from benches import blk_pfd_skew, spice

VDD = 1.2
PER = 5e-9

DIV32 = """* feedback divider
.subckt div32 inp inn div_clk vbn vdd vss
xd2 inp inn h2p h2n vbn vdd vss cml_div2
xcc h2p h2n c2 vbn vdd vss cml2cmos
xt1 c2 c4 vdd vss tspc_div2
xt2 c4 c8 vdd vss tspc_div2
xt4 c8 c32 vdd vss tspc_div2
xdn div_clk c32 vss vss sg13_lv_nmos w=2u l=0.13u
* wire loads
cw3 c2 vss 3f
cw4 c4 vss 2f
cw7 div_clk vss 15f
.ends div32
"""


def pulse(t, t_rise, width, edge):
    """A pulse of WIDTH whose edges cross mid-level at T_RISE and T_RISE + WIDTH."""
    up = np.clip((t - t_rise + edge / 2) / edge, 0, 1)
    down = np.clip((t - t_rise - width + edge / 2) / edge, 0, 1)
    return VDD * (up - down)


def clock(t, t_first, edge):
    return sum(pulse(t, t_first + k * PER, PER / 2, edge) for k in range(4))


def write_waves(path, error, up_delay, dn_delay, reset, ref_edge=50e-12, div_edge=87e-12):
    """Both outputs rise their delay after their inputs and fall together RESET after the later."""
    t = np.arange(0, 4 * PER, 0.5e-12)
    t_ref, t_div = 1e-9, 1e-9 + error
    up, dn = 0 * t, 0 * t
    for k in range(4):
        t_up, t_dn = t_ref + k * PER + up_delay, t_div + k * PER + dn_delay
        t_off = max(t_up, t_dn) + reset
        up += pulse(t, t_up, t_off - t_up, 20e-12)
        dn += pulse(t, t_dn, t_off - t_dn, 20e-12)
    cols = np.column_stack([t, clock(t, t_ref, ref_edge), clock(t, t_div, div_edge), up, dn])
    with open(path, "w") as fh:
        fh.write("time v(ref_clk) v(div_clk) v(up) v(dn)\n")
        np.savetxt(fh, cols)


def test_tail_cuts_the_front_and_its_loads(tmp_path):
    path = tmp_path / "div32.sp"
    path.write_text(DIV32)
    tail = blk_pfd_skew.tail_netlist(path)
    print(tail)
    assert tail.startswith(".subckt div32_tail c4 div_clk vdd vss\n")
    assert "xt1" not in tail and "xcc" not in tail and "cw3" not in tail
    for kept in ("xt2", "xt4", "xdn", "cw4", "cw7"):
        assert kept in tail


def test_tail_without_a_front_stage_fails(tmp_path):
    path = tmp_path / "div32.sp"
    path.write_text(DIV32.replace("xcc h2p", "xc2 h2p"))
    with pytest.raises(spice.SimError, match="xcc"):
        blk_pfd_skew.tail_netlist(path)


def test_judge_reads_the_skew(tmp_path):
    path = tmp_path / "pfd.dat"
    write_waves(path, error=-5e-12, up_delay=470e-12, dn_delay=480e-12, reset=440e-12)
    fig = blk_pfd_skew.judge(path, VDD)
    print(fig)
    assert fig["error_ps"] == pytest.approx(-5.0, abs=0.05)
    assert fig["up_delay_ps"] == pytest.approx(470.0, abs=0.05)
    assert fig["dn_delay_ps"] == pytest.approx(480.0, abs=0.05)
    assert fig["rise_skew_ps"] == pytest.approx(-10.0, abs=0.05)
    assert fig["skew_ps"] == pytest.approx(10.0, abs=0.05)
    assert fig["ref_edge_ps"] == pytest.approx(30.0, abs=0.1)
    assert fig["div_edge_ps"] == pytest.approx(0.6 * 87.0, abs=0.1)


def test_judge_without_pulses_fails(tmp_path):
    path = tmp_path / "pfd.dat"
    t = np.arange(0, 4 * PER, 0.5e-12)
    cols = np.column_stack([t, clock(t, 1e-9, 50e-12), clock(t, 1e-9, 50e-12), 0 * t, 0 * t])
    with open(path, "w") as fh:
        fh.write("time v(ref_clk) v(div_clk) v(up) v(dn)\n")
        np.savetxt(fh, cols)
    with pytest.raises(spice.SimError, match="pulse is missing"):
        blk_pfd_skew.judge(path, VDD)
