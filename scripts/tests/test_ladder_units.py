import sys
from fractions import Fraction
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
CASES = Path(__file__).resolve().parents[2] / "tests" / "cases" / "ladder_units"

import ladder_units as lu


def test_network_value_devices_and_variance():
    value, devices, variance = lu.parse("(u+u)|u")
    assert value == Fraction(2, 3)
    assert devices == 3
    # series pair has variance 2, the parallel combination weights each branch by (r / r_branch)^4
    assert variance == Fraction(2, 9)


def test_series_and_parallel_are_not_swapped():
    assert lu.parse("u+u+u")[0] == 3
    assert lu.parse("u|u|u")[0] == Fraction(1, 3)
    assert lu.parse("u+(u|u)")[0] == Fraction(3, 2)


@pytest.mark.parametrize("expr", ["", "(u+u", "u+", "u+|u", "u+u|u", "x", "u)", "(u+u))"])
def test_garbled_network_fails(expr):
    with pytest.raises(ValueError):
        lu.parse(expr)


def test_trip_error_known_answer_and_sign():
    assert lu.trip_error_mv(0.3, 0) == pytest.approx(0, abs=1e-9)
    assert lu.trip_error_mv(0.3 / 1.15, 7) == pytest.approx(0, abs=1e-9)
    # a tap ratio below target trips at a higher rail
    assert lu.trip_error_mv(0.3 / 1.003, 0) == pytest.approx(3.0, rel=1e-6)
    assert lu.trip_error_mv(0.3 / 0.997, 0) == pytest.approx(-3.0, rel=1e-6)
    assert lu.trip_error_mv(0.3 / (1.0 + 3 * 0.15 / 7 + 0.0021), 3) == pytest.approx(2.1, rel=1e-6)


def test_trip_error_rejects_impossible_ratio():
    for k in (0, 1, -0.2, 1.5):
        with pytest.raises(ValueError):
            lu.trip_error_mv(k, 0)


@pytest.mark.parametrize("values, index, value", [
    ([1.0, -3.0, 2.0], 1, -3.0),
    ([2.0, -3.0, 1.0], 1, -3.0),
    ([-1.0, 3.0], 1, 3.0),
    ([3.0, -1.0], 0, 3.0),
])
def test_worst_picks_largest_magnitude_in_either_order(values, index, value):
    assert lu.worst(values) == (index, value)


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        lu.worst([])


def test_evaluate_uniform_ladder():
    design = lu.evaluate(["u"] * 9)
    assert design["units"] == 9
    assert design["total"] == 9
    assert design["ratios"] == pytest.approx([(8 - c) / 9 for c in range(8)])
    # bottom tap: one unit below, eight above
    k = 1 / 9
    expected = ((8 / 81) ** 2 * 1 + (1 / 81) ** 2 * 8) / k ** 2
    assert design["rel_variance"][7] == pytest.approx(expected)


def test_evaluate_needs_nine_elements():
    with pytest.raises(ValueError):
        lu.evaluate(["u"] * 8)


def test_mim_side_gives_the_capacitance():
    side = lu.mim_side(150e-15)
    assert lu.C_AREA * side ** 2 + 4 * lu.C_PERIM * side == pytest.approx(150e-15, rel=1e-9)


SMALL = ["u+u", "u|u", "u", "u|u", "u", "u|u", "u", "u|u", "u+u+u+u+u"]


def small_ladder(monkeypatch, junctions=(1, 3), wire=None):
    monkeypatch.setattr(lu, "JUNCTIONS", junctions)
    monkeypatch.setattr(lu, "WIRE_CHARGE", wire or [0.0] * (lu.CODES + len(junctions)))
    return lu.evaluate(SMALL), {"w": 2.0, "l": 5.0}


def test_compensation_without_parasitics_is_the_plain_ratio(monkeypatch):
    for name in ("CA_RHIGH", "CP_RHIGH", "MUX_PIN_VSS", "MUX_PIN_VDD"):
        monkeypatch.setattr(lu, name, 0.0)
    design, unit = small_ladder(monkeypatch)
    up, down, ratios = lu.compensation(design, unit, c_tap=1e-12, c_junction=0.5e-12)
    assert ratios[:lu.CODES] == pytest.approx(design["ratios"], rel=1e-12)
    # junctions 1 and 3 units above t0 on a top chain of 5, t0 at 7 of 12 units
    assert ratios[lu.CODES:] == pytest.approx([8 / 12, 10 / 12], rel=1e-12)
    for k, u, d in zip(ratios[:lu.CODES], up, down):
        assert u == pytest.approx(k * 1e-12)
        assert d == pytest.approx((1 - k) * 1e-12)
    for k, u, d in zip(ratios[lu.CODES:], up[lu.CODES:], down[lu.CODES:]):
        assert u == pytest.approx(k * 0.5e-12)
        assert d == pytest.approx((1 - k) * 0.5e-12)


def test_body_capacitance_cuts_the_vss_capacitor(monkeypatch):
    design, unit = small_ladder(monkeypatch)
    up, down, ratios = lu.compensation(design, unit, c_tap=1e-12, c_junction=0.5e-12)
    for k, d in zip(ratios[:lu.CODES], down):
        assert d < (1 - k) * 1e-12
    # a junction keeps its plain vss capacitor and carries its charge on the one to vdd
    for k, u, d in zip(ratios[lu.CODES:], up[lu.CODES:], down[lu.CODES:]):
        assert d == pytest.approx((1 - k) * 0.5e-12)
        assert u > k * 0.5e-12


def test_wiring_charge_moves_the_right_capacitor(monkeypatch):
    base = lu.compensation(*small_ladder(monkeypatch), c_tap=1e-12, c_junction=0.5e-12)
    wire = [0.0] * (lu.CODES + 2)
    wire[3] = 2e-15
    wire[lu.CODES + 1] = 1e-15
    up, down, ratios = lu.compensation(*small_ladder(monkeypatch, wire=wire), c_tap=1e-12, c_junction=0.5e-12)
    # t3's vss capacitor gives up the charge over its ratio, the second junction's vdd capacitor
    # takes it on over one minus its ratio, and nothing else moves
    assert base[1][3] - down[3] == pytest.approx(2e-15 / ratios[3])
    assert up[lu.CODES + 1] - base[0][lu.CODES + 1] == pytest.approx(1e-15 / (1 - ratios[lu.CODES + 1]))
    others = [i for i in range(lu.CODES + 2) if i not in (3, lu.CODES + 1)]
    assert [up[i] for i in others] == pytest.approx([base[0][i] for i in others])
    assert [down[i] for i in others] == pytest.approx([base[1][i] for i in others])


@pytest.mark.parametrize("junctions", [(3, 1), (1, 5), (0, 2)])
def test_junctions_off_the_top_chain_fail(monkeypatch, junctions):
    design, _ = small_ladder(monkeypatch)
    with pytest.raises(ValueError):
        lu.split_top(design, junctions)


def test_chosen_ladder_meets_grid_and_sigma():
    design, unit = lu.build()
    assert max(abs(e) for e in design["errors_mv"]) <= lu.GRID_LIMIT_MV
    assert unit["sigma_pct"] <= lu.SIGMA_PCT
    assert design["units"] <= lu.MAX_UNITS
    assert 0.9 * lu.R_TOTAL < unit["r_unit"] * float(design["total"]) < 1.1 * lu.R_TOTAL


def test_netlist_has_both_ladders_and_is_marked_generated():
    design, unit = lu.build()
    text = lu.netlist(design, unit)
    lines = text.splitlines()
    assert "generated by scripts/ladder_units.py" in lines[0]
    assert sum(1 for line in lines if line.startswith("xrm")) == design["units"]
    assert sum(1 for line in lines if line.startswith("xrr")) == design["units"]
    assert sum(1 for line in lines if " cap_cmim " in line) == 4 * (lu.CODES + len(lu.JUNCTIONS))
    # junction nodes on both ladders, every one with its two capacitors
    for name in lu.junction_names("jm") + lu.junction_names("jr"):
        assert sum(1 for line in lines if line.split()[1:2] == [name] and " cap_cmim " in line) == 2


def test_search_band_wider_than_the_grid_limit_fails():
    with pytest.raises(ValueError):
        lu.search(grid_mv=lu.GRID_LIMIT_MV + 0.5)


def test_committed_netlist_is_current():
    assert lu.main(["--check"]) == 0


def test_wiring_charge_known_ladder():
    charge = lu.wiring_charge((CASES / "wiring.spice").read_text(), junctions=())
    # n1 sits at 0.9 between t0 and vdd, so half of its 0.9 fF reaches t0; t3 at 0.5 holds 2 fF;
    # t5 (0.3) and t4 (0.4) share 1 fF; r0 is outside the ladder and held, t6 sits at 0.2
    expected = [0.45, 0, 0, 1.0, 0.1, -0.1, 0.1, 0]
    assert [q * 1e15 for q in charge] == pytest.approx(expected, abs=1e-9)


def test_wiring_charge_held_junction_keeps_its_own_charge():
    charge = lu.wiring_charge((CASES / "wiring.spice").read_text(), junctions=(1,))
    # n1, one unit above t0, is now held: all of its 0.9 fF stays there and none reaches t0
    expected = [0, 0, 0, 1.0, 0.1, -0.1, 0.1, 0, 0.9]
    assert [q * 1e15 for q in charge] == pytest.approx(expected, abs=1e-9)


def test_wiring_charge_junction_past_the_chain_fails():
    with pytest.raises(ValueError):
        lu.wiring_charge((CASES / "wiring.spice").read_text(), junctions=(2,))


def test_wiring_charge_is_positive_for_a_tap_loaded_to_vss():
    text = (CASES / "wiring.spice").read_text().replace("C1 t3 vss 2e-15", "C1 t3 vdd 2e-15")
    charge = lu.wiring_charge(text, junctions=())
    assert charge[3] * 1e15 == pytest.approx(-1.0)


@pytest.mark.parametrize("old, new", [
    ("C0 n1 vss 1f", "C0 n1 vss 1x"),
    ("C0 n1 vss 1f", "C0 n1 vss"),
    ("X4 t4 t3", "X4 t4 t9"),
])
def test_wiring_charge_garbled_netlist_fails(old, new):
    text = (CASES / "wiring.spice").read_text().replace(old, new)
    with pytest.raises(ValueError):
        lu.wiring_charge(text, junctions=())


def test_wiring_option_prints_every_tap(capsys, monkeypatch):
    monkeypatch.setattr(lu, "JUNCTIONS", ())
    assert lu.main(["--wiring", str(CASES / "wiring.spice")]) == 0
    line = capsys.readouterr().out.strip()
    assert line == "WIRE_CHARGE = [0.45e-15, 0.00e-15, 0.00e-15, 1.00e-15, 0.10e-15, -0.10e-15, 0.10e-15, 0.00e-15]"


def test_wiring_constant_has_one_value_a_tap_and_junction():
    assert len(lu.WIRE_CHARGE) == lu.CODES + len(lu.JUNCTIONS)


def test_wiring_charge_without_units_fails():
    with pytest.raises(ValueError):
        lu.wiring_charge("C0 t0 vss 1f\n")
