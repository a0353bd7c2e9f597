import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tests/rtl"))
import run_bench  # noqa: E402

GOOD = "cases = 250\nreset_unknowns = 0\nfailures = 3\nbench finished\n"


def test_figures_known():
    assert run_bench.read_figures(GOOD) == {"cases": 250, "reset_unknowns": 0, "failures": 3}


def test_figures_among_other_lines():
    text = "FAIL 12 ns: flag wrong at sel 3\n" + GOOD + "tb.sv:256: $finish called\n"
    assert run_bench.read_figures(text)["failures"] == 3


@pytest.mark.parametrize("text", [
    GOOD.replace("failures = 3\n", ""),
    GOOD + "failures = 0\n",
    GOOD.replace("failures = 3", "failures = x"),
    GOOD.replace("failures = 3", "failures = -1"),
    GOOD.replace("bench finished\n", ""),
    GOOD.replace("cases = 250", "cases = 0"),
    "",
])
def test_figures_missing_or_garbled(text):
    with pytest.raises(run_bench.BenchError):
        run_bench.read_figures(text)


def test_warnings_outside_the_kit_models():
    kit = [Path("/work/sg13g2_stdcell_noifnone.v"), Path("/kit/sg13g2_udp.v")]
    messages = ("/work/sg13g2_stdcell_noifnone.v:2981: warning: implicit definition of wire 'n1'.\n"
                "tb.sv:20: warning: Port 3 (sel) of ledtrip_ctrl expects 3 bits, got 2.\n")
    assert run_bench.own_warnings(messages, kit) == [messages.splitlines()[1]]
    assert run_bench.own_warnings(messages.splitlines()[0], kit) == []
