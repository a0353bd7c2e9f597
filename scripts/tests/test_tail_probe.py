import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
import tail_probe  # noqa: E402

LATCH = """* latch
.subckt latch inp inn clk outp outn vdd vss
* tail
xmt cs ck vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xm3 o1 o2 x1 vdd sg13_lv_pmos w=12u l=0.2u
xm4 o2 o1 x2 vdd sg13_lv_pmos w=12u l=0.2u
xm5 o1 o2 vss vss sg13_lv_nmos w=9u l=0.2u
xm6 o2 o1 vss vss sg13_lv_nmos w=9u l=0.2u
xcw1 x1 vss cparasitic c=3f
.ends latch
"""


def body():
    return tail_probe.latch_body(LATCH)


def offsets(narrow, wide):
    """Offsets in mV from base offsets and the (s3, s5) shifts of each tail."""
    table = {}
    for tail, (base, shift3, shift5) in (("narrow", narrow), ("wide", wide)):
        table[(tail, "none")] = base
        table[(tail, "m3")] = base + shift3
        table[(tail, "m5")] = base + shift5
    return table


def test_body_needs_the_latch():
    with pytest.raises(ValueError):
        tail_probe.latch_body("* nothing\n.subckt other a b\n.ends\n")
    with pytest.raises(ValueError):
        tail_probe.latch_body(LATCH.replace("vdd vss\n", "vdd vss wt=0.8u\n", 1))


def test_shift_sits_on_the_named_gate_only():
    copy = tail_probe.probe_copy(body(), "probe", "narrow", "m3")
    assert "xm3 o1 shifted_gate x1 vdd sg13_lv_pmos w=12u l=0.2u" in copy
    assert "vshift shifted_gate o2 dc 0.01" in copy
    assert "xm5 o1 o2 vss vss sg13_lv_nmos w=9u l=0.2u" in copy
    copy = tail_probe.probe_copy(body(), "probe", "narrow", "m5")
    assert "xm5 o1 shifted_gate vss vss sg13_lv_nmos w=9u l=0.2u" in copy
    assert "xm3 o1 o2 x1 vdd sg13_lv_pmos w=12u l=0.2u" in copy
    assert copy[0].startswith(".subckt probe ") and copy[-1] == ".ends probe"


def test_wide_tail_replaces_every_tail_device():
    stacked = LATCH.replace("xmt cs ck vdd vdd sg13_lv_pmos w=0.8u l=0.13u",
                            "xmt1 cs ck mt vdd sg13_lv_pmos w=0.8u l=0.13u\n"
                            "xmt2 mt ck vdd vdd sg13_lv_pmos w=0.8u l=0.13u")
    copy = tail_probe.probe_copy(tail_probe.latch_body(stacked), "probe", "wide", "none")
    tails = [line for line in copy if line.startswith("xmt")]
    assert tails == [tail_probe.WIDE_TAIL]
    narrow = tail_probe.probe_copy(tail_probe.latch_body(stacked), "probe", "narrow", "none")
    assert len([line for line in narrow if line.startswith("xmt")]) == 2


def test_own_wire_loads_replace_the_schematic_ones():
    copy = tail_probe.probe_copy(body(), "probe", "narrow", "none")
    loads = [line for line in copy if "cparasitic" in line]
    assert len(loads) == len(tail_probe.WIRE_LOADS)
    assert "xcw1 x1 vss cparasitic c=12.5f" in loads


def test_missing_device_fails():
    with pytest.raises(ValueError):
        tail_probe.probe_copy(tail_probe.latch_body(LATCH.replace("xmt ", "xmx ")), "probe", "narrow", "none")
    with pytest.raises(ValueError):
        tail_probe.probe_copy(tail_probe.latch_body(LATCH.replace("xm5 ", "xm9 ")), "probe", "narrow", "m5")


def test_known_sensitivities():
    result = tail_probe.figures(offsets((0.2, -5.0, 3.0), (-0.1, 8.0, -6.0)))
    assert result["s3_narrow"] == pytest.approx(0.5)
    assert result["s5_narrow"] == pytest.approx(0.3)
    assert result["s3_wide"] == pytest.approx(0.8)
    assert result["s5_wide"] == pytest.approx(0.6)
    assert result["s3_ratio"] == pytest.approx(0.625)
    assert result["s5_ratio"] == pytest.approx(0.5)
    assert result["vos_narrow_mv"] == pytest.approx(0.2)


def test_worst_ratio_in_both_orders():
    first = tail_probe.figures(offsets((0, 5.0, 3.0), (0, 8.0, 6.0)))
    second = tail_probe.figures(offsets((0, 5.0, 3.0), (0, 10.0, 4.0)))
    assert first["tail_ratio"] == pytest.approx(0.625)
    assert second["tail_ratio"] == pytest.approx(0.75)


def test_results_read_from_the_log():
    lines = [f"probe_vos{index} = {0.1 * index}\nprobe_ok{index} = 1" for index in range(6)]
    read = tail_probe.read_results("noise line\n" + "\n".join(lines))
    assert read[("wide", "m5")] == pytest.approx(0.5)
    assert read[("narrow", "none")] == pytest.approx(0.0)


def test_garbled_or_failed_results_fail():
    good = [f"probe_vos{index} = 0.1\nprobe_ok{index} = 1" for index in range(6)]
    with pytest.raises(ValueError):
        tail_probe.read_results("\n".join(good[:5]))
    with pytest.raises(ValueError):
        tail_probe.read_results("\n".join(good[:5] + ["probe_vos5 = 0.1\nprobe_ok5 = 0"]))
    with pytest.raises(ValueError):
        tail_probe.read_results("\n".join(good[:5] + ["probe_vos5 = 19.999\nprobe_ok5 = 1"]))
    with pytest.raises(ValueError):
        tail_probe.read_results("\n".join(good[:5] + ["probe_vos5 = nonsense\nprobe_ok5 = 1"]))
