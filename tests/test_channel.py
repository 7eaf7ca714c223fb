import importlib.util
from pathlib import Path

import numpy as np
import pytest

from latrel import channel
from latrel.spice import SimulationError, read_wrdata

CASES = Path(__file__).parent / "cases" / "channel"
NETWORKS = CASES / "networks.spice"
UI = channel.UNIT_INTERVAL
START = 200e-12
PEAK_RATIO_625PS = (0.90, 0.96)    # 0.93 through this channel; a width left at 800 ps gives 1


@pytest.fixture(scope="module")
def model():
    network = channel.s_parameters(step=20e6, stop=10e9)
    time, victim = channel.transient_pulse(step=2.5e-12, stop=8e-9, start=START)
    return network, time, victim


@pytest.fixture(scope="module")
def pads():
    return {name: channel.s_parameters(NETWORKS, name, step=50e6, stop=40e9)
            for name in ("pads", "swapped", "crossed_a", "crossed_b")}


# CHANNEL MODEL

def test_victim_loss_at_nyquist(model):
    figures = channel.channel_figures(model[0])
    assert figures["victim_db"] == pytest.approx(-8.0, abs=0.3)


def test_far_end_crosstalk_from_each_aggressor(model):
    figures = channel.channel_figures(model[0])
    assert figures["fext_a_db"] == pytest.approx(-26.0, abs=2.0)
    assert figures["fext_b_db"] == pytest.approx(-26.0, abs=2.0)


def test_loss_rises_smoothly(model):
    network = model[0]
    frequency = network.frequency.f
    loss = -20 * np.log10(np.abs(channel.sdd(network, "nv", "fv")))
    band = (frequency >= 20e6) & (frequency <= 5e9)
    assert np.all(np.diff(loss[band]) > 0)
    # A single pole never adds more than 6 dB an octave
    octave = loss[frequency == 5e9][0] - loss[frequency == 2.5e9][0]
    assert octave > 6.5


def test_transient_pulse_agrees_with_inverse_fft(model):
    network, time, victim = model
    frequency = network.frequency.f
    fft_time, fft_victim = channel.fft_pulse(frequency, channel.sdd(network, "nv", "fv"), start=START)
    reference = np.interp(time, fft_time, fft_victim)
    agreement = channel.compare_pulses(time, reference, victim)
    assert abs(agreement["peak_error"]) < 0.03
    assert agreement["rms_error"] < 0.02
    # Nothing arrives before the pulse starts
    assert np.max(np.abs(fft_victim[fft_time < START])) < 1e-3 * np.max(np.abs(fft_victim))


def test_transient_pulse_of_a_625ps_symbol_agrees_with_inverse_fft(model):
    network, time, victim = model
    fast_time, fast_victim = channel.transient_pulse(step=2.5e-12, stop=8e-9, start=START, width=625e-12)
    fft_time, fft_victim = channel.fft_pulse(network.frequency.f, channel.sdd(network, "nv", "fv"), start=START,
                                             width=625e-12)
    agreement = channel.compare_pulses(fast_time, np.interp(fast_time, fft_time, fft_victim), fast_victim)
    assert abs(agreement["peak_error"]) < 0.03
    assert agreement["rms_error"] < 0.02
    # The shorter symbol loses more of its peak through the same loss
    ratio = channel.cursor(fast_time, fast_victim)[1] / channel.cursor(time, victim)[1]
    assert PEAK_RATIO_625PS[0] < ratio < PEAK_RATIO_625PS[1]


# MEASUREMENTS ON RESISTIVE PADS

def test_straight_pads(pads):
    network = pads["pads"]
    assert np.allclose(channel.sdd(network, "nv", "fv"), 0.25, atol=1e-6)
    assert np.allclose(channel.sdd(network, "na", "fa"), 0.5, atol=1e-6)
    assert np.allclose(channel.sdd(network, "nv", "nv"), 0, atol=1e-6)
    figures = channel.channel_figures(network)
    assert figures["victim_db"] == pytest.approx(-12.041, abs=0.01)
    assert figures["fext_a_db"] < -150
    assert figures["fext_b_db"] < -150


def test_swapped_victim_changes_sign(pads):
    assert np.allclose(channel.sdd(pads["swapped"], "nv", "fv"), -0.25, atol=1e-6)
    assert channel.channel_figures(pads["swapped"])["victim_db"] == pytest.approx(-12.041, abs=0.01)


def test_crosstalk_is_taken_from_the_right_aggressor(pads):
    from_a = channel.channel_figures(pads["crossed_a"])
    assert from_a["fext_a_db"] == pytest.approx(-12.041, abs=0.01)
    assert from_a["fext_b_db"] < -150
    from_b = channel.channel_figures(pads["crossed_b"])
    assert from_b["fext_b_db"] == pytest.approx(-18.062, abs=0.01)
    assert from_b["fext_a_db"] < -150


def test_transient_pulse_through_pads():
    time, victim = channel.transient_pulse(NETWORKS, "pads", start=START, step=5e-12, stop=2e-9)
    expected = channel.pulse_shape(time, 0.25, START)
    assert np.max(np.abs(victim - expected)) < 1e-4
    time, victim = channel.transient_pulse(NETWORKS, "swapped", start=START, step=5e-12, stop=2e-9)
    assert np.max(np.abs(victim + expected)) < 1e-4


def test_transient_pulse_from_an_aggressor():
    time, victim = channel.transient_pulse(NETWORKS, "crossed_b", drive="b", start=START, step=5e-12, stop=2e-9)
    assert np.max(np.abs(victim - channel.pulse_shape(time, 0.125, START))) < 1e-4
    time, victim = channel.transient_pulse(NETWORKS, "crossed_b", drive="a", start=START, step=5e-12, stop=2e-9)
    assert np.max(np.abs(victim)) < 1e-9


def test_fft_pulse_through_pads(pads):
    network = pads["pads"]
    time, victim = channel.fft_pulse(network.frequency.f, channel.sdd(network, "nv", "fv"), start=START)
    expected = channel.pulse_shape(time, 0.25, START)
    keep = time < 3e-9
    assert channel.cursor(time, victim)[1] == pytest.approx(0.25, rel=0.01)
    assert np.sqrt(np.mean((victim[keep] - expected[keep]) ** 2)) < 0.005 * 0.25
    # The 50 % point of the rising edge sits half an edge after the start
    rising = time[np.argmax(victim > 0.125)]
    assert rising == pytest.approx(START + channel.EDGE / 2, abs=3e-12)


# PULSE AND SPECTRUM HELPERS

def test_pulse_spectrum_matches_direct_transform():
    time = np.arange(0, 2e-9, 0.05e-12)
    shape = channel.pulse_shape(time, 1.0, START)
    for frequency in (0.0, 300e6, 1.1e9, 4.3e9):
        direct = np.trapezoid(shape * np.exp(-2j * np.pi * frequency * time), time)
        assert channel.pulse_spectrum(frequency, 1.0, START) == pytest.approx(direct, abs=1e-15)
    assert channel.pulse_spectrum(0.0) == pytest.approx(UI)


def test_group_delay_of_a_pure_delay():
    frequency = np.linspace(0, 5e9, 501)
    transfer = 0.5 * np.exp(-2j * np.pi * frequency * 270e-12)
    assert channel.group_delay(frequency, transfer, 625e6) == pytest.approx(270e-12, rel=1e-6)


def test_compare_pulses_catches_scale_sign_and_shift():
    time = np.arange(0, 6e-9, 1e-12)
    reference = channel.pulse_shape(time, 0.5, 1e-9)
    same = channel.compare_pulses(time, reference, reference)
    assert same["peak_error"] == 0 and same["rms_error"] == 0
    assert channel.compare_pulses(time, reference, 2 * reference)["peak_error"] == pytest.approx(1.0)
    assert channel.compare_pulses(time, reference, -reference)["peak_error"] == pytest.approx(-2.0)
    shifted = channel.pulse_shape(time, 0.5, 1e-9 + UI)
    assert channel.compare_pulses(time, reference, shifted)["rms_error"] > 0.2
    with pytest.raises(ValueError):
        channel.compare_pulses(time, np.zeros_like(time), reference)
    with pytest.raises(ValueError):
        channel.compare_pulses(time, reference, reference[:-1])


# FAILURES

def test_missing_netlist_raises(tmp_path):
    with pytest.raises(ValueError, match="no channel netlist"):
        channel.s_parameters(tmp_path / "absent.spice", step=1e9, stop=2e9)


def test_ngspice_error_raises():
    with pytest.raises(SimulationError):
        channel.s_parameters(CASES / "broken.spice", "broken", step=1e9, stop=2e9)
    with pytest.raises(SimulationError):
        channel.transient_pulse(CASES / "broken.spice", "broken", stop=1e-9)


def test_inductors_that_are_not_positive_definite_raise():
    with pytest.raises(SimulationError, match="positive definite"):
        channel.s_parameters(CASES / "broken.spice", "overcoupled", step=1e9, stop=2e9)


def test_garbled_ac_output_raises():
    with pytest.raises(ValueError):
        read_wrdata(CASES / "ac_garbled.txt")


def test_incomplete_ac_tables_raise():
    frequency = np.array([0.0, 1e6, 2e6])
    full = {"frequency": frequency}
    for node in channel.PORTS:
        full[f"re_{node}"] = np.zeros(3)
        full[f"im_{node}"] = np.zeros(3)
    tables = {port: dict(full) for port in channel.PORTS}
    assert channel.s_from_port_voltages(tables).nports == 12

    short = dict(tables)
    del short["fv_n"]
    with pytest.raises(ValueError, match="fv_n"):
        channel.s_from_port_voltages(short)

    lacking = {port: dict(full) for port in channel.PORTS}
    del lacking["nv_p"]["im_fv_p"]
    with pytest.raises(ValueError, match="im_fv_p"):
        channel.s_from_port_voltages(lacking)

    regridded = {port: dict(full) for port in channel.PORTS}
    regridded["nb_n"]["frequency"] = frequency * 2
    with pytest.raises(ValueError, match="grid"):
        channel.s_from_port_voltages(regridded)

    with pytest.raises(ValueError, match="requested"):
        channel.s_from_port_voltages(tables, frequency[:2])


def test_frequency_outside_grid_raises(pads):
    with pytest.raises(ValueError, match="outside"):
        channel.channel_figures(pads["pads"], at=50e9)


# ROUTES

def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("xs")]


def test_route_of_the_specified_length_chains_what_the_committed_channel_chains():
    written = instances(channel.route_subcircuit(channel.Route(25, 25)))
    committed = instances(channel.CHANNEL_NETLIST[1].read_text())
    assert len(written) == len(committed) == 25
    assert [row[-1] for row in written] == [row[-1] for row in committed]
    # Same ends; only the inner node names differ
    assert written[0][1:7] == committed[0][1:7] and written[-1][7:13] == committed[-1][7:13]


def test_route_couples_its_first_segments_and_chains_every_node(tmp_path):
    rows = instances(channel.route_subcircuit(channel.Route(40, 25)))
    assert [row[-1] for row in rows] == ["channel_segment"] * 25 + ["channel_segment_apart"] * 15
    for before, after in zip(rows, rows[1:]):
        assert before[7:13] == after[1:7]
    assert rows[0][1:7] == list(channel.PORTS[:6]) and rows[-1][7:13] == list(channel.PORTS[6:])
    files = channel.route_netlist(channel.Route(40, 25), tmp_path)
    assert files[-1].parent == tmp_path and files[:2] == channel.SEGMENT_FILES
    assert channel.route_netlist(channel.SPECIFIED, tmp_path) == channel.CHANNEL_NETLIST


@pytest.mark.parametrize("text, expected", [("25", (25, 25)), ("63/25", (63, 25)), (" 50 / 0 ", (50, 0))])
def test_route_parse(text, expected):
    route = channel.Route.parse(text)
    assert (route.segments, route.coupled) == expected


@pytest.mark.parametrize("text", ["25/26", "0", "x", "50/", "/25", "250", "-3", "2.5"])
def test_garbled_route_fails(text):
    with pytest.raises(ValueError):
        channel.Route.parse(text)


def test_apart_segment_keeps_each_pair_and_drops_the_coupling_between_pairs():
    coupled = channel.SEGMENT_FILES[0].read_text()
    apart = channel.SEGMENT_FILES[1].read_text()
    for element in ("kav", "kvb", "cmav", "cmvb"):
        assert f"\n{element} " in coupled and f"\n{element} " not in apart
    for element in ("ka ", "kv ", "kb ", "cma ", "cmv ", "cmb "):
        assert f"\n{element}" in apart

    # Each conductor's capacitance to ground and to its neighbours is the same in both
    def total(text, node):
        farads = 0.0
        for line in text.splitlines():
            fields = line.split()
            if fields and fields[0].startswith("c") and node in fields[1:3] and not fields[0].startswith("cd"):
                farads += float(fields[3].rstrip("f"))
        return farads
    for node in ("fa_n", "fv_p", "fv_n", "fb_p", "fa_p"):
        assert total(apart, node) == pytest.approx(total(coupled, node), abs=0.2)


# ROUTE FIGURES

ROUTES_BENCH = Path(__file__).resolve().parents[1] / "benches" / "routes.py"
spec = importlib.util.spec_from_file_location("routes_bench", ROUTES_BENCH)
routes_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(routes_bench)


def by_hand(tmp_path, cells):
    """A channel of the given segment cells instanced one after the other without route_subcircuit."""
    lines = [".subckt by_hand " + " ".join(channel.PORTS) + " gnd"]
    near = channel.PORTS[:6]
    for index, cell in enumerate(cells, start=1):
        far = channel.PORTS[6:] if index == len(cells) else tuple(f"h{index}_{port}" for port in channel.PORTS[:6])
        lines.append(f"xh{index} {' '.join(near)} {' '.join(far)} gnd {cell}")
        near = far
    path = tmp_path / "by_hand.spice"
    path.write_text(".option indverbosity=1\n" + "\n".join(lines + [".ends by_hand"]) + "\n")
    return channel.SEGMENT_FILES + (path,)


def test_lengths_come_both_ways():
    assert channel.ROUTE_SEGMENTS[0] == channel.SPECIFIED_SEGMENTS
    assert len(channel.ROUTES) == 2 * len(channel.ROUTE_SEGMENTS) - 1
    for segments in channel.ROUTE_SEGMENTS:
        assert channel.Route(segments, segments) in channel.ROUTES
        assert channel.Route(segments, channel.SPECIFIED_SEGMENTS) in channel.ROUTES


def test_short_route_gives_the_figures_of_its_segments_by_hand(tmp_path):
    route = channel.Route(2, 1)
    figures = channel.route_figures(route, tmp_path / "route")
    network = channel.s_parameters(by_hand(tmp_path, ["channel_segment", "channel_segment_apart"]), "by_hand",
                                   step=channel.ROUTE_STEP, stop=channel.ROUTE_STOP)
    nyquist = channel.channel_figures(network)
    assert figures["loss_db"] == pytest.approx(-nyquist["victim_db"], abs=1e-6)
    assert figures["dc_loss_db"] == pytest.approx(-channel.channel_figures(network, at=0.0)["victim_db"], abs=1e-6)
    assert figures["return_loss_db"] == pytest.approx(-nyquist["return_db"], abs=1e-6)
    assert figures["fext_a_db"] == pytest.approx(nyquist["fext_a_db"], abs=1e-6)
    assert figures["fext_over_through_db"] == pytest.approx(nyquist["fext_b_db"] - nyquist["victim_db"], abs=1e-6)
    assert figures["dc_loss_db"] == pytest.approx(channel.dc_loss_db(route), abs=1e-4)

    # The coupled segment must sit at the transmitter's end
    swapped = channel.s_parameters(by_hand(tmp_path, ["channel_segment_apart", "channel_segment"]), "by_hand",
                                   step=channel.ROUTE_STEP, stop=channel.ROUTE_STOP)
    assert abs(channel.channel_figures(swapped)["fext_a_db"] - figures["fext_a_db"]) > 0.01


def test_written_route_of_the_specified_length_gives_the_committed_channel(tmp_path):
    path = tmp_path / "written.spice"
    path.write_text(".option indverbosity=1\n" + channel.route_subcircuit(channel.SPECIFIED))
    written = channel.s_parameters(channel.SEGMENT_FILES + (path,), step=channel.ROUTE_STEP, stop=channel.ROUTE_STOP)
    figures = channel.route_figures(channel.SPECIFIED, tmp_path)
    assert figures["loss_db"] == pytest.approx(-channel.channel_figures(written)["victim_db"], abs=1e-6)
    assert figures["loss_db"] == pytest.approx(8.0, abs=0.05)
    assert figures["fext_a_db"] == pytest.approx(-26.0, abs=0.1)
    assert figures["fext_over_through_db"] == pytest.approx(-18.0, abs=0.1)
    assert figures["dc_loss_db"] == pytest.approx(20 * np.log10(1.3), abs=1e-3)   # 60 ohm between 200 ohm of ends


def test_fext_over_through_takes_the_worse_aggressor_in_either_order():
    figures = {"victim_db": -8.0, "fext_a_db": -20.0, "fext_b_db": -26.0}
    assert channel.fext_over_through(figures) == (pytest.approx(-12.0), "a")
    figures = {"victim_db": -8.0, "fext_a_db": -26.0, "fext_b_db": -20.0}
    assert channel.fext_over_through(figures) == (pytest.approx(-12.0), "b")
    with pytest.raises(ValueError, match="fext_b_db"):
        channel.fext_over_through({"victim_db": -8.0, "fext_a_db": -20.0})
    with pytest.raises(ValueError, match="finite"):
        channel.fext_over_through({"victim_db": -8.0, "fext_a_db": -np.inf, "fext_b_db": -np.inf})


def test_route_bench_prints_every_figure_and_its_table(tmp_path, capsys):
    table = tmp_path / "routes.md"
    assert routes_bench.main(["38/25", "--table", str(table)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    for tag in ("25_25", "38_25"):
        for name in routes_bench.FIGURES:
            assert np.isfinite(float(printed[f"{name}_{tag}"]))
    assert float(printed["loss_db_25_25"]) == pytest.approx(8.0, abs=0.05)
    assert printed["route_check_failures"] == "0"
    rows = [line for line in table.read_text().splitlines() if line[:3] in ("| 2", "| 3")]
    assert [row.split(" | ")[:2] for row in rows] == [["| 25", "25"], ["| 38", "25"]]


@pytest.mark.parametrize("text", ["63/", "x", "24", "50/0", "63/40", "250"])
def test_route_bench_refuses_a_garbled_or_foreign_route(text):
    with pytest.raises(SystemExit) as stop:
        routes_bench.arguments([text])
    assert stop.value.code != 0


def test_route_bench_fails_on_a_missing_segment(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(channel, "SEGMENT_FILES", (tmp_path / "absent.spice", channel.SEGMENT_FILES[1]))
    assert routes_bench.main(["38/25", "--table", str(tmp_path / "routes.md")]) == 1
    assert "no channel netlist" in capsys.readouterr().err
    assert not (tmp_path / "routes.md").exists()


def test_route_checks_catch_figures_off_their_scaling():
    def figures(loss, dc, over):
        return {"loss_db": loss, "dc_loss_db": dc, "return_loss_db": 9.0, "fext_a_db": over - loss,
                "fext_b_db": over - loss, "fext_over_through_db": over}
    good = {channel.SPECIFIED: figures(8.0, 2.279, -18.0),
            channel.Route(50, 50): figures(15.7, 4.082, -11.6),
            channel.Route(50, 25): figures(14.9, 4.082, -18.2)}
    good[channel.SPECIFIED]["fext_a_db"] = good[channel.SPECIFIED]["fext_b_db"] = -26.0
    assert routes_bench.check_routes(good) == []

    for route, name, value, wording in ((channel.Route(50, 25), "dc_loss_db", 4.2, "DC loss"),
                                        (channel.Route(50, 50), "loss_db", 20.0, "per segment"),
                                        (channel.Route(50, 25), "fext_over_through_db", -15.0, "held"),
                                        (channel.Route(50, 50), "fext_over_through_db", -17.0, "rose only"),
                                        (channel.SPECIFIED, "loss_db", 7.5, "route 25")):
        bad = {key: dict(value_) for key, value_ in good.items()}
        bad[route][name] = value
        assert any(wording in failure for failure in routes_bench.check_routes(bad)), (route, name)

    # Without the specified route nothing is scaled, which is a failure and not a pass
    assert routes_bench.check_routes({channel.Route(50, 50): good[channel.Route(50, 50)]})


def test_route_figures_keep_to_three_processes(tmp_path):
    with pytest.raises(ValueError, match="at a time"):
        channel.route_figures_table([channel.SPECIFIED], tmp_path, workers=4)
    with pytest.raises(ValueError, match="no route"):
        channel.route_figures_table([], tmp_path)
