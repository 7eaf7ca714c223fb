#!/usr/bin/env python3
"""Transistor lane bench: block simulations, first codes, then the whole lane at one corner."""
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from latrel import codes as lane_codes                               # noqa: E402
from latrel.compare import compare                                   # noqa: E402
from latrel.energy import picojoules_per_bit, supply_energy          # noqa: E402
from latrel.eye import eye_heights                                   # noqa: E402
from latrel.pam4 import decode, gray_decode                          # noqa: E402
from latrel.spice import Session, SimulationError, read_wrdata, run  # noqa: E402
from latrel.transmitter import differential_level, lane_sequence, write_transmitter  # noqa: E402
from latrel.waveform import crossings, logic_values, value_at        # noqa: E402

UI = 800e-12
SWING = 1.0                 # Vppd into 100 ohm
OUTER_LEVEL = SWING / 2     # differential volts of an outer symbol at a matched load
BOOST = 0                   # one setting for every corner, as a chip with a fixed boost field would run
SKEW_A = 200e-12            # aggressor skews against the victim's symbol clock
SKEW_B = 600e-12
START = 4e-9                # first transmitted symbol, after bias and common mode settle
HALVES = ("e", "o")
SLICERS = ("t0", "t1", "t2", "error")
TRAN = "tran 5p {stop:.4e} 0 20p"
PLATEAU = 0.95              # sample in the middle of the pulse response's top, not at its peak

# Offset search: code steps and the time each step waits for its threshold DAC before two decisions
SEARCH_STEPS = (32, 16, 8, 4, 2, 1)
SEARCH_SETTLE = (7e-9, 6e-9, 5e-9, 4.5e-9, 3.5e-9, 3e-9)
SEARCH_LOW, SEARCH_HIGH = -64, 63


# DECK PIECES

def lane_ports():
    ports = ["vdd", "vss", "rxp", "rxn", "ck0", "ck180", "iref", "cal", "boost1", "boost0"]
    for half in HALVES:
        ports += [f"tap_{half}{bit}" for bit in range(4, -1, -1)]
    for half in HALVES:
        for slicer in range(4):
            ports += [f"thr_{half}{slicer}_{bit}" for bit in range(7, -1, -1)]
    ports.append("div_rst_n")
    for half in HALVES:
        ports += [f"dout_{half}{bit}" for bit in range(11, -1, -1)]
    return ports + ["clk156"]


def includes(env, hierarchy=True):
    lines = [f".include {env['header']}", f".include {env['netlist']}"]
    if hierarchy:
        for name in ("demux4", "clkdiv4", "slicer_bank", "rx_half", "latrel_lane"):
            lines.append(f".include {ROOT / 'cells' / (name + '.spice')}")
    lines.append(f".include {ROOT / 'benches' / 'channel_segment.spice'}")
    lines.append(f".include {ROOT / 'benches' / 'channel.spice'}")
    return lines


def code_bits(prefix, code, width):
    """Two's complement bits of code on nodes prefix<bit>."""
    word = code & ((1 << width) - 1)
    return {f"{prefix}{bit}": (word >> bit) & 1 for bit in range(width - 1, -1, -1)}


def control_levels(codes, cal):
    levels = {"cal": cal, "boost1": (BOOST >> 1) & 1, "boost0": BOOST & 1}
    for half in HALVES:
        levels.update(code_bits(f"tap_{half}", codes[half]["tap"], 5))
        for slicer in range(4):
            levels.update(code_bits(f"thr_{half}{slicer}_", codes[half]["thr"][slicer], 8))
    return levels


def clock_pulse(phase, offset):
    period = 2 * UI
    return f"0 {{vdd}} {(phase + offset) % period:.4e} 100p 100p {UI - 100e-12:.4e} {period:.4e}"


def transmitters(folder, victim, aggressors):
    """Bench transmitters, 50 ohm a side, through the coupled channel to rxp and rxn."""
    write_transmitter(folder, "tv", victim, delay=START)
    lines = [".include tv_p.inc", ".include tv_n.inc", "rtv_p tv_p_src nv_p 50", "rtv_n tv_n_src nv_n 50"]
    for name, symbols, skew in aggressors:
        if symbols is None:
            lines += [f"v{name}cm {name}_cm 0 1.3",
                      f"r{name}_p {name}_cm n{name}_p 50", f"r{name}_n {name}_cm n{name}_n 50"]
        else:
            write_transmitter(folder, f"t{name}", symbols, delay=START, skew=skew)
            lines += [f".include t{name}_p.inc", f".include t{name}_n.inc",
                      f"rt{name}_p t{name}_p_src n{name}_p 50", f"rt{name}_n t{name}_n_src n{name}_n 50"]
        lines += [f"vf{name}cm f{name}_cm 0 1.3",
                  f"rf{name}_p f{name}_p f{name}_cm 50", f"rf{name}_n f{name}_n f{name}_cm 50"]
    lines.append("xchannel na_p na_n nv_p nv_n nb_p nb_n fa_p fa_n rxp rxn fb_p fb_n 0 channel")
    return lines


def half_nodes(half):
    return {"sum": (f"xlane.sum{half}_p", f"xlane.sum{half}_n"),
            "clock": f"xlane.ck{half}",
            "decisions": [f"xlane.x{half}.t0", f"xlane.x{half}.t1", f"xlane.x{half}.t2", f"xlane.x{half}.err"]}


def echoed_points(log, tag, keys, key_types=(int, int)):
    """Values echoed by a .control sequence as 'tag key... value', keyed by the key tuple."""
    points = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        if len(fields) != keys + 2:
            raise SimulationError(f"garbled line in {Path(log).name}: {line!r}")
        try:
            key = tuple(kind(field) for kind, field in zip(key_types, fields[1:1 + keys]))
            value = float(fields[-1])
        except ValueError as exc:
            raise SimulationError(f"garbled line in {Path(log).name}: {line!r}") from exc
        if key in points or not np.isfinite(value):
            raise SimulationError(f"repeated or non-finite point in {Path(log).name}: {line!r}")
        points[key] = value
    return points


# BLOCK SIMULATIONS

def pulse_response(env, folder, boost=BOOST):
    """Pulse response at both summer outputs: channel, pads, termination, CTLE, summers, tap at 0.

    Each summer carries its real loads with the clocks low: four StrongARM inputs, its own tap
    DACs and compensation, and the other half's tap switches held to one side.
    """
    folder.mkdir(parents=True, exist_ok=True)
    background, pulse = 1, 3
    symbols = np.full(36, background)
    symbols[12] = pulse
    pulse_start = START + 12 * UI
    height = differential_level(pulse, SWING) - differential_level(background, SWING)
    stop = START + 24 * UI

    lines = ["pulse response"] + includes(env, hierarchy=False)
    lines += ["vvdd vdd 0 {vdd}", "iiref vdd iref 50u", "vlow low 0 0", f"vboost1 boost1 0 {{vdd * {(boost >> 1) & 1}}}",
              f"vboost0 boost0 0 {{vdd * {boost & 1}}}", "vthr thr 0 1.35"]
    lines += transmitters(folder, symbols, [("a", None, 0), ("b", None, 0)])
    lines += ["xpadp rxp vdd 0 rx_pad", "xpadn rxn vdd 0 rx_pad", "xterm rxp rxn 0 rx_term",
              "xbias iref ib_ctle ib_sume ib_sumo ib_tape0 ib_tape1 ib_tape2 ib_tapo0 ib_tapo1 ib_tapo2 "
              "ib_thre0 ib_thre1 ib_thre2 ib_thre3 ib_thro0 ib_thro1 ib_thro2 ib_thro3 vdd 0 bias",
              "xctle rxp rxn ctle_p ctle_n low boost1 boost0 ib_ctle vdd 0 ctle",
              "cw_ctle_p ctle_p 0 30f", "cw_ctle_n ctle_n 0 30f"]
    for half, other in (("e", "o"), ("o", "e")):
        lines.append(f"xsum{half} ctle_p ctle_n sum{half}_p sum{half}_n ib_sum{half} vdd 0 summer")
        for k in range(3):
            lines += [f"xdac{half}{k} low low low low low is{half}{k} ic{half}{k} ib_tap{half}{k} vdd 0 tap_dac",
                      f"xcomp{half}{k} vdd vdd sum{half}_p sum{half}_n ic{half}{k} 0 tap_switch",
                      f"xtap{half}{k} low vdd sum{half}_p sum{half}_n is{half}{k} 0 tap_switch"]
        for k in range(4):
            lines += [f"xsa{half}{k} sum{half}_p sum{half}_n thr thr low op{half}{k} on{half}{k} vdd 0 strongarm",
                      f"rthr{half}{k} ib_thr{half}{k} sink 1k"]
    lines.append("vsink sink 0 1")
    lines += [".options method=gear reltol=1e-3", ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", f"tran 5p {stop:.4e} 0 10p",
              "wrdata pulse.txt v(sume_p) v(sume_n) v(sumo_p) v(sumo_n) v(ctle_p) v(ctle_n)", ".endc", ".end"]
    (folder / "pulse.sp").write_text("\n".join(lines) + "\n")
    run(folder / "pulse.sp", folder, outputs=["pulse.txt"])
    data = read_wrdata(folder / "pulse.txt")
    time = data[next(iter(data))]

    responses = {}
    for half in HALVES:
        differential = data[f"v(sum{half}_p)"] - data[f"v(sum{half}_n)"]
        baseline = value_at(time, differential, [pulse_start])[0]
        responses[half] = 1e3 * (differential - baseline) / height
    ctle_cm = float(value_at(time, (data["v(ctle_p)"] + data["v(ctle_n)"]) / 2, [pulse_start])[0])
    cursors = {half: lane_codes.cursor_timing(time, responses[half], pulse_start, unit_interval=UI,
                                              plateau=PLATEAU)
               for half in HALVES}
    return cursors, ctle_cm


def tap_curve(env, folder, input_cm):
    """Outer-symbol tap contribution against code on one summer and its tap path."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["tap contribution against code"] + includes(env, hierarchy=False)[:2]
    lines += ["vvdd vdd 0 {vdd}", "iiref vdd iref 50u",
              "xbias iref ib_ctle ib_sume ib_sumo ib0 ib1 ib2 ibo0 ibo1 ibo2 "
              "it0 it1 it2 it3 ito0 ito1 ito2 ito3 vdd 0 bias",
              "vsink sink 0 1",
              f"vinp inp 0 {input_cm:.4f}", f"vinn inn 0 {input_cm:.4f}",
              "xsum inp inn outp outn ib_sume vdd 0 summer"]
    for name in ("ib_ctle", "ib_sumo", "ibo0", "ibo1", "ibo2", "it0", "it1", "it2", "it3",
                 "ito0", "ito1", "ito2", "ito3"):
        lines.append(f"r{name} {name} sink 1k")
    for k in range(3):
        lines += [f"xdac{k} b4 b3 b2 b1 b0 is{k} ic{k} ib{k} vdd 0 tap_dac",
                  f"xsw{k} q qb outp outn is{k} 0 tap_switch",
                  f"xcomp{k} vdd vdd outp outn ic{k} 0 tap_switch"]
    lines += [f"vb{bit} b{bit} 0 0" for bit in range(5)]
    lines += ["vq q 0 0", "vqb qb 0 {vdd}", ".control", "set num_threads=1"]
    for code in range(32):
        for bit in range(5):
            lines.append(f"alter vb{bit} dc = {env['vdd'] * ((code >> bit) & 1)}")
        for state, (q, qb) in enumerate(((0, env["vdd"]), (env["vdd"], 0))):
            lines += [f"alter vq dc = {q}", f"alter vqb dc = {qb}", "op",
                      "let value = v(outp) - v(outn)", f'echo "tap_point {code} {state} $&value"']
    lines += [".endc", ".end"]
    (folder / "tap.sp").write_text("\n".join(lines) + "\n")
    log = run(folder / "tap.sp", folder)
    points = echoed_points(log, "tap_point", 2)
    if sorted(points) != [(code, state) for code in range(32) for state in range(2)]:
        raise SimulationError("tap sweep did not return 64 points")
    low_state = np.array([points[(code, 0)] for code in range(32)])
    high_state = np.array([points[(code, 1)] for code in range(32)])
    # q high pulls outp down, so the contribution cancelling an outer symbol is positive here
    return 1e3 * (low_state - high_state) / 2


def dac_curves(env, folder):
    """Code-to-threshold curve of every threshold DAC, index code + 128."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["threshold DAC curves"] + includes(env, hierarchy=False)[:2]
    lines += ["vvdd vdd 0 {vdd}", "iiref vdd iref 50u",
              "xbias iref ib_ctle ib_sume ib_sumo ibe0 ibe1 ibe2 ibo0 ibo1 ibo2 "
              "ite0 ite1 ite2 ite3 ito0 ito1 ito2 ito3 vdd 0 bias",
              "vsink sink 0 1"]
    for name in ("ib_ctle", "ib_sume", "ib_sumo", "ibe0", "ibe1", "ibe2", "ibo0", "ibo1", "ibo2"):
        lines.append(f"r{name} {name} sink 1k")
    names = []
    for half in HALVES:
        for slicer in range(4):
            name = f"{half}{slicer}"
            names.append(name)
            lines.append(f"xdac{name} d7 d6 d5 d4 d3 d2 d1 d0 p{name} n{name} it{half}{slicer} vdd 0 thr_dac")

    # Code bits follow one swept source, so one DC sweep walks all 256 codes
    lines.append("vcode code 0 0")
    for bit in range(8):
        lines.append(f"bd{bit} d{bit} 0 v = {{vdd}} * (floor((v(code) + 256.5) / {1 << bit})"
                     f" - 2 * floor((v(code) + 256.5) / {2 << bit}))")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "dc vcode -128 127 1",
              "wrdata dac.txt " + " ".join(f"v(p{name})-v(n{name})" for name in names), ".endc", ".end"]
    (folder / "dac.sp").write_text("\n".join(lines) + "\n")
    run(folder / "dac.sp", folder, outputs=["dac.txt"])
    data = read_wrdata(folder / "dac.txt")
    sweep = data[next(iter(data))]
    if sweep.size != 256 or np.any(np.abs(sweep - np.arange(-128, 128)) > 1e-6):
        raise SimulationError("threshold DAC sweep did not return codes -128..127")
    return {half: np.array([1e3 * data[f"v(p{half}{slicer})-v(n{half}{slicer})"] for slicer in range(4)])
            for half in HALVES}


# THE LANE

class Lane:
    """The whole transistor lane in one ngspice session, parsed once.

    The offset search pauses the transient at each step to move the codes,
    and the lane run restarts from time 0 with the codes found.
    """

    def __init__(self, env, folder, sequence, aggressors):
        folder.mkdir(parents=True, exist_ok=True)
        self.env, self.folder, self.vdd = env, folder, env["vdd"]
        zero = {half: {"tap": 0, "thr": [0, 0, 0, 0]} for half in HALVES}
        lines = ["latrel lane"] + includes(env)
        lines += ["vvdd vdd 0 {vdd}", "vvss vss 0 0", "iiref vdd iref 50u",
                  "vrst div_rst_src 0 pwl(0 0 2n 0 2.1n {vdd})", "rrst div_rst_src div_rst_n 50",
                  f"vck0 ck0_src 0 pulse({clock_pulse(0.0, 0.0)})",
                  f"vck180 ck180_src 0 pulse({clock_pulse(0.0, UI)})",
                  "rck0 ck0_src ck0 50", "rck180 ck180_src ck180 50"]
        lines += transmitters(folder, sequence.sent, aggressors)
        # Static levels, the way rx_logic holds them
        for node, value in control_levels(zero, cal=1).items():
            lines.append(f"v{node} {node} 0 {{vdd * {value}}}")
        lines.append("xlane " + " ".join(lane_ports()) + " latrel_lane")
        lines += [".options method=gear reltol=2e-3", ".end"]
        (folder / "lane.sp").write_text("\n".join(lines) + "\n")
        self.session = Session("lane.sp", folder)

        self.vectors = ["v(ck0)", "i(vvdd)", "v(clk156)"]
        for half in HALVES:
            nodes = half_nodes(half)
            self.vectors += [f"v({node})" for node in nodes["sum"]] + [f"v({nodes['clock']})"]
            self.vectors += [f"v({node})" for node in nodes["decisions"]]
            self.vectors += [f"v(dout_{half}{bit})" for bit in range(12)]
        self.session.command("save " + " ".join(self.vectors))

    def set_levels(self, codes, cal):
        self.session.command("\n".join(f"alter v{node} dc = {self.vdd * value}"
                                       for node, value in control_levels(codes, cal).items()))

    def snapshot(self, name):
        self.session.command(f"wrdata {name} " + " ".join(self.vectors))
        return read_wrdata(self.folder / name)

    def offsets_search(self):
        """Each slicer's flip code with the CTLE in calibration, the transmitter still sending.

        All eight slicers are searched at once. A decision of 1 means the shorted input lies above
        threshold plus offset, so the code must rise. The search ends on the largest code that
        still decides 1.
        """
        low = {half: np.full(4, SEARCH_LOW) for half in HALVES}
        high = {half: np.full(4, SEARCH_HIGH) for half in HALVES}
        trial = {half: {"tap": 0, "thr": [0, 0, 0, 0]} for half in HALVES}
        self.set_levels(trial, cal=1)

        bounds = np.cumsum((START,) + tuple(settle + 2 * 2 * UI for settle in SEARCH_SETTLE))
        self.session.command(f"stop when time > {bounds[1]:.4e}\n" + TRAN.format(stop=bounds[-1] + 0.2e-9),
                             expect_stop=True)
        for step in range(len(SEARCH_STEPS)):
            data = self.snapshot(f"search{step}.txt")
            time = data[next(iter(data))]
            for half in HALVES:
                nodes = half_nodes(half)
                edges, _ = crossings(time, data[f"v({nodes['clock']})"], self.vdd / 2, direction=1)
                instants = edges + 0.9 * UI
                instants = instants[(instants > bounds[step + 1] - 2 * 2 * UI) & (instants < time[-1])][-2:]
                if instants.size < 2:
                    raise SimulationError(f"too few decisions in offset search step {step}")
                for k, node in enumerate(nodes["decisions"]):
                    decided = logic_values(time, data[f"v({node})"], instants, self.vdd, band=0.2 * self.vdd)
                    if decided.min() != decided.max():
                        raise SimulationError(f"slicer {half}{k} decided both ways with its input shorted")
                    if decided[0]:
                        low[half][k] = trial[half]["thr"][k]
                    else:
                        high[half][k] = trial[half]["thr"][k] - 1
                    trial[half]["thr"][k] = int((low[half][k] + high[half][k] + 1) // 2)
            self.set_levels(trial, cal=1)
            if step + 2 < len(bounds):
                self.session.command(f"delete all\nstop when time > {bounds[step + 2]:.4e}\nresume", expect_stop=True)
            else:
                self.session.command("delete all\nresume")

        # Insertion delay of the clock buffer, source pin to slicer clock
        data = self.snapshot("search_end.txt")
        time = data[next(iter(data))]
        source, _ = crossings(time, data["v(ck0)"], self.vdd / 2, direction=1)
        slicer, _ = crossings(time, data[f"v({half_nodes('e')['clock']})"], self.vdd / 2, direction=1)
        pairs = [(s, t) for s in source[-6:] for t in slicer if 0 < t - s < UI]
        if len(pairs) < 3:
            raise SimulationError("no clock edges at the slicers in the offset search")
        delay = float(np.median([t - s for s, t in pairs]))

        flips = {}
        for half in HALVES:
            if np.any(low[half] <= SEARCH_LOW) or np.any(low[half] >= SEARCH_HIGH):
                raise SimulationError(f"a slicer offset of half {half} lies beyond the search range")
            flips[half] = low[half]
        return flips, delay

    def run(self, codes, phase, stop):
        self.set_levels(codes, cal=0)
        self.session.command(f"alter @vck0[pulse] = [ {clock_pulse(phase, 0.0).replace('{vdd}', str(self.vdd))} ]\n"
                             f"alter @vck180[pulse] = [ {clock_pulse(phase, UI).replace('{vdd}', str(self.vdd))} ]")
        self.session.command("delete all\n" + TRAN.format(stop=stop))
        return self.snapshot("lane.txt")

    def close(self):
        self.session.close()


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


def main():
    env = {"corner": os.environ.get("SIGNOFF_CORNER"), "header": os.environ.get("SIGNOFF_HEADER"),
           "netlist": os.environ.get("SIGNOFF_NETLIST"), "dir": os.environ.get("SIGNOFF_DIR"),
           "vdd": os.environ.get("SIGNOFF_VDD")}
    missing = [key for key, value in env.items() if not value]
    if missing:
        raise SystemExit(f"lane bench: {', '.join(missing)} not set; run it through signoff")
    env["vdd"] = float(env["vdd"])
    vdd = env["vdd"]
    work = Path(env["dir"])

    sequence = lane_sequence(True)
    generator = np.random.default_rng(7)
    aggressors = [("a", generator.integers(0, 4, sequence.sent.size), SKEW_A),
                  ("b", generator.integers(0, 4, sequence.sent.size), SKEW_B)]

    # Block simulations run while ngspice parses the lane, each in its own process
    with ThreadPoolExecutor(max_workers=3) as pool:
        lane_parse = pool.submit(Lane, env, work / "lane", sequence, aggressors)
        dac_run = pool.submit(dac_curves, env, work / "dac")
        try:
            cursors, ctle_cm = pulse_response(env, work / "pulse")
            tap = tap_curve(env, work / "tap", ctle_cm)
            curves = dac_run.result()
        except BaseException:
            if lane_parse.exception() is None:
                lane_parse.result().close()
            raise
        lane = lane_parse.result()
    try:
        flips, clock_delay = lane.offsets_search()

        # With the input at 0 the decision flips where the DAC threshold meets minus the offset
        offsets = {half: -np.array([(curves[half][k][flips[half][k] + 128] + curves[half][k][flips[half][k] + 129]) / 2
                                    for k in range(4)]) for half in HALVES}

        codes = {}
        for half in HALVES:
            cursor = cursors[half]
            result = lane_codes.half_codes(cursor.samples, cursor.cursor, OUTER_LEVEL, tap, curves[half],
                                           offsets[half])
            codes[half] = {"tap": result.tap_code, "thr": [int(c) for c in result.threshold_codes],
                           "result": result}

        # Even slicers sample at the cursor of even symbols
        delay = cursors["e"].delay
        phase = START + delay - clock_delay
        stop = START + (sequence.sent.size + 2) * UI + delay
        data = lane.run(codes, phase, stop)
    finally:
        lane.close()
    time = data[next(iter(data))]

    # Decisions against what was sent
    words = received_symbols(data, vdd)
    count = min(words["e"].size, words["o"].size)
    best = None
    for first in HALVES:
        second = "o" if first == "e" else "e"
        stream = np.empty(2 * count, dtype=int)
        stream[0::2], stream[1::2] = words[first][:count], words[second][:count]
        result = compare(sequence.sent, stream, sequence.first_compared, sequence.compared,
                         max_latency=stream.size - sequence.first_compared - sequence.compared,
                         min_latency=1 - sequence.first_compared)
        if best is None or result.errors < best[0].errors:
            best = (result, stream, first)
    line_result, stream, first_half = best
    start = sequence.first_compared + line_result.latency
    received = stream[start - 1:start + sequence.compared]
    decoded = decode(received[1:], previous=received[0])
    expected = sequence.symbols[sequence.first_compared:sequence.first_compared + sequence.compared]
    symbol_errors = int(np.count_nonzero(decoded != expected))
    bit_errors = int(np.count_nonzero(gray_decode(decoded) != sequence.bits))

    # Eyes at the slicer inputs after the tap, at each slicer's clock edge
    arrival = START + delay
    samples, levels = [], []
    for half in HALVES:
        p, n = half_nodes(half)["sum"]
        edges, _ = crossings(time, data[f"v({half_nodes(half)['clock']})"], vdd / 2, direction=1)
        index = np.rint((edges - arrival) / UI).astype(int)
        keep = (index >= sequence.first_compared) & (index < sequence.first_compared + sequence.compared)
        samples.append(1e3 * (value_at(time, data[f"v({p})"], edges[keep])
                              - value_at(time, data[f"v({n})"], edges[keep])))
        levels.append(sequence.sent[index[keep]])
    eyes = eye_heights(np.concatenate(samples), np.concatenate(levels))

    # Supply energy over the compared symbols
    window = (arrival + sequence.first_compared * UI, arrival + (sequence.first_compared + sequence.compared) * UI)
    energy = supply_energy(time, data["i(vvdd)"], vdd, *window)

    # FIGURES
    print(f"symbol_errors = {symbol_errors}")
    print(f"symbols_checked = {sequence.compared}")
    print(f"bits_simulated = {2 * sequence.sent.size}")
    for k, height in enumerate(eyes.heights):
        print(f"eye{k}_mv = {height:.2f}")
    print(f"eye_min_mv = {eyes.smallest:.2f}")
    print(f"energy_pj_per_bit = {picojoules_per_bit(energy, 2 * sequence.compared):.3f}")
    print(f"boost = {BOOST}")
    for half in HALVES:
        cursor = cursors[half]
        result = codes[half]["result"]
        print(f"cursor_{half}_mv = {OUTER_LEVEL * cursor.samples[cursor.cursor]:.2f}")
        print(f"postcursor_ratio_{half} = {cursor.samples[cursor.cursor + 1] / cursor.samples[cursor.cursor]:.4f}")
        print(f"tap_code_{half} = {result.tap_code}")
        print(f"tap_saturated_{half} = {int(result.tap_saturated)}")
        print(f"dlev_{half}_mv = {result.dlev_mv:.2f}")
        print(f"dlev_{half}_codes_from_rail = {127 - codes[half]['thr'][3]}")
        for k in range(4):
            print(f"thr_code_{half}{k} = {codes[half]['thr'][k]}")
            print(f"offset_{half}{k}_mv = {offsets[half][k]:.2f}")
            print(f"residual_{half}{k}_mv = {result.decision_points_mv[k] - result.threshold_targets_mv[k]:.2f}")
    print(f"ctle_cm_v = {ctle_cm:.3f}")
    print(f"sampling_delay_ps = {1e12 * delay:.1f}")
    print(f"clock_insertion_ps = {1e12 * clock_delay:.1f}")
    print(f"first_half_odd = {int(first_half == 'o')}")
    print(f"latency_symbols = {line_result.latency}")
    print(f"line_symbol_errors = {line_result.errors}")
    print(f"bit_errors = {bit_errors}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as exc:
        print(f"lane bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
