import math
from pathlib import Path

import pytest

from latrel.termination import RESET_CODE, instance_line, measure, pick_code, read_points, trim_levels
from latrel.spice import SimulationError
from stand_ins import without_cell

IDEAL = Path(__file__).parent / "cases" / "frontend" / "ideal_term.spice"
RISING = [82.3, 86.4, 90.7, 95.2, 100.9, 105.0, 110.3, 115.8]


def stand_in_env(folder, text=None, **params):
    text = IDEAL.read_text() if text is None else text
    for name, value in params.items():
        if f"{name}=" not in text:
            raise KeyError(name)
        start = text.index(f"{name}=")
        end = start + len(text[start:].split()[0])
        text = text[:start] + f"{name}={value}" + text[end:]
    (folder / "cells.spice").write_text(text)
    (folder / "header.spice").write_text(".param vdd=1.8\n")
    return {"header": str(folder / "header.spice"), "netlist": str(folder / "cells.spice"), "vdd": 1.8}


# CODE CHOICE

def test_pick_known_answer():
    assert pick_code(RISING) == 4


@pytest.mark.parametrize("ohms, code", [([90, 94, 97.5, 102.6, 108, 113, 118, 124], 2),
                                        ([90, 94, 97.0, 102.6, 108, 113, 118, 124], 3)])
def test_pick_either_side_of_target(ohms, code):
    assert pick_code(ohms) == code
    assert pick_code(ohms[::-1]) == 7 - code


def test_pick_nearest_in_ohms_not_in_ratio():
    # 95 is 5 ohm low and 105.2 is 5.2 ohm high, but 105.2 is nearer as a ratio
    assert pick_code([80, 84, 88, 95, 105.2, 110, 115, 120]) == 3
    assert pick_code([120, 115, 110, 105.2, 95, 88, 84, 80]) == 4


def test_pick_tie_takes_the_lower_code():
    assert pick_code([80, 84, 88, 96, 104, 110, 115, 120]) == 3
    assert pick_code([120, 115, 110, 104, 96, 88, 84, 80]) == 3


@pytest.mark.parametrize("ohms", [RISING[:7], RISING + [120], [], None, "abc", 100,
                                  RISING[:7] + [math.nan], RISING[:7] + [math.inf],
                                  RISING[:7] + [-100], RISING[:7] + [0], RISING[:7] + ["x"]])
def test_pick_refuses_garbled_measurement(ohms):
    with pytest.raises(ValueError):
        pick_code(ohms)


# CODE BITS

@pytest.mark.parametrize("code, bits", [(4, "vdd 0 0"), (1, "0 0 vdd"), (6, "vdd vdd 0"), (0, "0 0 0")])
def test_instance_ties_bits(code, bits):
    assert instance_line("xterm", "rxp", "rxn", code, "vdd", "0") == f"xterm rxp rxn {bits} vdd 0 rx_term"


@pytest.mark.parametrize("code", [8, -1, 2.0, True, "3", None])
def test_instance_refuses_bad_code(code):
    with pytest.raises(ValueError):
        instance_line("xterm", "rxp", "rxn", code, "vdd", "0")
    with pytest.raises(ValueError):
        trim_levels(code)


def test_levels_msb_first():
    assert trim_levels(RESET_CODE) == {"term2": 1, "term1": 0, "term0": 0}
    assert list(trim_levels(3).items()) == [("term2", 0), ("term1", 1), ("term0", 1)]


@pytest.mark.parametrize("node", ["", "rx p", None])
def test_instance_refuses_bad_node(node):
    with pytest.raises(ValueError):
        instance_line("xterm", node, "rxn", RESET_CODE, "vdd", "0")


# LOG READING

def test_points_in_code_order(tmp_path):
    log = tmp_path / "term.log"
    log.write_text("".join(f"term_ohm {code} {RISING[code]}\n" for code in (3, 0, 7, 1, 6, 2, 5, 4)))
    assert read_points(log) == RISING


@pytest.mark.parametrize("lines", [["term_ohm 3 abc"], ["term_ohm 3"], ["term_ohm 3 95 1"], ["term_ohm 8 95"],
                                   ["term_ohm 3 95", "term_ohm 3 96"], []])
def test_points_refuse_garbled_log(tmp_path, lines):
    log = tmp_path / "term.log"
    codes = [code for code in range(8) if code != 3]
    log.write_text("".join(f"term_ohm {code} {RISING[code]}\n" for code in codes) + "\n".join(lines) + "\n")
    with pytest.raises(SimulationError):
        read_points(log)


# MEASUREMENT ON STAND-INS

@pytest.mark.parametrize("side, code", [(55, 2), (45, 6), (50, 4)])
def test_measure_known_answer(tmp_path, side, code):
    env = stand_in_env(tmp_path, ideal_rp=side, ideal_rn=side)
    picked, ohm, ohms = measure(env, tmp_path / "term")
    assert picked == code
    assert ohm == pytest.approx(2 * side * 1.05 ** (code - 4), abs=0.01)
    assert ohms == pytest.approx([2 * side * 1.05 ** (k - 4) for k in range(8)], abs=0.01)


@pytest.mark.parametrize("cell", ["rx_term", "rx_pad"])
def test_measure_missing_cell_fails(tmp_path, cell):
    env = stand_in_env(tmp_path, text=without_cell(IDEAL.read_text(), cell))
    with pytest.raises(SimulationError):
        measure(env, tmp_path / "term")


def test_measure_missing_header_fails(tmp_path):
    env = stand_in_env(tmp_path)
    env["header"] = str(tmp_path / "absent.spice")
    with pytest.raises(SimulationError):
        measure(env, tmp_path / "term")
