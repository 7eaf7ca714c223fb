#!/usr/bin/env python3
"""Lane bench: block simulations, the model and rx_logic's bring-up on it, then the whole transistor lane.

Run as `lane.py model` it stops after the model (bench model). `--baud RATE` runs everything at another
symbol rate than 1.25 GBd, `--route SEGMENTS[/COUPLED]` on another route than the specification's channel,
and `--boost-override SETTING` holds the boost in the BOOST register as the dominant-tap mode does.
`--skews A_PS,B_PS` runs the bring-up and the lane at that aggressor skew pair instead of the worst one.
"""
import argparse
import functools
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from latrel.blocks import (DECISION_DELAY, DIVIDER_RESET, TIME_STEP, channel_includes, control_levels,  # noqa: E402
                            decision_nodes, draw_commands, lane_includes, lane_ports, latch_decisions, read_draws,
                            run_blocks, same_draws)
from latrel.channel import SPECIFIED, Route                          # noqa: E402
from latrel.bringup import bring_up                                  # noqa: E402
from latrel.compare import compare                                   # noqa: E402
from latrel.energy import picojoules_per_bit, supply_energy          # noqa: E402
from latrel.eye import eye_heights, phase_scan, sampling_error, scan_disagreement, slicer_trip, timing_margins  # noqa: E402
from latrel.model import BOOSTS, LFEQS, LaneModel                    # noqa: E402
from latrel.pam4 import decode, gray_decode                          # noqa: E402
from latrel.spice import SimulationError, read_wrdata, run           # noqa: E402
from latrel.transmitter import lane_sequence, write_transmitter      # noqa: E402
from latrel.waveform import crossings, logic_values, value_at        # noqa: E402

UI = 800e-12
BAUD = 1.25e9
# The benches' clock edges (100 ps) and latch reads (0.55 ns after the edge) are fixed times, so a rate
# beyond this range needs its own check first
BAUD_RANGE = (1.0e9, 2.0e9)
START = 4e-9                # first transmitted symbol, after bias and common mode settle
CLOCK_EDGE = 100e-12        # bench clock rise and fall, 0 to 100 %
HALVES = ("e", "o")
TRAN = "tran 5p {stop:.4e} 0 40p"
AGGRESSOR_SEED = 7
ROUNDS = 3                  # bring-up rounds at most, until the boost and lfeq repeat
PHASE_ATTEMPTS = 3          # bring-ups at the least-estimate phases, until the chosen setting is refined
SCAN_STEP_PS = 10


# DECK PIECES

def includes(env, folder):
    return lane_includes(env) + channel_includes(env, folder)


def unit_interval(baud):
    """Symbol period of a rate in symbols a second, refused unless it is a whole number of time steps."""
    try:
        rate = float(baud)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"the symbol rate must be a number, got {baud!r}") from exc
    if not (np.isfinite(rate) and BAUD_RANGE[0] <= rate <= BAUD_RANGE[1]):
        raise ValueError(f"the symbol rate {baud!r} lies outside {BAUD_RANGE[0]:g} to {BAUD_RANGE[1]:g} Bd")
    steps = 1 / (rate * TIME_STEP)
    if abs(steps - round(steps)) > 1e-6:
        raise ValueError(f"the symbol rate {baud!r} gives a UI of {1e12 / rate:.3f} ps, "
                         f"not a whole number of {1e12 * TIME_STEP:g} ps steps")
    return 1 / rate


def scan_offsets(ui):
    """Sampling offsets on a 10 ps grid out to one UI either side, so the eye closes within the scan."""
    reach = int(1e12 * ui + 1e-6) // SCAN_STEP_PS
    return np.arange(-reach, reach + 1) * SCAN_STEP_PS * 1e-12


def clock_pulse(phase, offset, ui=UI):
    """Pulse fields of a bench clock whose rising edge is halfway up at phase + offset, in whole femtoseconds.

    The block simulations measure the clock insertion from the clkbuf pin's crossing of vdd/2, so the pulse
    starts half an edge earlier. Started at phase itself, every lane sampled about 52 ps later than the model
    planned. On one grid the rising edge of ck0 falls on the same instant as the falling edge of ck180.
    Rounded to four digits each, they lay up to 0.05 ps apart, and ngspice took about ten steps of under
    1 ps at every such pair of breakpoints, nearly a third of the lane transient's time points.
    """
    period = round(2e15 * ui)
    delay = (round(1e15 * phase) + round(1e15 * offset) - round(1e15 * CLOCK_EDGE / 2)) % period
    width = round(1e15 * ui) - 100_000
    return f"0 {{vdd}} {delay / 1e3:.3f}p 100p 100p {width / 1e3:.3f}p {period / 1e3:.3f}p"


def transmitters(folder, victim, aggressors, ui=UI):
    """Bench transmitters, 50 ohm a side, through the coupled channel to rxp and rxn."""
    write_transmitter(folder, "tv", victim, delay=START, period=ui)
    lines = [".include tv_p.inc", ".include tv_n.inc", "rtv_p tv_p_src nv_p 50", "rtv_n tv_n_src nv_n 50"]
    for name, symbols, skew in aggressors:
        write_transmitter(folder, f"t{name}", symbols, delay=START, skew=skew, period=ui)
        lines += [f".include t{name}_p.inc", f".include t{name}_n.inc",
                  f"rt{name}_p t{name}_p_src n{name}_p 50", f"rt{name}_n t{name}_n_src n{name}_n 50",
                  f"vf{name}cm f{name}_cm 0 1.3",
                  f"rf{name}_p f{name}_p f{name}_cm 50", f"rf{name}_n f{name}_n f{name}_cm 50"]
    lines.append("xchannel na_p na_n nv_p nv_n nb_p nb_n fa_p fa_n rxp rxn fb_p fb_n 0 channel")
    return lines


def aggressor_streams(sequence, skew_a, skew_b):
    """Seeded symbols of aggressors A and B with their skews, drawn from the start of the victim's run-in.

    Both streams are drawn at full length before the run-in is dropped, so the same aggressor symbols
    run under the compared ones whatever part of the preamble is sent.
    """
    generator = np.random.default_rng(AGGRESSOR_SEED)
    drawn = sequence.run_in + sequence.sent.size
    return [("a", generator.integers(0, 4, drawn)[sequence.run_in:], skew_a),
            ("b", generator.integers(0, 4, drawn)[sequence.run_in:], skew_b)]


def half_nodes(half):
    return {"sum": (f"xlane.sum{half}_p", f"xlane.sum{half}_n"),
            "clock": f"xlane.ck{half}",
            "decisions": decision_nodes(half)}


def saved_vectors():
    vectors = ["v(ck0)", "i(vvdd)", "v(clk156)"]
    for half in HALVES:
        nodes = half_nodes(half)
        vectors += [f"v({node})" for node in nodes["sum"]] + [f"v({nodes['clock']})"]
        vectors += [f"v({node})" for node in nodes["decisions"]]
        vectors += [f"v(dout_{half}{bit})" for bit in range(12)]
    return vectors


def lane_deck(env, folder, sequence, aggressors, codes, phase, delay, ui=UI):
    """The whole transistor lane with static codes, clocks at phase, the transmitters sending.

    delay is the sampling instant after a symbol's start at the transmitter, which sets the stop time.
    """
    folder.mkdir(parents=True, exist_ok=True)
    stop = START + (sequence.sent.size + 2) * ui + delay
    lines = ["latrel lane"] + includes(env, folder)
    lines += ["vvdd vdd 0 {vdd}", "vvss vss 0 0", "iiref vdd iref 50u"] + DIVIDER_RESET
    lines += [f"vck0 ck0_src 0 pulse({clock_pulse(phase, 0.0, ui)})",
              f"vck180 ck180_src 0 pulse({clock_pulse(phase, ui, ui)})",
              "rck0 ck0_src ck0 50", "rck180 ck180_src ck180 50"]
    lines += transmitters(folder, sequence.sent, aggressors, ui)
    for node, value in control_levels(codes, cal=0).items():
        lines.append(f"v{node} {node} 0 {{vdd * {value}}}")
    lines.append("xlane " + " ".join(lane_ports()) + " latrel_lane")
    # KLU gives the same waveforms as the default solver on this deck in about 30 % less time. Trapezoidal
    # integration at reltol 4e-3 and steps of up to 40 ps took 22 % fewer Newton iterations than gear at 20 ps
    # at tt, with the same decisions and the summer outputs at the sampling instants within 2.5 mV.
    lines += [".options method=trap reltol=4e-3 klu", ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames"] + draw_commands()
    lines += ["save " + " ".join(saved_vectors()), TRAN.format(stop=stop),
              "wrdata lane.txt " + " ".join(saved_vectors()), ".endc", ".end"]
    (folder / "lane.sp").write_text("\n".join(lines) + "\n")
    return folder / "lane.sp"


# BRING-UP ON THE MODEL

class BringUpFailure(SimulationError):
    """rx_logic's bring-up ended without a setting to run, which is a result of the logic and not of a simulation."""


def bring_up_rounds(model, folder, bring=bring_up, skews=None):
    """rx_logic's bring-up at zero skew, then at the worst skew pair for the boost and lfeq it chose.

    Rounds stop when the boost and lfeq repeat, after ROUNDS at most. The lane runs at the skew pair
    of the last round, with that round's codes. A given pair of skews takes one round at that pair.
    """
    rounds = []
    held = skews is not None
    skews = tuple(skews) if held else (0.0, 0.0)
    for number in range(1 if held else ROUNDS):
        folder.mkdir(parents=True, exist_ok=True)
        parameters = model.write_lane_parameters(folder / f"round{number}.json", *skews)
        result = bring(parameters, folder / f"round{number}")
        rounds.append({"skews": skews, "result": result})
        if not result["ready"]:
            break
        setting = (result["boost"], result["lfeq"])
        if number > 0 and setting == (rounds[-2]["result"]["boost"], rounds[-2]["result"]["lfeq"]):
            break
        if not held and number + 1 < ROUNDS:
            worst = model.skew_sweep(setting).worst
            skews = (worst.skew_a, worst.skew_b)
    return rounds


def phase_round(model, folder, skew_a, skew_b, bring=bring_up, attempts=PHASE_ATTEMPTS, boosts=range(BOOSTS)):
    """The bring-up with every boost and lfeq sampled at its own least-estimate phase.

    Each setting starts at its coarse least. The setting that the logic chooses is refined by the fine
    search and the bring-up runs again, until it chooses a setting already refined. Returns the result
    and the chosen setting's search. With the boost held, boosts holds that setting alone, and the others
    keep their held-eye phases, which the logic never samples.
    """
    settings = [(boost, lfeq) for boost in boosts for lfeq in range(LFEQS)]
    coarse = {setting: model.coarse_least_phase(setting, skew_a, skew_b,
                                                model.best_phase(setting, skew_a, skew_b).delay)[0]
              for setting in settings}
    refined = {}
    for attempt in range(attempts):
        delays = {setting: refined[setting].delay if setting in refined else coarse[setting] for setting in settings}
        parameters = model.write_lane_parameters(folder / f"phase{attempt}.json", skew_a, skew_b, fixed=delays)
        result = bring(parameters, folder / f"phase{attempt}")
        if not result["ready"]:
            raise BringUpFailure(f"the bring-up at the least-estimate phases failed: {result.get('fail_cause')}")
        chosen = (result["boost"], result["lfeq"])
        if chosen in refined:
            return result, refined[chosen], attempt + 1
        refined[chosen] = model.least_estimate_phase(chosen, skew_a, skew_b, coarse[chosen])
    raise BringUpFailure(f"the bring-up at the least-estimate phases chose another setting in each of {attempts} "
                          f"attempts: {sorted(refined)}")


# LANE RESULTS

def received_symbols(data, vdd):
    """Level indices from the demux words, read at clk156 rising edges."""
    needed = ["v(clk156)"] + [f"v(dout_{half}{bit})" for half in HALVES for bit in range(12)]
    missing = [name for name in needed if name not in data]
    if missing:
        raise SimulationError(f"the lane run did not save {', '.join(missing[:3])}")
    time = data[next(iter(data))]
    edges, _ = crossings(time, data["v(clk156)"], vdd / 2, direction=1)
    edges = edges[edges > START]
    if edges.size < 4:
        raise SimulationError("clk156 does not run")
    words = {}
    for half in HALVES:
        bits = np.array([logic_values(time, data[f"v(dout_{half}{bit})"], edges, vdd, band=0.2 * vdd)
                         for bit in range(12)])
        # Symbol k of a word (k = 0 oldest) has its level index on dout[3k+2:3k+1]
        levels = np.stack([2 * bits[3 * k + 2] + bits[3 * k + 1] for k in range(4)], axis=1)
        words[half] = levels.reshape(-1)
    return words


def line_comparison(sequence, words):
    """Line symbols in the order that rx_logic reads a dout pair, the even symbol before the odd one,
    against those sent at the best latency."""
    count = min(words["e"].size, words["o"].size)
    stream = np.empty(2 * count, dtype=int)
    stream[0::2], stream[1::2] = words["e"][:count], words["o"][:count]
    result = compare(sequence.sent, stream, sequence.first_compared, sequence.compared,
                     max_latency=stream.size - sequence.first_compared - sequence.compared,
                     min_latency=1 - sequence.first_compared)
    return result, stream


def sampled_halves(data, vdd, sequence, arrival, instant, ui=UI):
    """Each half's differential summer output, sampling instants and sent levels over the compared symbols."""
    time = data[next(iter(data))]
    waveforms, instants, levels = [], [], []
    for half in HALVES:
        p, n = half_nodes(half)["sum"]
        edges, _ = crossings(time, data[f"v({half_nodes(half)['clock']})"], vdd / 2, direction=1)
        index = np.rint((edges + instant - arrival) / ui).astype(int)
        keep = (index >= sequence.first_compared) & (index < sequence.first_compared + sequence.compared)
        waveforms.append(1e3 * (data[f"v({p})"] - data[f"v({n})"]))
        instants.append(edges[keep] + instant)
        levels.append(sequence.sent[index[keep]])
    return time, waveforms, instants, levels


def slicer_trips(data, vdd, time, waveforms, instants, sampling_instant):
    """Trip of every slicer, keyed by half and slicer, read from the lane's own summer outputs at the
    sampling instants against the latch decisions of those edges.

    A slicer whose decisions do not change over the samples is left out and reported.
    """
    trips = {}
    for half, waveform, at in zip(HALVES, waveforms, instants):
        inputs = value_at(time, waveform, at)
        for k, node in enumerate(decision_nodes(half)):
            if f"v({node})" not in data:
                raise SimulationError(f"the lane run did not save v({node})")
            decided = latch_decisions(time, data[f"v({node})"], at - sampling_instant + DECISION_DELAY, vdd)
            known = np.array([value is not None for value in decided])
            try:
                trips[half, k] = slicer_trip(inputs[known], [value for value in decided if value is not None])
            except ValueError as exc:
                print(f"lane bench: no trip read for slicer {half}{k}: {exc}", file=sys.stderr)
    return trips


def trained_tap(model, setting, delay, taps):
    """The trained tap against the outer cursor at the lane's delay: each half's tap over its outer cursor,
    the smaller of the two, and the smaller half's first post-cursor over the cursor before the tap."""
    samples, cursor = model.per_ui(setting, delay)
    figures = {}
    for half in HALVES:
        victim = samples["victim"][half]
        if victim[cursor] <= 0:
            raise SimulationError(f"the cursor of half {half} is not positive at the lane's delay")
        figures[f"tap_over_cursor_{half}"] = model.blocks.tap_outer_mv[taps[half]] / (model.blocks.outer_level * victim[cursor])
        figures[f"h1_over_cursor_{half}"] = victim[cursor + 1] / victim[cursor]
    figures["tap_over_cursor"] = min(figures[f"tap_over_cursor_{half}"] for half in HALVES)
    figures["h1_over_cursor"] = min(figures[f"h1_over_cursor_{half}"] for half in HALVES)
    return figures


def planned_threshold(model, half, slicer, code):
    """Input (mV) at which the model puts a slicer's flip at a code: its DAC threshold plus its offset."""
    return float(model.blocks.thresholds_mv[half][slicer][code + 128] + model.blocks.offsets_mv[half][slicer])


def environment(bench="lane bench"):
    env = {"corner": os.environ.get("SIGNOFF_CORNER"), "header": os.environ.get("SIGNOFF_HEADER"),
           "netlist": os.environ.get("SIGNOFF_NETLIST"), "dir": os.environ.get("SIGNOFF_DIR"),
           "vdd": os.environ.get("SIGNOFF_VDD")}
    missing = [key for key, value in env.items() if not value]
    if missing:
        raise SystemExit(f"{bench}: {', '.join(missing)} not set; run it through signoff")
    env["vdd"] = float(env["vdd"])
    return env


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return sum(part.ru_utime + part.ru_stime for part in usage)


def main(model_only, ui=UI, route=SPECIFIED, boost_override=None, skews=None):
    env = environment()
    env["unit_interval"] = ui
    env["route"] = route
    vdd = env["vdd"]
    work = Path(env["dir"])
    spent = {}
    mark = cpu_seconds()

    def split(part):
        nonlocal mark
        now = cpu_seconds()
        spent[part] = now - mark
        mark = now

    # BLOCKS AND MODEL
    blocks = run_blocks(env, work / "blocks", tap_step=not model_only)
    split("blocks")
    print(f"offsets_clipped = {blocks['offsets_clipped']}")
    if "offsets_cpu" in blocks["details"]["times_s"]:
        print(f"cpu_offsets_s = {blocks['details']['times_s']['offsets_cpu']:.1f}")
    if blocks["offsets_clipped"] and not model_only:
        raise SimulationError(f"{blocks['offsets_clipped']} slicer offsets lie beyond the offset search range")
    model = LaneModel(blocks)
    bring = functools.partial(bring_up, boost_override=boost_override)
    rounds = bring_up_rounds(model, work / "bringup", bring, skews)
    split("bring_up")
    last = rounds[-1]
    result = last["result"]

    for number, entry in enumerate(rounds):
        print(f"round{number}_skew_a_ps = {1e12 * entry['skews'][0]:.0f}")
        print(f"round{number}_skew_b_ps = {1e12 * entry['skews'][1]:.0f}")
        print(f"round{number}_boost = {-1 if entry['result']['boost'] is None else entry['result']['boost']}")
        print(f"round{number}_lfeq = {-1 if entry['result']['lfeq'] is None else entry['result']['lfeq']}")
    print(f"bring_up_ready = {int(result['ready'])}")
    if not result["ready"]:
        print(f"bring-up failed: {result['fail_cause']}", file=sys.stderr)

    # The codes so far were found on samples at each setting's held-eye phase, so the bring-up runs
    # again with every setting sampled where the lane would sample it.
    if result["ready"]:
        skew_a, skew_b = last["skews"]
        boosts = range(BOOSTS) if boost_override is None else [boost_override]
        result, search, phase_attempts = phase_round(model, work / "bringup", skew_a, skew_b, bring, boosts=boosts)
        print(f"phase_attempts = {phase_attempts}")
    split("phase")

    # A failed bring-up leaves the model's own figures at its best setting, and no lane to run
    figures = model.figures((result["boost"], result["lfeq"]) if result["ready"] else None)
    split("model")
    print(f"route_segments = {route.segments}")
    print(f"route_coupled = {route.coupled}")
    print(f"boost_held = {-1 if boost_override is None else boost_override}")
    if result["ready"]:
        trained = trained_tap(model, (result["boost"], result["lfeq"]), search.delay, result["tap"])
        for name, value in trained.items():
            print(f"{name} = {value:.4g}")
    if model_only:
        for name, value in figures:
            print(f"{name} = {value:.6g}")
        if result["cycles"] is not None:
            print(f"bring_up_cycles = {result['cycles']}")
        for part, seconds in spent.items():
            print(f"cpu_{part}_s = {seconds:.1f}")
        return
    if not result["ready"]:
        sys.exit(1)
    boost, lfeq = result["boost"], result["lfeq"]
    held = model.best_phase((boost, lfeq), skew_a, skew_b)
    delay, clock_phase = search.delay, model.clock_phase(search.delay)
    der = model.detector_error_ratio((boost, lfeq), delay, skew_a, skew_b)

    # THE LANE
    sequence = lane_sequence(True, period=ui)
    aggressors = aggressor_streams(sequence, skew_a, skew_b)
    codes = {"boost": boost, "lfeq": lfeq, "term": blocks["term_code"], "tap": result["tap"],
             "thresholds": result["thresholds"]}
    deck = lane_deck(env, work / "lane", sequence, aggressors, codes, START + clock_phase, delay, ui)
    log = run(deck, deck.parent, outputs=["lane.txt"])
    data = read_wrdata(deck.parent / "lane.txt")
    split("lane")

    # The offsets hold for these slicers only if the offset deck drew the same mismatch
    draws = read_draws(log.read_text(errors="replace"))
    if not same_draws(draws, blocks["details"]["draws"]):
        raise SimulationError("the lane's devices drew other mismatch than the offset deck's: "
                              + ", ".join(f"{name} {1e3 * value:.4f} against {1e3 * blocks['details']['draws'][name]:.4f} mV"
                                          for name, value in draws.items()))

    # Decisions against what was sent
    words = received_symbols(data, vdd)
    line_result, stream = line_comparison(sequence, words)
    start = sequence.first_compared + line_result.latency
    received = stream[start - 1:start + sequence.compared]
    decoded = decode(received[1:], previous=received[0])
    expected = sequence.symbols[sequence.first_compared:sequence.first_compared + sequence.compared]
    symbol_errors = int(np.count_nonzero(decoded != expected))
    bit_errors = int(np.count_nonzero(gray_decode(decoded) != sequence.bits))

    # Eyes at the slicer inputs after the tap, at the slicer's own sampling instant
    arrival = START + delay
    time, waveforms, instants, levels = sampled_halves(data, vdd, sequence, arrival, blocks["sampling_instant_s"], ui)
    samples = [value_at(time, waveform, at) for waveform, at in zip(waveforms, instants)]
    eyes = eye_heights(np.concatenate(samples), np.concatenate(levels))
    trips = slicer_trips(data, vdd, time, waveforms, instants, blocks["sampling_instant_s"])
    plans = {(half, k): planned_threshold(model, half, k, result["thresholds"][half][k])
             for half in HALVES for k in range(4)}
    offsets = scan_offsets(ui)
    scan = phase_scan(time, waveforms, instants, levels, offsets)
    early, late = timing_margins(offsets, scan)

    # Model on the lane's own symbols, at the delay where the lane's slicers sampled
    # The delay comes from the lane's own clock edges, so a clock that arrives off its plan moves the model
    # with it instead of showing as disagreement. Away from that delay the tap follows the other half's
    # flips in time, as the phase scan reads the summer outputs between the clock edges.
    errors = {half: sampling_error(at, arrival, ui) for half, at in zip(HALVES, instants)}
    sampled_delay = delay + float(np.mean(list(errors.values())))
    model_half = "e" if line_result.latency % 2 == 0 else "o"
    streams = {name: (symbols, skew) for name, symbols, skew in aggressors}

    def model_eyes(at):
        return model.lane_eye((boost, lfeq), at, sequence.sent, streams, result["tap"], sequence.first_compared,
                              sequence.compared, model_half, edge=sampled_delay).eyes

    model_eye = model_eyes(sampled_delay)
    middle_error = 100 * abs(model_eye.middle - eyes.middle) / abs(eyes.middle)
    planned_eye = model_eyes(delay)
    planned_error = 100 * abs(planned_eye.middle - eyes.middle) / abs(eyes.middle)
    der_sampled = model.detector_error_ratio((boost, lfeq), sampled_delay, skew_a, skew_b)

    # Model beside the lane's own phase scan, wherever the lane's eye is open
    opened = np.flatnonzero(scan > 0)
    model_scan = np.array([model_eyes(sampled_delay + offsets[k]).smallest for k in opened])
    disagreement = {}
    if scan[offsets.size // 2] > 0:
        disagreement = {name: scan_disagreement(offsets[opened], scan[opened], model_scan, side)
                        for name, side in (("", 0), ("_early", -1), ("_late", 1))}
    else:
        print("lane bench: the lane's eye is closed at its own phase, so the scan is not compared with the model",
              file=sys.stderr)

    # Supply energy over the compared symbols
    window = (arrival + sequence.first_compared * ui, arrival + (sequence.first_compared + sequence.compared) * ui)
    energy = supply_energy(time, data["i(vvdd)"], vdd, *window)

    # FIGURES
    print(f"symbol_errors = {symbol_errors}")
    print(f"symbols_checked = {sequence.compared}")
    print(f"bits_simulated = {2 * sequence.sent.size}")
    for k, height in enumerate(eyes.heights):
        print(f"eye{k}_mv = {height:.2f}")
    print(f"eye_min_mv = {eyes.smallest:.2f}")
    print(f"middle_eye_error_pct = {middle_error:.2f}")
    print(f"middle_eye_error_planned_pct = {planned_error:.2f}")
    print(f"model_own_middle_eye_mv = {model_eye.middle:.2f}")
    print(f"model_own_eye_min_mv = {model_eye.smallest:.2f}")
    print(f"energy_pj_per_bit = {picojoules_per_bit(energy, 2 * sequence.compared):.3f}")
    print(f"boost = {boost}")
    print(f"lfeq = {lfeq}")
    for name, value in figures:
        if name in ("eye_min_mv", "eye_held_mv", "eye_best_boost_mv", "best_boost", "best_lfeq", "worst_skew_a_ps",
                    "worst_skew_b_ps", "events_over_two_pct", "der_ppm") or name.startswith("der_l"):
            print(f"model_{name} = {value:.6g}")
    print(f"skew_a_ps = {1e12 * skew_a:.0f}")
    print(f"skew_b_ps = {1e12 * skew_b:.0f}")
    print(f"sampling_delay_ps = {1e12 * delay:.1f}")
    print(f"clock_phase_ps = {1e12 * clock_phase:.1f}")
    print(f"held_eye_delay_ps = {1e12 * held.delay:.1f}")
    for half in HALVES:
        print(f"sampling_error_{half}_ps = {1e12 * errors[half]:.1f}")
    print(f"sampled_delay_ps = {1e12 * sampled_delay:.1f}")
    print(f"der_sampled_ppm = {1e6 * der_sampled:.6g}")
    print(f"der_ppm = {1e6 * der:.6g}")
    print(f"der_best_ppm = {1e6 * search.error_ratio:.6g}")
    print(f"timing_margin_early_ps = {1e12 * early:.1f}")
    print(f"timing_margin_late_ps = {1e12 * late:.1f}")
    for offset, height in zip(offsets, scan):
        if round(1e12 * offset) % 50 == 0:
            print(f"eye_at_{'m' if offset < 0 else 'p'}{abs(round(1e12 * offset))}ps_mv = {height:.2f}")
    for offset, height in zip(offsets[opened], model_scan):
        if round(1e12 * offset) % 50 == 0:
            print(f"model_eye_at_{'m' if offset < 0 else 'p'}{abs(round(1e12 * offset))}ps_mv = {height:.2f}")
    for name, found in disagreement.items():
        print(f"scan_disagreement{name}_pct = {found.pct:.2f}")
        print(f"scan_disagreement{name}_offset_ps = {1e12 * found.offset:.0f}")
        print(f"scan_points_compared{name} = {found.compared}")
    print(f"term_code = {blocks['term_code']}")
    for half in HALVES:
        print(f"tap_code_{half} = {result['tap'][half]}")
        for k in range(4):
            zero = result["zero_codes"][half][k]
            residual = blocks["thresholds_mv"][half][k][zero + 128] + blocks["offsets_mv"][half][k]
            print(f"thr_code_{half}{k} = {result['thresholds'][half][k]}")
            print(f"zero_code_{half}{k} = {zero}")
            print(f"offset_{half}{k}_mv = {blocks['offsets_mv'][half][k]:.2f}")
            print(f"residual_{half}{k}_mv = {residual:.2f}")
    outside = []
    for (half, k), trip in trips.items():
        plan = plans[half, k]
        print(f"plan_{half}{k}_mv = {plan:.2f}")
        print(f"trip_{half}{k}_mv = {trip.middle:.2f}")
        print(f"trip_{half}{k}_span_mv = {trip.span:.2f}")
        print(f"trip_{half}{k}_disagreements = {trip.disagreements}")
        outside.append(max(trip.below - plan, plan - trip.above, 0.0))
    if outside:
        print(f"plan_outside_worst_mv = {max(outside):.2f}")
    print(f"bring_up_cycles = {result['cycles']}")
    print(f"latency_symbols = {line_result.latency}")
    print(f"line_symbol_errors = {line_result.errors}")
    print(f"bit_errors = {bit_errors}")
    for part, seconds in spent.items():
        print(f"cpu_{part}_s = {seconds:.1f}")


def skew_pair(text, ui):
    """Aggressor skews A and B in seconds from "A_PS,B_PS", whole picoseconds within one UI from 0."""
    fields = str(text).split(",")
    if len(fields) != 2:
        raise ValueError(f"the skews must be two whole picosecond counts A_PS,B_PS, got {text!r}")
    reach = round(1e12 * ui)
    pair = []
    for name, field in zip("AB", fields):
        field = field.strip()
        if not field.isdecimal() or not field.isascii():
            raise ValueError(f"skew {name} must be a whole number of picoseconds, got {field!r}")
        value = int(field)
        if value >= reach:
            raise ValueError(f"skew {name} of {value} ps must lie below the {reach} ps UI")
        pair.append(1e-12 * value)
    return tuple(pair)


def arguments(argv):
    """(model_only, UI, route, boost_override, skews) from `[model] [--baud RATE] [--route SEGMENTS[/COUPLED]]
    [--boost-override SETTING] [--skews A_PS,B_PS]`; argparse exits with its usage on anything else."""
    parser = argparse.ArgumentParser(prog="lane.py", description="Lane bench, or with model only its model.")
    parser.add_argument("stage", nargs="?", choices=["model"], help="stop after the model")
    parser.add_argument("--baud", default=BAUD, help="symbol rate, symbols a second (default 1.25e9)")
    parser.add_argument("--route", default=SPECIFIED.name,
                        help="segments of the route, all coupled, or SEGMENTS/COUPLED with the rest apart (default 25)")
    parser.add_argument("--boost-override", type=int, choices=range(BOOSTS), default=None,
                        help="boost setting held in the BOOST register through the bring-up")
    parser.add_argument("--skews", default=None,
                        help="aggressor skews A_PS,B_PS in whole picoseconds, in place of the worst pair")
    parsed = parser.parse_args(argv)
    try:
        ui = unit_interval(parsed.baud)
        skews = None if parsed.skews is None else skew_pair(parsed.skews, ui)
        return parsed.stage == "model", ui, Route.parse(parsed.route), parsed.boost_override, skews
    except ValueError as exc:
        parser.error(str(exc))


if __name__ == "__main__":
    model_only, ui, route, boost_override, skews = arguments(sys.argv[1:])
    try:
        main(model_only, ui, route, boost_override, skews)
    except (SimulationError, ValueError) as exc:
        print(f"lane bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
