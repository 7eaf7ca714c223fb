import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import merge_devices  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"


def devices(text):
    return [merge_devices.parse_device(line) for line in text.splitlines() if merge_devices.parse_device(line)]


def test_parallel_units_become_one_with_m():
    text = "\n".join([
        ".subckt dac a g b vss",
        f"X0 a g b vss {NFET} ad=0.1 pd=1 as=0.3 ps=3 w=0.5 l=4",
        f"X1 b g a vss {NFET} ad=0.5 pd=5 as=0.1 ps=1 w=0.5 l=4",
        f"X2 a g b vss {NFET} ad=0.1 pd=1 as=0.1 ps=1 w=0.5 l=4 m=2",
        ".ends dac",
    ])
    merged = devices(merge_devices.merge(text))
    assert len(merged) == 1
    parameters = merged[0]["parameters"]
    assert parameters["m"] == 4
    # drain a: 0.1 + 0.1 (X1 reversed) + 2 * 0.1; source b: 0.3 + 0.5 + 2 * 0.1
    assert parameters["ad"] * 4 == pytest.approx(0.4)
    assert parameters["as"] * 4 == pytest.approx(1.0)
    assert parameters["pd"] * 4 == pytest.approx(4.0)
    assert parameters["ps"] * 4 == pytest.approx(10.0)
    assert (parameters["w"], parameters["l"]) == (0.5, 4)


def test_other_gate_size_or_bulk_stays_apart():
    text = "\n".join([
        f"X0 a g b vss {NFET} w=0.5 l=4",
        f"X1 a h b vss {NFET} w=0.5 l=4",
        f"X2 a g b vss {NFET} w=0.42 l=4",
        f"X3 a g b vdd {NFET} w=0.5 l=4",
        f"X4 a g c vss {NFET} w=0.5 l=4",
    ])
    assert len(devices(merge_devices.merge(text))) == 5


def test_fully_shorted_dummy_is_dropped_and_gate_tied_one_kept():
    text = "\n".join([
        f"X0 vss vss vss vss {NFET} w=0.5 l=4",
        f"X1 a vss vss vss {NFET} w=0.5 l=4",
    ])
    merged = devices(merge_devices.merge(text))
    assert [device["name"] for device in merged] == ["X1"]


def test_passives_capacitors_and_continuations_pass_through():
    text = "\n".join([
        f"X0 a g b vss {NFET} w=0.5",
        "+ l=4",
        "X9 cm thp vss sky130_fd_pr__res_high_po_0p69 l=5.1",
        "C0 a vss 2.5e-15",
    ])
    merged = merge_devices.merge(text)
    assert "X9 cm thp vss sky130_fd_pr__res_high_po_0p69 l=5.1" in merged
    assert "C0 a vss 2.5e-15" in merged
    assert devices(merged)[0]["parameters"]["l"] == 4


@pytest.mark.parametrize("text", [
    f"X0 a g b vss {NFET} w=0.5 l=four",
    f"X0 a g b vss {NFET} w=0.5 4",
    f"X0 a g b vss {NFET} w=0.5",
    "+ l=4",
    "C0 a vss 1f",
])
def test_garbled_or_empty_netlist_fails(text):
    with pytest.raises(merge_devices.NetlistError):
        merge_devices.merge(text)


@pytest.mark.parametrize("text, value", [("2.01042k", 2010.42), ("1meg", 1e6), ("3f", 3e-15), ("0.5u", 5e-7),
                                         ("2M", 2e-3), ("4", 4.0), ("1e-3", 1e-3), ("10pF", 1e-11)])
def test_spice_numbers_with_suffixes(text, value):
    assert merge_devices.spice_number(text) == pytest.approx(value)


def test_missing_input_file_fails(tmp_path):
    assert merge_devices.main(["merge", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_lvt_fingers_merge_apart_from_standard_devices():
    lvt = "sky130_fd_pr__nfet_01v8_lvt"
    text = "\n".join([
        f"X0 outn inp sp vss {lvt} ad=1.45 as=2.9 pd=10.29 ps=20.58 w=10 l=0.35",
        f"X1 sp inp outn vss {lvt} ad=2.9 as=1.45 pd=20.58 ps=10.29 w=10 l=0.35",
        f"X2 outn inp sp vss {NFET} w=10 l=0.35",
        "X3 outp outn vss sky130_fd_pr__res_high_po_5p73 l=5.77",
    ])
    merged = merge_devices.merge(text)
    by_model = {device["model"]: device for device in devices(merged)}
    assert by_model[lvt]["parameters"]["m"] == 2
    assert by_model[lvt]["parameters"]["ad"] * 2 == pytest.approx(1.45 + 1.45)
    assert by_model[NFET]["parameters"]["m"] == 1
    assert "X3 outp outn vss sky130_fd_pr__res_high_po_5p73 l=5.77" in merged
