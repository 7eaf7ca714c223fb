import re
from pathlib import Path

import pytest

from latrel.spice import SimulationError, run

ROOT = Path(__file__).parent.parent
IDEAL = Path(__file__).parent / "cases" / "frontend" / "ideal_term.spice"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def bench_deck(folder, cells=None, **params):
    """Termination bench with the ideal stand-ins in place of the cells."""
    text = IDEAL.read_text() if cells is None else cells
    for name, value in params.items():
        pattern = re.compile(rf"\b{name}=\S+")
        if not pattern.search(text):
            raise KeyError(name)
        text = pattern.sub(f"{name}={value}", text, count=1)
    (folder / "ideal_term.spice").write_text(text)
    lines = (ROOT / "benches" / "rx_term.sp").read_text().splitlines()
    deck = [lines[0], ".param vdd=1.8", ".include ideal_term.spice"] + lines[1:]
    path = folder / "rx_term.sp"
    path.write_text("\n".join(deck) + "\n")
    return path


def figures(folder, **params):
    log = run(bench_deck(folder, **params), folder)
    return {name: float(value) for name, value in FIGURE.findall(log.read_text())}


def test_known_resistance_and_capacitance(tmp_path):
    result = figures(tmp_path)
    assert result["r_diff_ohm"] == pytest.approx(100, abs=0.01)
    assert result["pad_cap_ff"] == pytest.approx(200, abs=0.1)


@pytest.mark.parametrize("rp, rn", [(30, 90), (90, 30)])
def test_unequal_halves_add(tmp_path, rp, rn):
    result = figures(tmp_path, ideal_rp=rp, ideal_rn=rn)
    assert result["r_diff_ohm"] == pytest.approx(120, abs=0.01)


def test_capacitance_scales(tmp_path):
    result = figures(tmp_path, ideal_cpad="100f")
    assert result["pad_cap_ff"] == pytest.approx(100, abs=0.1)


def test_missing_termination_fails(tmp_path):
    cells = IDEAL.read_text().split(".subckt rx_term")[0]
    with pytest.raises(SimulationError):
        run(bench_deck(tmp_path, cells=cells), tmp_path)
