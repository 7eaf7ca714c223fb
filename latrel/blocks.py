import json
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit

from latrel import codes as lane_codes
from latrel.channel import SPECIFIED, route_netlist
from latrel.checks import as_count, as_time_axis, as_vector
from latrel.spice import Session, SimulationError, read_wrdata, run
from latrel.termination import instance_line, measure as measure_termination, trim_levels
from latrel.transmitter import COMMON_MODE, RAMP, differential_level, write_pwl_source, write_transmitter
from latrel.waveform import crossings

ROOT = Path(__file__).resolve().parents[1]

UI = 800e-12
SWING = 1.0                 # Vppd into 100 ohm
OUTER_LEVEL = SWING / 2
TIME_STEP = 1e-12
HALVES = ("e", "o")
BOOSTS = range(4)
LFEQS = range(4)
WORKERS = 3                 # ngspice processes at a time
LOGIC_OHM = 5e3             # sky130_fd_sc_hd__dfxtp_1 output, mean of 6.6k rising and 3.2k falling (tt Liberty, 20-80 %)
LOGIC_EDGE = 50e-12
CLOCK_EDGE = 100e-12        # 0-100 %, 60 ps 20-80 %
SUMMER_LOAD = "sky130_fd_pr__res_high_po w=5.73 l=5.77"   # the summer's own load, 400 ohm at tt
BAND = 0.2                  # of vdd around vdd/2, where a latch output counts as undecided
SUMMER_CM = 1.4             # slicer input common mode where no summer drives it, inside its 1.20 to 1.55 V

# Pulse deck: the victim, aggressors A and B, then the victim at another height and sign
PULSE_START_UI = 2
PULSE_SPACING_UI = 18
RECORD_UI = 16
LINEARITY_UI = 8
VICTIM_BACKGROUND = 1
VICTIM_LEVELS = (3, 0)      # +2/3 V and -1/3 V from the background
AGGRESSOR_HEIGHT = OUTER_LEVEL
LINEARITY_LIMIT_PCT = 3.0
PULSE_OPTIONS = ".options method=trap reltol=3e-4 klu"
PULSE_TRAN = "tran 5p {stop:.4e} 0 100p"
PLATEAU = 0.95

# Low-frequency equalizer: CTLE transfer at every boost and lfeq, one ac sweep each
LFEQ_AC = "ac dec 20 1e6 2e10"
LFEQ_SPAN = (1e6, 2e10)

# Tap: one operating point a code, then the other half's bank at code 31, top level and then bottom
TAP_PHASES = (3.2e-9, 5.6e-9)
TAP_CLOCK = 0.4e-9              # one clock edge at the source this long after each phase starts
TAP_READ = 0.1e-9               # before each phase ends
TAP_INPUT_V = 0.15              # per side at the bank's input, far beyond every threshold at code 0
TAP_PATH_OPTIONS = ".options method=gear reltol=1e-3 klu"

# Tap transient: the odd bank flips from the bottom level to the top with the even tap DAC at full code, then
# the even bank does the same with the odd DAC at code 0, each about half a level spacing from its thresholds
TAP_CODES_FULL = 31
TAP_STEP_THRESHOLD = -18        # code, about 60 mV below a summer output at code 0
TAP_STEP_CHANGE = 0.4e-9        # even DAC's change past the odd clock's fall at the source, for the slow corners
TAP_STEP_MARGIN = 0.3e-9        # clock insertion and the falling edge's delay past the last record

# Threshold DACs: operating points at code 0, each bit alone and some checks, then a step of about 2 dLev
DAC_BASIS = [0, 1, 2, 4, 8, 16, 32, 64, -128]
DAC_CHECKS = [-1, 127, -127, 100, -100, 85, -86, 41, -41, 7, -7]
DAC_CHECK_LSB = 0.1
DAC_STEP_CODES = (-41, 41)
DAC_STEP_TIME = 1e-9
DAC_HOLD = 14e-9
DAC_FIT_SKIP = 0.3e-9           # past the code bits' own edges

# Offset search
OFFSET_LIMIT = 32               # codes either side of 0
SETTLE_MARGIN = 1.25
CLOCK_DELAY = 0.2e-9            # first ck0 edge at the source
DECISION_DELAY = 0.55e-9        # latch read this long after its clock edge
INSERTION_BOUND = 0.5e-9        # clock source to slicer clock, until the first edge is seen
INSERTION_MARGIN = 30e-12
SEARCH_LIMIT = 150e-9           # end of the paused transient
OFFSET_OPTIONS = ".options method=gear reltol=2e-3 klu"

# Lane instance
LANE_CELLS = ("demux4", "clkdiv4", "rx_half", "latrel_lane")
DIVIDER_RESET = ["vrst div_rst_src 0 pwl(0 0 2n 0 2.1n {vdd})", "rrst div_rst_src div_rst_n 50"]
# Mismatch draws compared between the offset deck and the lane deck: the CTLE's input pair comes early in
# xlane's expansion and the error slicers' input pairs come late.
DRAW_PROBES = ("m.xlane.xctle.xmip.msky130_fd_pr__nfet_01v8_lvt", "m.xlane.xe.xsa3.xm1.msky130_fd_pr__nfet_01v8",
               "m.xlane.xo.xsa3.xm2.msky130_fd_pr__nfet_01v8")
DRAW_TOLERANCE = 1e-9               # relative, for the printed digits

# Aperture search
APERTURE_SLICERS = 4
APERTURE_CYCLES = 4
APERTURE_COARSE = np.arange(-96, 160, 16) * 1e-12   # pulse centre against the slicer clock edge at its pin
APERTURE_COARSE_HEIGHT = 0.1
APERTURE_FINE = 12
APERTURE_INSERTION_GUESS = 200e-12
APERTURE_OPTIONS = ".options method=gear reltol=1e-3 klu"
APERTURE_TRAN = "tran 2p {stop:.5e} 0 20p"
APERTURE_UNDERDRIVE = 0.01      # static input below the threshold, differential volts
APERTURE_RANGE = (0.008, 0.256) # pulse heights searched, differential volts
APERTURE_ROUNDS = 5
APERTURE_PULSE = (10e-12, 5e-12, 10e-12)    # rise, top, fall at the source

# StrongARM trip against its DAC. The StrongARMs and DACs are one design whose trip is the same at
# +code and -code, so each half's slicer copies cover one sign of each code, the other half the other.
TRIP_CODES = {"e": (40, -100), "o": (-40, 100)}
TRIP_PROBES = (8, 7)            # halvings of the input bracket at code 0 and at the codes
TRIP_HOLD = 2                   # cycles at each input, the last one read
TRIP_SHORT = 0.02               # bracket from this fraction of the DAC voltage short of it
TRIP_BEYOND = 0.06              # to this fraction beyond it
TRIP_OFFSET_SPAN = 0.03         # widened by this many volts each way at code 0 for the StrongARM's own offset
TRIP_MARGIN = 0.002             # and at the codes, about the trip found at code 0
TRIP_LSB_LIMIT = 4e-3           # largest threshold DAC step (thr_lsb row), for the widest bracket
TRIP_READY = 10e-12             # pause after the operating point to read the DACs
TRIP_OPTIONS = ".options method=gear reltol=1e-3 klu"
TRIP_STEP = 20e-12

# DECK PIECES

def includes(env):
    return [f".include {env['header']}", f".include {env['netlist']}"]


def channel_includes(env, folder):
    """Include lines of the route in env (the specification's channel unless env sets route)."""
    return [f".include {path}" for path in route_netlist(env.get("route", SPECIFIED), folder)]


def bias_lines(used):
    """Bias cell on the 50 uA reference; outputs not in used are sunk into 1 kohm to a 1 V node."""
    outputs = ["ib_ctle", "ib_sume", "ib_sumo"] + [f"ib_tap{half}{k}" for half in HALVES for k in range(3)]
    outputs += [f"ib_thr{half}{k}" for half in HALVES for k in range(4)]
    unknown = set(used) - set(outputs)
    if unknown:
        raise ValueError(f"no bias output {sorted(unknown)}")
    lines = ["iiref vdd iref 50u", "xbias iref " + " ".join(outputs) + " vdd 0 bias"]
    unused = [name for name in outputs if name not in used]
    if unused:
        lines.append("vsink sink 0 1")
        lines += [f"r{name} {name} sink 1k" for name in unused]
    return lines


def code_bits(prefix, code, width):
    """Two's complement bits of code on nodes prefix<bit>."""
    word = code & ((1 << width) - 1)
    return {f"{prefix}{bit}": (word >> bit) & 1 for bit in range(width - 1, -1, -1)}


def unit_interval(env):
    """Symbol period of the run, 800 ps unless env sets unit_interval."""
    return float(env.get("unit_interval", UI))


def bench_clocks(phase_delay=CLOCK_DELAY, ui=UI):
    """Bench clock phases through 50 ohm on ck0 and ck180, ck180 one UI after ck0."""
    lines = []
    for name, delay in (("ck0", phase_delay), ("ck180", phase_delay + ui)):
        lines += [f"v{name} {name}_src 0 pulse(0 {{vdd}} {delay:.4e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} "
                  f"{ui - CLOCK_EDGE:.4e} {2 * ui:.4e})", f"r{name} {name}_src {name} 50"]
    return lines


def clock_sources(phase_delay=CLOCK_DELAY, ui=UI):
    """Bench clock phases into clkbuf."""
    return bench_clocks(phase_delay, ui) + ["xclock ck0 ck180 cke cko cked ckod vdd 0 clkbuf"]


def step_points(times, levels, edge):
    """PWL corner points of a logic level held between the given switching times."""
    points = [(0.0, levels[0])]
    for moment, before, after in zip(times, levels[:-1], levels[1:]):
        if after != before:
            points += [(moment, before), (moment + edge, after)]
    return points


def pwl(points, scale=1.0):
    return "pwl(" + " ".join(f"{moment:.5e} {scale * level:.6g}" for moment, level in points) + ")"


def summer_line(half, bits, taps, outputs=None):
    """One half's summer_tap on the CTLE and its own bias outputs, tap code bits MSB first, tap currents on taps."""
    outputs = outputs or f"sum{half}_p sum{half}_n"
    return (f"xsum{half} ctle_p ctle_n {outputs} {bits} {taps} ib_sum{half} "
            + " ".join(f"ib_tap{half}{k}" for k in range(3)) + " vdd 0 summer_tap")


def resistor_source(name, node, source):
    """The summer's load resistor from a bench level, so a slicer input sees the summer's impedance."""
    return f"xr{name} {source} {node} 0 {SUMMER_LOAD}"


def pulse_source(folder, prefix, start, height, ui=UI):
    """Bench transmitter at its common mode, sending one UI of height volts differential into a matched load."""
    edges = (start, start + ui)
    moments = [0.0, edges[0] - RAMP / 2, edges[0] + RAMP / 2, edges[1] - RAMP / 2, edges[1] + RAMP / 2, edges[1] + ui]
    side = np.array([0.0, 0.0, height, height, 0.0, 0.0])
    write_pwl_source(folder / f"{prefix}_p.inc", f"v{prefix}_p", f"{prefix}_p_src", "0", moments, COMMON_MODE + side)
    write_pwl_source(folder / f"{prefix}_n.inc", f"v{prefix}_n", f"{prefix}_n_src", "0", moments, COMMON_MODE - side)
    return [f".include {prefix}_p.inc", f".include {prefix}_n.inc"]


def scale_of(data):
    return data[next(iter(data))]


def require(data, names, what):
    missing = [name for name in names if name not in data]
    if missing:
        raise SimulationError(f"the {what} run did not save {', '.join(missing[:3])}")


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


def latch_decisions(time, values, instants, vdd):
    """1, 0 or None (undecided, within BAND of vdd/2) for a latch output at each instant."""
    time = as_time_axis(time)
    values = as_vector(values, "latch output", length=time.size)
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if instants.size == 0 or np.any(instants < time[0]) or np.any(instants > time[-1]):
        raise SimulationError("a decision instant lies outside the simulated time")
    sampled = np.interp(instants, time, values)
    return [None if abs(value - vdd / 2) < BAND * vdd else int(value > vdd / 2) for value in sampled]


def rising_edges(time, values, vdd, after=None):
    edges, _ = crossings(time, values, vdd / 2, direction=1)
    return edges if after is None else edges[edges >= after]


# LANE INSTANCE

def lane_ports():
    ports = ["vdd", "vss", "rxp", "rxn", "ck0", "ck180", "iref", "cal", "boost1", "boost0", "lfeq1", "lfeq0",
             "term2", "term1", "term0"]
    for half in HALVES:
        ports += [f"tap_{half}{bit}" for bit in range(4, -1, -1)]
    for half in HALVES:
        for slicer in range(4):
            ports += [f"thr_{half}{slicer}_{bit}" for bit in range(7, -1, -1)]
    ports.append("div_rst_n")
    for half in HALVES:
        ports += [f"dout_{half}{bit}" for bit in range(11, -1, -1)]
    return ports + ["clk156"]


def lane_includes(env):
    return includes(env) + [f".include {ROOT / 'cells' / (name + '.spice')}" for name in LANE_CELLS]


def control_levels(codes, cal):
    """Logic levels of the lane's static control pins, as rx_logic holds them."""
    levels = {"cal": cal, **code_bits("boost", codes["boost"], 2), **code_bits("lfeq", codes["lfeq"], 2),
              **trim_levels(codes["term"])}
    for half in HALVES:
        levels.update(code_bits(f"tap_{half}", codes["tap"][half], 5))
        for slicer in range(4):
            levels.update(code_bits(f"thr_{half}{slicer}_", codes["thresholds"][half][slicer], 8))
    return levels


def decision_nodes(half):
    """Latch outputs of a half in xlane: the three data slicers, then the error slicer."""
    return [f"xlane.x{half}.t0", f"xlane.x{half}.t1", f"xlane.x{half}.t2", f"xlane.x{half}.err"]


def draw_commands():
    return [f"print @{name}[delvto]" for name in DRAW_PROBES]


def read_draws(text):
    """Threshold shift (V) that the mismatch gave each probed device, from the output of draw_commands."""
    draws = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[1] == "=" and fields[0].startswith("@") and fields[0].endswith("[delvto]"):
            try:
                draws[fields[0][1:-len("[delvto]")]] = float(fields[2])
            except ValueError as exc:
                raise SimulationError(f"garbled mismatch draw: {line.strip()!r}") from exc
    missing = [name for name in DRAW_PROBES if name not in draws]
    if missing:
        raise SimulationError(f"no mismatch draw printed for {', '.join(missing)}")
    return {name: draws[name] for name in DRAW_PROBES}


def same_draws(first, second):
    """True when two runs gave every probed device the same mismatch draw."""
    return all(name in first and name in second
               and abs(first[name] - second[name]) <= DRAW_TOLERANCE * max(abs(first[name]), abs(second[name]), 1e-12)
               for name in DRAW_PROBES)


# PULSE RESPONSES

def pulse_plan(ui=UI):
    """Start and height (volts into a matched load) of each pulse in the deck."""
    starts = PULSE_START_UI * ui + PULSE_SPACING_UI * ui * np.arange(4)
    background = differential_level(VICTIM_BACKGROUND, SWING)
    return {"victim": (starts[0], differential_level(VICTIM_LEVELS[0], SWING) - background),
            "aggressor_a": (starts[1], AGGRESSOR_HEIGHT),
            "aggressor_b": (starts[2], AGGRESSOR_HEIGHT),
            "linearity": (starts[3], differential_level(VICTIM_LEVELS[1], SWING) - background)}


def pulse_deck(env, folder, boost):
    """Channel, pads, termination, CTLE and both summers on their lane loads, tap at code 0, clocks low."""
    ui = unit_interval(env)
    plan = pulse_plan(ui)
    symbols = np.full(int(round(plan["linearity"][0] / ui)) + 2, VICTIM_BACKGROUND)
    for name, level in zip(("victim", "linearity"), VICTIM_LEVELS):
        symbols[int(round(plan[name][0] / ui))] = level
    write_transmitter(folder, "tv", symbols, period=ui)
    stop = plan["linearity"][0] + LINEARITY_UI * ui + 0.1e-9

    lines = ["pulse responses"] + includes(env) + channel_includes(env, folder)
    lines += ["vvdd vdd 0 {vdd}", "vlow low 0 0",
              f"vboost1 boost1 0 {{vdd * {(boost >> 1) & 1}}}", f"vboost0 boost0 0 {{vdd * {boost & 1}}}"]

    # Transmitters and the aggressors' far-end receivers
    lines += [".include tv_p.inc", ".include tv_n.inc", "rtv_p tv_p_src nv_p 50", "rtv_n tv_n_src nv_n 50"]
    for name in ("a", "b"):
        lines += pulse_source(folder, f"t{name}", plan[f"aggressor_{name}"][0], AGGRESSOR_HEIGHT, ui)
        lines += [f"rt{name}_p t{name}_p_src n{name}_p 50", f"rt{name}_n t{name}_n_src n{name}_n 50",
                  f"vf{name}cm f{name}_cm 0 {COMMON_MODE}",
                  f"rf{name}_p f{name}_p f{name}_cm 50", f"rf{name}_n f{name}_n f{name}_cm 50"]
    lines.append("xchannel na_p na_n nv_p nv_n nb_p nb_n fa_p fa_n rxp rxn fb_p fb_n 0 channel")

    # Line, CTLE and bias
    lines += ["xpadp rxp vdd 0 rx_pad", "xpadn rxn vdd 0 rx_pad",
              instance_line("xterm", "rxp", "rxn", env["term_code"], "vdd", "0"),
              "xctle rxp rxn ctle_p ctle_n low boost1 boost0 low low ib_ctle vdd 0 ctle",
              "cw_ctle_p ctle_p 0 30f", "cw_ctle_n ctle_n 0 30f"]
    used = ["ib_ctle", "ib_sume", "ib_sumo"] + [f"ib_tap{half}{k}" for half in HALVES for k in range(3)]
    used += [f"ib_thr{half}{k}" for half in HALVES for k in range(4)]
    lines += bias_lines(used)

    # Summers loaded as in the lane by both slicer banks with their wiring, the error slicers and the
    # compensation switches, clocks low. Four schematic StrongARMs in place of the banks left out about
    # 50 fF of wiring a summer output, and the victim pulse rose 24 ps early at tt.
    for half, other in (("e", "o"), ("o", "e")):
        lines.append(summer_line(half, "low low low low low", f"is{half}0 is{half}1 is{half}2"))
        codes = " ".join(["low"] * 24)
        lines.append(f"xbank{half} sum{half}_p sum{half}_n low {codes} ib_thr{half}0 ib_thr{half}1 ib_thr{half}2 "
                     f"t{half}0 t{half}1 t{half}2 sum{other}_p sum{other}_n is{other}0 is{other}1 is{other}2 "
                     f"vdd 0 slicer_bank")
        lines += [f"xdac{half}3 {' '.join(['low'] * 8)} thp{half}3 thn{half}3 ib_thr{half}3 vdd 0 thr_dac",
                  f"xsa{half}3 sum{half}_p sum{half}_n thp{half}3 thn{half}3 low outp{half}3 outn{half}3 vdd 0 strongarm",
                  f"xlatch{half}3 outn{half}3 outp{half}3 q{half}3 qb{half}3 t{half}3 vdd 0 sr_latch"]

    # The operating point would leave the bank's latches half way, with every tap switch half on
    vdd = env["vdd"]
    lines.append(".ic " + " ".join(f"v(xbank{half}.q{k})={vdd} v(xbank{half}.qb{k})=0"
                                   for half in HALVES for k in range(3)))

    lines += [PULSE_OPTIONS, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              PULSE_TRAN.format(stop=stop),
              "wrdata pulse.txt v(sume_p) v(sume_n) v(sumo_p) v(sumo_n) v(ctle_p) v(ctle_n)", ".endc", ".end"]
    (folder / "pulse.sp").write_text("\n".join(lines) + "\n")
    return folder / "pulse.sp"


def pulse_windows(data, plan, ui=UI):
    """Summer output (differential mV) per volt of pulse height on the TIME_STEP grid from each pulse start.

    The linearity window is shorter than the others, since only the pulse's main part is compared.
    """
    require(data, [f"v(sum{half}_{side})" for half in HALVES for side in "pn"], "pulse")
    time = as_time_axis(scale_of(data))
    windows = {}
    for name, (start, height) in plan.items():
        length = LINEARITY_UI if name == "linearity" else RECORD_UI
        grid = start + TIME_STEP * np.arange(int(round(length * ui / TIME_STEP)) + 1)
        if start < time[0] or grid[-1] > time[-1]:
            raise SimulationError(f"the pulse record does not hold the {name} window")
        if not np.isfinite(height) or height == 0:
            raise ValueError(f"the {name} pulse has no height")
        windows[name] = {}
        for half in HALVES:
            values = np.interp(grid, time, data[f"v(sum{half}_p)"] - data[f"v(sum{half}_n)"])
            windows[name][half] = 1e3 * (values - values[0]) / height
    return windows


def nonlinearity_pct(large, small):
    """Largest difference of two responses per volt over the second one's length, in percent of the first one's peak."""
    large = as_vector(large, "first response")
    small = as_vector(small, "second response")
    if small.size > large.size:
        raise ValueError("the second response is longer than the first")
    large = large[:small.size]
    peak = np.max(np.abs(large))
    if peak == 0:
        raise ValueError("the first response is zero")
    return float(100 * np.max(np.abs(large - small)) / peak)


def pulse_responses(env, folder, boost):
    """Victim and crosstalk responses of both halves at one boost, the CTLE output common mode and the linearity."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = pulse_deck(env, folder, boost)
    run(deck, folder, outputs=["pulse.txt"])
    data = read_wrdata(folder / "pulse.txt")
    ui = unit_interval(env)
    plan = pulse_plan(ui)
    windows = pulse_windows(data, plan, ui)
    require(data, ["v(ctle_p)", "v(ctle_n)"], "pulse")
    time = scale_of(data)
    start = plan["victim"][0]
    ctle_cm = float(np.interp(start, time, (data["v(ctle_p)"] + data["v(ctle_n)"]) / 2))
    return {"victim": windows["victim"], "aggressor_a": windows["aggressor_a"],
            "aggressor_b": windows["aggressor_b"], "ctle_cm_v": ctle_cm, "nonlinearity_pct": worst_nonlinearity(windows)}


def boost_records(responses):
    """Entries of a blocks dict's boosts list from the pulse responses at boosts 0 to 3, in that order.

    A boost whose two pulse heights disagree beyond LINEARITY_LIMIT_PCT is refused, because the model
    superposes the responses.
    """
    if len(responses) != len(BOOSTS):
        raise ValueError(f"pulse responses of {len(BOOSTS)} boosts are needed, got {len(responses)}")
    for boost, response in enumerate(responses):
        if not response["nonlinearity_pct"] <= LINEARITY_LIMIT_PCT:
            raise SimulationError(f"pulse responses at boost {boost} differ by {response['nonlinearity_pct']:.2f} % "
                                  f"between heights, beyond {LINEARITY_LIMIT_PCT} %, so superposition does not hold")
    return [{f"{name}_mv_per_v": {half: rounded(response[name][half]) for half in HALVES}
             for name in ("victim", "aggressor_a", "aggressor_b")} | {"ctle_cm_v": response["ctle_cm_v"]}
            for response in responses]


def worst_nonlinearity(windows):
    """Worse half's difference between the victim pulse and the linearity pulse, in percent."""
    return max(nonlinearity_pct(windows["victim"][half], windows["linearity"][half]) for half in HALVES)


def pulse_response(env, folder, boost=0):
    """Cursor timing of each half's pulse response at one boost, and the CTLE output common mode."""
    result = pulse_responses(env, folder, boost)
    ui = unit_interval(env)
    lead = int(round(ui / TIME_STEP))
    grid = TIME_STEP * np.arange(-lead, result["victim"]["e"].size)
    # The response is zero before the pulse leaves the transmitter, which gives the precursor its record
    cursors = {half: lane_codes.cursor_timing(grid, np.concatenate([np.zeros(lead), result["victim"][half]]), 0.0,
                                              unit_interval=ui, plateau=PLATEAU)
               for half in HALVES}
    return cursors, result["ctle_cm_v"]


# LOW-FREQUENCY EQUALIZER

def lfeq_deck(env):
    """CTLE between the pads and both summers, its differential transfer swept at every boost and lfeq."""
    vdd = env["vdd"]
    pins = ("boost1", "boost0", "lfeq1", "lfeq0")
    lines = ["ctle transfer at every boost and lfeq"] + includes(env)
    lines += ["vvdd vdd 0 {vdd}", "vlow low 0 0"] + [f"v{pin} {pin} 0 0" for pin in pins]
    lines += bias_lines(["ib_ctle", "ib_sume", "ib_sumo"] + [f"ib_tap{half}{k}" for half in HALVES for k in range(3)])
    lines += [f"vcm cm 0 {COMMON_MODE}", "vdifp txp cm dc 0 ac 0.5", "vdifn cm txn dc 0 ac 0.5",
              "rtxp txp rxp 50", "rtxn txn rxn 50", "xpadp rxp vdd 0 rx_pad", "xpadn rxn vdd 0 rx_pad",
              instance_line("xterm", "rxp", "rxn", env["term_code"], "vdd", "0"),
              "xctle rxp rxn ctle_p ctle_n low boost1 boost0 lfeq1 lfeq0 ib_ctle vdd 0 ctle",
              "cw_ctle_p ctle_p 0 30f", "cw_ctle_n ctle_n 0 30f"]

    # Summers at tap code 0, so no current reaches is0 to is2, which are tied to vdd. The 50 fF on each
    # output stands for the slicer banks' inputs and tap switch drains, as extracted. The banks are not
    # in this deck, so no drawn net carries that load and the estimates stay.
    for half in HALVES:
        lines += [summer_line(half, "low low low low low", "vdd vdd vdd"),
                  f"cs{half}_p sum{half}_p 0 50f", f"cs{half}_n sum{half}_n 0 50f"]

    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for boost in BOOSTS:
        for lfeq in LFEQS:
            bits = dict(zip(pins, ((boost >> 1) & 1, boost & 1, (lfeq >> 1) & 1, lfeq & 1)))
            lines += [f"alter v{pin} dc = {vdd * bit}" for pin, bit in bits.items()]
            lines += [LFEQ_AC, "let h_re = real(v(ctle_p) - v(ctle_n))", "let h_im = imag(v(ctle_p) - v(ctle_n))",
                      f"wrdata {lfeq_file(boost, lfeq)} h_re h_im"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def lfeq_file(boost, lfeq):
    return f"ctle_b{boost}_l{lfeq}.txt"


def lfeq_ratios(folder):
    """H(boost, lfeq) / H(boost, 0) of the CTLE on the common frequency grid of the sweeps."""
    folder = Path(folder)
    frequency, transfer = None, {}
    for boost in BOOSTS:
        for lfeq in LFEQS:
            name = lfeq_file(boost, lfeq)
            try:
                data = read_wrdata(folder / name)
            except ValueError as exc:
                raise SimulationError(f"lfeq sweep: {exc}") from exc
            require(data, ["frequency", "h_re", "h_im"], f"lfeq sweep {name}")
            if frequency is None:
                frequency = data["frequency"]
                if frequency[0] > LFEQ_SPAN[0] * 1.001 or frequency[-1] < LFEQ_SPAN[1] * 0.999 \
                        or np.any(np.diff(frequency) <= 0):
                    raise SimulationError(f"{name} does not sweep {LFEQ_SPAN[0]:g} to {LFEQ_SPAN[1]:g} Hz upwards")
            elif data["frequency"].shape != frequency.shape or not np.allclose(data["frequency"], frequency):
                raise SimulationError(f"{name} has another frequency grid")
            transfer[boost, lfeq] = data["h_re"] + 1j * data["h_im"]
            if np.any(transfer[boost, lfeq] == 0):
                raise SimulationError(f"{name} has no transfer at some frequency")

    ratios = [[transfer[boost, lfeq] / transfer[boost, 0] for lfeq in LFEQS] for boost in BOOSTS]
    return {"frequency_hz": frequency.tolist(),
            "boosts": [[{"re": ratio.real.tolist(), "im": ratio.imag.tolist()} for ratio in row] for row in ratios]}


def lfeq_run(env, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ctle_ac.sp").write_text(lfeq_deck(env))
    run(folder / "ctle_ac.sp", folder, outputs=[lfeq_file(boost, lfeq) for boost in BOOSTS for lfeq in LFEQS])
    return lfeq_ratios(folder)


# TAP CONTRIBUTION

def tap_source_lines():
    """CTLE on a quiet line driving one summer with its three tap DACs and their compensation switches."""
    lines = [f"vline line 0 {COMMON_MODE}", "rlinep line linep 50", "rlinen line linen 50",
             "xctle linep linen ctle_p ctle_n low low low low low ib_ctle vdd 0 ctle",
             "cw_ctle_p ctle_p 0 30f", "cw_ctle_n ctle_n 0 30f",
             summer_line("e", "b4 b3 b2 b1 b0", "is0 is1 is2", outputs="sump sumn")]
    return lines


def tap_sweep_deck(env):
    """Every code with the tap switches held each way from bench levels, one operating point each."""
    vdd = env["vdd"]
    lines = ["tap contribution against code"] + includes(env) + ["vvdd vdd 0 {vdd}", "vlow low 0 0"]
    lines += bias_lines(["ib_ctle", "ib_sume"] + [f"ib_tape{k}" for k in range(3)]) + tap_source_lines()
    lines += [f"xsw{k} q qb sump sumn is{k} 0 tap_switch" for k in range(3)]
    lines += [f"vb{bit} b{bit} 0 0" for bit in range(5)] + ["vq q 0 0", "vqb qb 0 {vdd}"]
    lines += [".control", "set num_threads=1"]
    for code in range(32):
        lines += [f"alter vb{bit} dc = {vdd * ((code >> bit) & 1)}" for bit in range(5)]
        for state, (q, qb) in enumerate(((0, vdd), (vdd, 0))):
            lines += [f"alter vq dc = {q}", f"alter vqb dc = {qb}", "op",
                      "let value = v(sump) - v(sumn)", f'echo "tap_point {code} {state} $&value"',
                      "let common = (v(sump) + v(sumn)) / 2", f'echo "tap_common {code} {state} $&common"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def tap_path_deck(env):
    """The other half's slicer bank steering the summer's tap currents at code 31, as in the lane.

    The bank decides from a bench level behind the summer's load resistors, first one way and then
    the other, so its own latches set the tap switches.
    """
    vdd, ui = env["vdd"], unit_interval(env)
    lines = ["tap contribution through the slicer bank"] + includes(env)
    lines += ["vvdd vdd 0 {vdd}", "vlow low 0 0", "vhigh high 0 {vdd}"]
    lines += bias_lines(["ib_ctle", "ib_sume"] + [f"ib_tape{k}" for k in range(3)] + [f"ib_thro{k}" for k in range(3)])
    lines += [line.replace("b4 b3 b2 b1 b0", "high high high high high") for line in tap_source_lines()]

    # Bank input one way, then the other
    second = TAP_PHASES[0]
    for side, sign in (("p", 1), ("n", -1)):
        points = step_points([second - 2 * LOGIC_EDGE], [sign * TAP_INPUT_V, -sign * TAP_INPUT_V], LOGIC_EDGE)
        lines += [f"vin{side} in{side}_src 0 {pwl([(t, SUMMER_CM + v) for t, v in points])}",
                  resistor_source(f"in{side}", f"in{side}", f"in{side}_src")]
    codes = " ".join(["low"] * 24)
    lines.append(f"xbank inp inn cko {codes} ib_thro0 ib_thro1 ib_thro2 t0 t1 t2 sump sumn is0 is1 is2 vdd 0 slicer_bank")
    lines += [f"cw_{node} {node} 0 5f" for node in ("t0", "t1", "t2")]

    # The operating point would leave the latches half way, and the tap node takes nanoseconds to recover
    # from that, so the latches start at the level the first clock edge will decide.
    lines.append(".ic " + " ".join(f"v(xbank.q{k})={vdd} v(xbank.qb{k})=0" for k in range(3)))

    # Bank clock through clkbuf, one edge a phase, ck0 held low
    points = [(0.0, 0)]
    for phase in (0.0, second):
        moment = phase + TAP_CLOCK
        points += [(moment - CLOCK_EDGE / 2, 0), (moment + CLOCK_EDGE / 2, 1),
                   (moment + ui - CLOCK_EDGE / 2, 1), (moment + ui + CLOCK_EDGE / 2, 0)]
    lines += ["vck0 ck0 0 0", f"vck180 ck180_src 0 {pwl(points, vdd)}", "rck180 ck180_src ck180 50",
              "xclock ck0 ck180 cke cko cked ckod vdd 0 clkbuf"]
    lines += [TAP_PATH_OPTIONS, ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", f"tran 5p {sum(TAP_PHASES):.4e} 0 50p",
              "wrdata path.txt v(sump) v(sumn) v(t0) v(t1) v(t2)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def tap_step_deck(env):
    """Both banks, clocked as in the lane, flipping the other summer's tap currents one after the other.

    The summers carry their slicer banks, error slicers and compensation switches as in the lane. The odd
    bank flips first with the even tap DAC at code 31. The even DAC then goes to code 0, so the even summer
    output returns near 0, and the even bank flips with the odd DAC at code 0, which leaves only the charge
    that the tap switches couple onto the odd summer.
    """
    vdd, ui = env["vdd"], unit_interval(env)
    lines = ["tap steps"] + includes(env) + ["vvdd vdd 0 {vdd}", "vlow low 0 0", "vhigh high 0 {vdd}"]
    lines += bias_lines(["ib_ctle", "ib_sume", "ib_sumo"] + [f"ib_tap{half}{k}" for half in HALVES for k in range(3)]
                        + [f"ib_thr{half}{k}" for half in HALVES for k in range(4)])
    lines += [f"vline line 0 {COMMON_MODE}", "rlinep line linep 50", "rlinen line linen 50",
              "xctle linep linen ctle_p ctle_n low low low low low ib_ctle vdd 0 ctle",
              "cw_ctle_p ctle_p 0 30f", "cw_ctle_n ctle_n 0 30f"]

    # Even tap DAC at code 31 until the odd record ends
    change = TAP_CLOCK + ui + TAP_STEP_CHANGE
    lines.append(f"vtap tap 0 {pwl(step_points([change], [1, 0], LOGIC_EDGE), vdd)}")
    lines += [summer_line("e", "tap tap tap tap tap", "ise0 ise1 ise2"),
              summer_line("o", "low low low low low", "iso0 iso1 iso2")]

    # Banks and error slicers, every latch at the bottom level
    bits = ["high" if level else "low" for level in code_bits("c", TAP_STEP_THRESHOLD, 8).values()]
    thresholds = " ".join(bits * 3)
    for half, other, clock in (("e", "o", "cke"), ("o", "e", "cko")):
        lines.append(f"xbank{half} sum{half}_p sum{half}_n {clock} {thresholds} ib_thr{half}0 ib_thr{half}1 "
                     f"ib_thr{half}2 t{half}0 t{half}1 t{half}2 sum{other}_p sum{other}_n is{other}0 is{other}1 "
                     f"is{other}2 vdd 0 slicer_bank")
        lines += [f"xdac{half}3 {' '.join(['low'] * 8)} thp{half}3 thn{half}3 ib_thr{half}3 vdd 0 thr_dac",
                  f"xsa{half}3 sum{half}_p sum{half}_n thp{half}3 thn{half}3 {clock} outp{half}3 outn{half}3 "
                  f"vdd 0 strongarm",
                  f"xlatch{half}3 outn{half}3 outp{half}3 q{half}3 qb{half}3 t{half}3 vdd 0 sr_latch"]
        lines += [f"cw_t{half}{k} t{half}{k} 0 5f" for k in range(3)]
    lines.append(".ic " + " ".join(f"v(xbank{half}.q{k})=0 v(xbank{half}.qb{k})={vdd}"
                                   for half in HALVES for k in range(3)))

    # One clock edge on each half through clkbuf, the even one two UIs after the odd one has fallen
    for name, moment in (("ck180", TAP_CLOCK), ("ck0", TAP_CLOCK + 3 * ui)):
        points = [(0.0, 0), (moment - CLOCK_EDGE / 2, 0), (moment + CLOCK_EDGE / 2, 1),
                  (moment + ui - CLOCK_EDGE / 2, 1), (moment + ui + CLOCK_EDGE / 2, 0)]
        lines += [f"v{name} {name}_src 0 {pwl(points, vdd)}", f"r{name} {name}_src {name} 50"]
    lines.append("xclock ck0 ck180 cke cko cked ckod vdd 0 clkbuf")
    stop = TAP_CLOCK + 4 * ui + TAP_STEP_MARGIN
    saved = " ".join(["v(cke)", "v(cko)"] + [f"v(sum{half}_{side})" for half in HALVES for side in "pn"]
                     + [f"v(t{half}{k})" for half in HALVES for k in range(3)])
    lines += [TAP_PATH_OPTIONS, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran 5p {stop:.4e} 0 50p", f"wrdata step.txt {saved}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def tap_step_records(data, vdd):
    """Each summer's step per unit of level (mV), from the flipping bank's clock crossing to its fall.

    The odd bank's flip gives the even summer's step at code 31, and the even bank's flip the odd summer's
    charge alone at code 0. Both are signed as the tap contribution and cut to the shorter record.
    """
    names = ["v(cke)", "v(cko)"] + [f"v(sum{half}_{side})" for half in HALVES for side in "pn"]
    require(data, names + [f"v(t{half}{k})" for half in HALVES for k in range(3)], "tap step")
    time = as_time_axis(scale_of(data))
    records = {}
    for flipping, measured in (("o", "e"), ("e", "o")):
        clock = data[f"v(ck{flipping})"]
        rising, _ = crossings(time, clock, vdd / 2, direction=1)
        falling, _ = crossings(time, clock, vdd / 2, direction=-1)
        if rising.size != 1 or falling.size != 1 or falling[0] <= rising[0]:
            raise SimulationError(f"the tap step deck gave ck{flipping} {rising.size} rising and {falling.size} "
                                  f"falling edges, not one pulse")
        edge, fall = rising[0], falling[0]
        for k in range(3):
            before, after = latch_decisions(time, data[f"v(t{flipping}{k})"], [edge, fall], vdd)
            if (before, after) != (0, 1):
                raise SimulationError(f"slicer {flipping}{k} of the tap step deck went from {before} to {after}, "
                                      f"not from the bottom level to the top")
        grid = edge + TIME_STEP * np.arange(int((fall - edge) / TIME_STEP))
        output = 1e3 * (data[f"v(sum{measured}_p)"] - data[f"v(sum{measured}_n)"])
        # A flip from -1 to +1 of the outer level is two units, and the tap contribution is subtracted
        records[measured] = -(np.interp(grid, time, output) - np.interp(edge, time, output)) / 2
    length = min(record.size for record in records.values())
    return {"code": TAP_CODES_FULL, "at_code_mv": records["e"][:length], "at_zero_mv": records["o"][:length]}


def tap_step_run(env, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "step.sp").write_text(tap_step_deck(env))
    run(folder / "step.sp", folder, outputs=["step.txt"])
    return tap_step_records(read_wrdata(folder / "step.txt"), env["vdd"])


def tap_sweep_points(log):
    """Contribution (mV, q low minus q high, halved) against code and the summer common mode at code 0."""
    values = echoed_points(log, "tap_point", 2)
    common = echoed_points(log, "tap_common", 2)
    expected = [(code, state) for code in range(32) for state in range(2)]
    if sorted(values) != expected or sorted(common) != expected:
        raise SimulationError("the tap sweep did not return 64 points")
    low = np.array([values[(code, 0)] for code in range(32)])
    high = np.array([values[(code, 1)] for code in range(32)])
    return 1e3 * (low - high) / 2, float((common[(0, 0)] + common[(0, 1)]) / 2)


def tap_path_contribution(data, vdd):
    """Contribution (mV) at code 31, signed by the bank's own decisions: positive when the summer
    output falls after the other half decided the top level."""
    require(data, ["v(sump)", "v(sumn)", "v(t0)", "v(t1)", "v(t2)"], "tap path")
    time = as_time_axis(scale_of(data))
    instants = [TAP_PHASES[0] - TAP_READ, sum(TAP_PHASES) - TAP_READ]
    if instants[-1] > time[-1]:
        raise SimulationError("the tap path record ends early")
    outputs, levels = [], []
    for index, instant in enumerate(instants):
        decided = [latch_decisions(time, data[f"v({node})"], [instant], vdd)[0] for node in ("t0", "t1", "t2")]
        if None in decided or len(set(decided)) != 1:
            raise SimulationError(f"the slicer bank did not settle on an outer level in tap phase {index}: {decided}")
        levels.append(decided[0])
        outputs.append(float(np.interp(instant, time, data["v(sump)"] - data["v(sumn)"])))
    if levels[0] == levels[1]:
        raise SimulationError("the slicer bank decided the same level in both tap phases")
    top, bottom = (0, 1) if levels[0] == 1 else (1, 0)
    return 1e3 * (outputs[bottom] - outputs[top]) / 2


def tap_run(env, folder):
    """Tap contribution (mV) against code, the swept contribution at code 31, and the summer common mode.

    The sweep drives the tap switches from bench levels, so its shape is exact but its sign only covers
    the switch cell. The curve is scaled to the contribution measured through the slicer bank at code 31,
    which carries the sign and size of the whole path from latch to summer.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "tap.sp").write_text(tap_sweep_deck(env))
    (folder / "path.sp").write_text(tap_path_deck(env))
    curve, summer_cm = tap_sweep_points(run(folder / "tap.sp", folder))
    run(folder / "path.sp", folder, outputs=["path.txt"])
    path = tap_path_contribution(read_wrdata(folder / "path.txt"), env["vdd"])
    return scaled_tap_curve(curve, path), curve[-1], summer_cm


def scaled_tap_curve(sweep, path):
    """The swept curve scaled so that code 31 equals the contribution measured through the slicer bank."""
    sweep = as_vector(sweep, "tap sweep", length=32)
    if not np.isfinite(path):
        raise SimulationError("the tap path contribution is not a number")
    if abs(sweep[-1]) < 1.0:
        raise SimulationError(f"the tap sweep gives {sweep[-1]:.3f} mV at code 31, too little to scale")
    return sweep * path / sweep[-1]


def tap_curve(env, folder, input_cm=None):
    """Outer-symbol tap contribution (mV) against code. The CTLE drives the summer, so input_cm is not used."""
    return tap_run(env, folder)[0]


# THRESHOLD DACS

def dac_names():
    return [f"{half}{slicer}" for half in HALVES for slicer in range(4)]


def code_steps(moments, codes, vdd):
    """Code bits stepping through codes at the given moments, a copy for each DAC behind a logic cell's resistance."""
    lines = []
    for bit in range(8):
        levels = [(code_word >> bit) & 1 for code_word in (code & 0xFF for code in codes)]
        lines.append(f"vd{bit} d{bit} 0 {pwl(step_points(moments, levels, LOGIC_EDGE), vdd)}")
    for name in dac_names():
        lines += [f"rd{name}_{bit} d{bit} d{name}_{bit} {LOGIC_OHM:g}" for bit in range(8)]
    return lines


def dac_instances():
    lines = []
    for name in dac_names():
        bits = " ".join(f"d{name}_{bit}" for bit in range(7, -1, -1))
        lines += [f"xdac{name} {bits} p{name} n{name} ib_thr{name} vdd 0 thr_dac",
                  f"xsa{name} inp inn p{name} n{name} low op{name} on{name} vdd 0 strongarm"]
    return lines


def dac_code_deck(env, codes):
    """All eight threshold DACs on their own bias outputs, one operating point at each code."""
    vdd = env["vdd"]
    lines = ["threshold DAC curves"] + includes(env) + ["vvdd vdd 0 {vdd}"]
    lines += bias_lines([f"ib_thr{name}" for name in dac_names()])
    lines += [f"vd{bit} d{bit} 0 0" for bit in range(8)]
    bits = " ".join(f"d{bit}" for bit in range(7, -1, -1))
    lines += [f"xdac{name} {bits} p{name} n{name} ib_thr{name} vdd 0 thr_dac" for name in dac_names()]
    lines += [".options klu", ".control", "set num_threads=1"]
    for code in codes:
        lines += [f"alter v{node} dc = {vdd * level}" for node, level in code_bits("d", code, 8).items()]
        lines.append("op")
        for index, name in enumerate(dac_names()):
            lines += [f"let value = v(p{name}) - v(n{name})", f'echo "dac_point {index} {code} $&value"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def dac_curve_from_points(points):
    """Threshold (mV) at every code, index code + 128, from operating points (volts) keyed by code.

    The DAC steers binary-weighted currents into its loads, so each bit adds its own share. The shares
    come from code 0 and each bit alone, and the other measured codes check the sum. Returns the curve
    and the largest difference at the checked codes in LSB.
    """
    missing = [code for code in DAC_BASIS + DAC_CHECKS if code not in points]
    if missing:
        raise ValueError(f"no threshold at codes {missing}")
    base = points[0]
    weights = np.array([points[(1 << bit) if bit < 7 else -128] - base for bit in range(8)])

    def threshold(code):
        word = code & 0xFF
        return base + sum(weights[bit] for bit in range(8) if (word >> bit) & 1)

    curve = 1e3 * np.array([threshold(code) for code in range(-128, 128)])
    lsb = (curve[228] - curve[28]) / 200
    if not np.isfinite(lsb) or lsb == 0:
        raise ValueError("the threshold does not move with the code")
    worst = max(abs(1e3 * points[code] - curve[code + 128]) for code in DAC_CHECKS) / abs(lsb)
    if worst > DAC_CHECK_LSB:
        raise ValueError(f"the threshold misses the sum of its bits by {worst:.3f} LSB")
    return curve, worst


def dac_settle_deck(env, folder):
    """All eight threshold DACs, each loaded by a StrongARM's threshold pair, stepped by about 2 dLev each way."""
    low, high = DAC_STEP_CODES
    stop = DAC_STEP_TIME + 2 * DAC_HOLD
    lines = ["threshold DAC settling"] + includes(env) + ["vvdd vdd 0 {vdd}", "vlow low 0 0"]
    lines += bias_lines([f"ib_thr{name}" for name in dac_names()])
    lines += [f"vin in_src 0 {SUMMER_CM}", resistor_source("inp", "inp", "in_src"),
              resistor_source("inn", "inn", "in_src")]
    lines += code_steps([DAC_STEP_TIME, DAC_STEP_TIME + DAC_HOLD], [low, high, low], env["vdd"]) + dac_instances()
    outputs = " ".join(f"v(p{name})-v(n{name})" for name in dac_names())
    lines += [".options klu", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran 10p {stop:.4e} 0 100p", f"wrdata settle.txt {outputs}", ".endc", ".end"]
    (Path(folder) / "settle.sp").write_text("\n".join(lines) + "\n")
    return Path(folder) / "settle.sp"


def dac_columns(data, what):
    names = [f"v(p{name})-v(n{name})" for name in dac_names()]
    require(data, names, what)
    return {name: 1e3 * data[column] for name, column in zip(dac_names(), names)}


def exponential(t, final, step, tau):
    return final + step * np.exp(-t / tau)


def settling_time_constant(time, values, start, stop):
    """First-order time constant of a settling waveform between start and stop, final value fitted too."""
    time = as_time_axis(time)
    values = as_vector(values, "settling waveform", length=time.size)
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 20:
        raise ValueError("too few points in the settling window")
    t, v = time[keep] - start, values[keep]
    final, step = v[-1], v[0] - v[-1]
    if step == 0:
        raise ValueError("the waveform does not move in the settling window")
    reached = np.flatnonzero(np.abs(v - final) <= abs(step) / np.e)
    guess = max(t[reached[0]], 1e-12) if reached.size else (t[-1] - t[0]) / 3
    try:
        (final, step, tau), _ = curve_fit(exponential, t, v, p0=(final, step, guess), maxfev=2000)
    except (RuntimeError, ValueError) as exc:
        raise ValueError(f"no exponential fits the settling waveform: {exc}") from exc
    if not np.isfinite(tau) or tau <= 0:
        raise ValueError(f"the settling fit gave no time constant ({tau})")
    if 4 * tau > stop - start:
        raise ValueError(f"the waveform has not settled: time constant {tau:.3e} s in a {stop - start:.3e} s window")
    return float(tau)


def dac_curve_run(env, folder):
    """Threshold curves (mV, index code + 128) of every DAC, and the worst check at the other codes in LSB."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "dac.sp").write_text(dac_code_deck(env, DAC_BASIS + DAC_CHECKS))
    points = echoed_points(run(folder / "dac.sp", folder), "dac_point", 2)
    curves, worst = {half: [] for half in HALVES}, 0.0
    for index, name in enumerate(dac_names()):
        try:
            curve, check = dac_curve_from_points({code: value for (dac, code), value in points.items() if dac == index})
        except ValueError as exc:
            raise SimulationError(f"threshold DAC {name}: {exc}") from exc
        curves[name[0]].append(curve)
        worst = max(worst, check)
    return {half: np.array(curves[half]) for half in HALVES}, worst


def dac_curves(env, folder):
    """Code-to-threshold curve (mV) of every threshold DAC, index code + 128."""
    return dac_curve_run(env, folder)[0]


def dac_settling(env, folder):
    """Settling time constant of every threshold DAC, the slower of its two steps."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    run(dac_settle_deck(env, folder), folder, outputs=["settle.txt"])
    return settling_constants(read_wrdata(folder / "settle.txt"))


def settling_constants(data):
    """Time constant (s) of every threshold DAC in the step record, the slower of its two steps."""
    columns = dac_columns(data, "DAC step")
    time = scale_of(data)
    windows = [(DAC_STEP_TIME + DAC_FIT_SKIP, DAC_STEP_TIME + DAC_HOLD),
               (DAC_STEP_TIME + DAC_HOLD + DAC_FIT_SKIP, DAC_STEP_TIME + 2 * DAC_HOLD)]
    taus = {}
    for name, values in columns.items():
        try:
            taus[name] = max(settling_time_constant(time, values, start, stop) for start, stop in windows)
        except ValueError as exc:
            raise SimulationError(f"threshold DAC {name}: {exc}") from exc
    return taus


# SLICER OFFSETS

def offset_deck(env):
    """The lane's own instance in calibration, its line held at the transmitter's common mode through 50 ohm,
    taps at code 0, clocks and divider reset driven as the lane bench drives them, and a source on every
    threshold code bit.

    xlane must stay the first instance of a kit device here and in the lane deck. ngspice draws the
    mismatch of each device in turn as it expands the netlist, so both decks then give xlane the same
    draws and the offsets found here are those of the lane's own slicers.
    """
    codes = {"boost": 0, "lfeq": 0, "term": env["term_code"], "tap": dict.fromkeys(HALVES, 0),
             "thresholds": {half: [0] * 4 for half in HALVES}}
    lines = ["slicer offsets in calibration"] + lane_includes(env)
    lines += ["vvdd vdd 0 {vdd}", "vvss vss 0 0", "iiref vdd iref 50u"] + DIVIDER_RESET
    lines += bench_clocks(ui=unit_interval(env))
    lines += [f"vline line 0 {COMMON_MODE}", "rlinep line rxp 50", "rlinen line rxn 50"]
    lines += [f"v{node} {node} 0 {{vdd * {level}}}" for node, level in control_levels(codes, cal=1).items()]
    lines.append("xlane " + " ".join(lane_ports()) + " latrel_lane")
    lines += [OFFSET_OPTIONS, ".end"]
    return "\n".join(lines) + "\n"


def search_schedule(step, tau):
    """Time for a DAC step of step codes to settle within half an LSB, with margin."""
    return SETTLE_MARGIN * tau * np.log(2 * step) if step > 0 else 0.0


def clipped_flip(low, high):
    """The flip code taken at the search limit once the search has left its range, else None."""
    if low is not None and low >= OFFSET_LIMIT:
        return OFFSET_LIMIT
    if high is not None and high <= -OFFSET_LIMIT:
        return -OFFSET_LIMIT - 1
    return None


def next_trial(low, high):
    """Next code of a search that gallops out from 0 and then halves.

    low is the largest code known to decide 1 and high the smallest known to decide 0 (None while
    unknown). Returns None once they are neighbours, low then being the flip code.
    """
    if low is None and high is None:
        return 0
    if high is None:
        return 2 * low if low > 0 else 1
    if low is None:
        return 2 * high if high < 0 else -1
    if high - low <= 1:
        return None
    return (low + high) // 2


class OffsetSearch:
    """Each slicer's flip code with the CTLE in calibration, all eight at once, one decision a step.

    A decision of 1 means the shorted input lies above threshold plus offset, so the code must rise.
    Offsets are a few codes, so the search gallops out from code 0, which keeps the threshold steps and
    their settling short. A latch output still undecided at the read instant means the code sits on
    the flip point, and it is taken as the flip point rather than as a failure.
    """

    def __init__(self, env, folder):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        self.env, self.folder, self.vdd, self.ui = env, folder, env["vdd"], unit_interval(env)
        (folder / "offsets.sp").write_text(offset_deck(env))
        self.session = Session("offsets.sp", folder)
        try:
            self.draws = read_draws(self.session.command("\n".join(draw_commands())))
        except SimulationError:
            self.session.close()
            raise
        self.clocks = {half: f"v(xlane.ck{half})" for half in HALVES}
        self.decisions = {(half, k): f"v({node})" for half in HALVES for k, node in enumerate(decision_nodes(half))}
        self.vectors = ["v(ck0)"] + list(self.clocks.values()) + list(self.decisions.values())
        self.session.command("save " + " ".join(self.vectors))

    def set_codes(self, codes):
        commands = []
        for half in HALVES:
            for slicer in range(4):
                for node, level in code_bits(f"thr_{half}{slicer}_", int(codes[half][slicer]), 8).items():
                    commands.append(f"alter v{node} dc = {self.vdd * level}")
        self.session.command("\n".join(commands))

    def advance(self, stop, first):
        command = f"stop when time > {stop:.5e}\n"
        if first:
            command += f"tran 5p {SEARCH_LIMIT:.5e} 0 20p"
        else:
            command = "delete all\n" + command + "resume"
        self.session.command(command, expect_stop=True)
        self.session.command(f"wrdata search.txt {' '.join(self.vectors)}")
        return read_wrdata(self.folder / "search.txt")

    def run(self, tau):
        keys = [(half, k) for half in HALVES for k in range(4)]
        low = dict.fromkeys(keys)
        high = dict.fromkeys(keys)
        split = dict.fromkeys(keys, False)
        clipped = dict.fromkeys(keys, False)
        trial = dict.fromkeys(keys, 0)
        ui = self.ui
        edges = {"e": CLOCK_DELAY, "o": CLOCK_DELAY + ui}
        now, settle, first, steps = 0.0, 0.0, True, 0
        insertion = INSERTION_BOUND
        self.set_codes({half: [trial[(half, k)] for k in range(4)] for half in HALVES})
        while True:
            # First clock edge of each half after the thresholds have settled
            ready = now + settle
            sources = {half: edges[half] + 2 * ui * max(0, int(np.ceil((ready - edges[half]) / (2 * ui))))
                       for half in HALVES}
            stop = max(sources.values()) + insertion + DECISION_DELAY
            if stop > SEARCH_LIMIT:
                raise SimulationError("the offset search ran past its transient")
            data = self.advance(stop, first)
            first = False
            time = scale_of(data)
            read = {}
            for half in HALVES:
                edge = rising_edges(time, data[self.clocks[half]], self.vdd, after=sources[half])
                if edge.size == 0 or edge[0] - sources[half] > insertion:
                    raise SimulationError(f"no clock edge at the {half} slicers after {sources[half]:.4e} s")
                insertion = min(insertion, edge[0] - sources[half] + INSERTION_MARGIN)
                read[half] = edge[0] + DECISION_DELAY

            # One decision for every slicer still searching
            previous = dict(trial)
            for key in keys:
                if trial[key] is None:
                    continue
                half, k = key
                decided = latch_decisions(time, data[self.decisions[key]], [read[half]], self.vdd)[0]
                if decided is None:
                    low[key], high[key], split[key] = trial[key], trial[key] + 1, True
                elif decided:
                    low[key] = trial[key]
                else:
                    high[key] = trial[key]
                # An offset past the search range stops that slicer's search at the limit. The lane bench
                # refuses such a result, and the model bench reports it beside figures that need no offset.
                limit = clipped_flip(low[key], high[key])
                if limit is not None:
                    low[key], clipped[key], trial[key] = limit, True, None
                    continue
                trial[key] = next_trial(low[key], high[key])
            steps += 1
            if all(value is None for value in trial.values()):
                break

            codes = {key: trial[key] if trial[key] is not None else low[key] for key in keys}
            step = max(abs(codes[key] - (previous[key] if previous[key] is not None else low[key])) for key in keys)
            settle = search_schedule(step, tau)
            now = stop
            self.set_codes({half: [codes[(half, k)] for k in range(4)] for half in HALVES})

        # Insertion delay, ck0 at the clkbuf pin to the slicer clock pin
        source = rising_edges(time, data["v(ck0)"], self.vdd)
        slicer = rising_edges(time, data[self.clocks["e"]], self.vdd)
        delays = [t - s for s in source for t in slicer if 0 < t - s < ui]
        if len(delays) < 2:
            raise SimulationError("too few clock edges at the slicers in the offset search")
        return {"flips": {half: np.array([low[(half, k)] for k in range(4)]) for half in HALVES},
                "split": {half: np.array([split[(half, k)] for k in range(4)]) for half in HALVES},
                "clipped": {half: np.array([clipped[(half, k)] for k in range(4)]) for half in HALVES},
                "insertion_s": float(np.median(delays)), "steps": steps, "simulated_s": float(time[-1]),
                "draws": self.draws}

    def close(self):
        self.session.close()


def offsets_from_flips(curves, flips):
    """Input-referred offsets (mV): with the input at 0 a decision flips where the threshold meets minus the offset."""
    offsets = {}
    for half in HALVES:
        values = []
        for k in range(4):
            code = int(flips[half][k])
            if not -128 <= code < 127:
                raise ValueError(f"flip code {code} of slicer {half}{k} has no upper neighbour on the DAC curve")
            curve = as_vector(curves[half][k], f"DAC curve {half}{k}", length=256)
            values.append(-(curve[code + 128] + curve[code + 129]) / 2)
        offsets[half] = np.array(values)
    return offsets


# SAMPLING INSTANT AND APERTURE

def aperture_slots():
    """(slicer, cycle) of every pulse slot. Cycle 0 carries no pulse and checks the static decision."""
    return [(slicer, cycle) for cycle in range(1, APERTURE_CYCLES + 1) for slicer in range(APERTURE_SLICERS)]


def aperture_source_edge(cycle, ui=UI):
    """Middle of the ck0 source edge that starts a cycle."""
    return CLOCK_DELAY + CLOCK_EDGE / 2 + 2 * ui * cycle


def aperture_deck(env):
    """Four StrongARMs with their own threshold DACs and SR latches on one slicer clock, as in a half.

    Each takes its input from a bench level behind the summer's load resistors, so a narrow pulse
    reaches it through the summer's output impedance. A chain of single-pulse sources gives each
    slicer one pulse slot in each cycle.
    """
    rise, top, fall = APERTURE_PULSE
    ui = unit_interval(env)
    lines = ["slicer sampling instant and aperture"] + includes(env)
    lines += ["vvdd vdd 0 {vdd}", "vlow low 0 0"]
    lines += bias_lines([f"ib_thre{k}" for k in range(APERTURE_SLICERS)]) + clock_sources(ui=ui)
    lines += [f"vcmp cmp 0 {SUMMER_CM - APERTURE_UNDERDRIVE / 2}", f"vcmn cmn 0 {SUMMER_CM + APERTURE_UNDERDRIVE / 2}"]
    for k in range(APERTURE_SLICERS):
        chain = {"p": "cmp", "n": "cmn"}
        for slicer, cycle in aperture_slots():
            if slicer != k:
                continue
            for side in "pn":
                node = f"s{side}{k}_{cycle}"
                lines.append(f"vap{side}{k}_{cycle} {node} {chain[side]} "
                             f"pulse(0 0 {aperture_source_edge(cycle, ui):.5e} {rise:.3e} {fall:.3e} {top:.3e} 1)")
                chain[side] = node
        lines += [resistor_source(f"inp{k}", f"inp{k}", chain["p"]), resistor_source(f"inn{k}", f"inn{k}", chain["n"]),
                  f"xthr{k} {' '.join(f'a{k}_{bit}' for bit in range(7, -1, -1))} thp{k} thn{k} ib_thre{k} vdd 0 thr_dac",
                  f"xsa{k} inp{k} inn{k} thp{k} thn{k} cke outp{k} outn{k} vdd 0 strongarm",
                  f"xlatch{k} outn{k} outp{k} q{k} qb{k} qo{k} vdd 0 sr_latch", f"cw_qo{k} qo{k} 0 5f"]
        lines += [f"v{node} {node} 0 0" for node in code_bits(f"a{k}_", 0, 8)]
    lines += [APERTURE_OPTIONS, ".end"]
    return "\n".join(lines) + "\n"


def sensitivity_window(positions, amplitudes):
    """Instant of greatest sensitivity and full width at half of it, from the smallest flipping pulse
    at each position (inf where none flipped). Sensitivity is taken as 1/amplitude."""
    positions = as_vector(positions, "positions", minimum_length=3)
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes.shape != positions.shape or np.any(np.isnan(amplitudes)) or np.any(amplitudes <= 0):
        raise ValueError("amplitudes must be positive, one for each position")
    if np.any(np.diff(positions) <= 0):
        raise ValueError("positions must rise")
    sensitivity = 1 / amplitudes
    peak = int(np.argmax(sensitivity))
    if sensitivity[peak] == 0:
        raise ValueError("no pulse flipped the decision")
    if peak == 0 or peak == positions.size - 1:
        raise ValueError("the greatest sensitivity lies at the edge of the grid")

    # Parabola through the peak and its neighbours
    left, middle, right = sensitivity[peak - 1:peak + 2]
    curvature = left - 2 * middle + right
    shift = 0.5 * (left - right) / curvature if curvature < 0 else 0.0
    instant = positions[peak] + shift * (positions[peak + 1] - positions[peak - 1]) / 2

    half = sensitivity[peak] / 2
    below = np.flatnonzero(sensitivity[:peak] < half)
    above = np.flatnonzero(sensitivity[peak + 1:] < half)
    if below.size == 0 or above.size == 0:
        raise ValueError("the sensitivity does not fall to half its peak inside the grid")
    i = below[-1]
    early = positions[i] + (half - sensitivity[i]) / (sensitivity[i + 1] - sensitivity[i]) * (positions[i + 1] - positions[i])
    j = peak + 1 + above[0]
    late = positions[j - 1] + (sensitivity[j - 1] - half) / (sensitivity[j - 1] - sensitivity[j]) * (positions[j] - positions[j - 1])
    return float(instant), float(late - early)


def fine_grid(positions, flipped, count):
    """count positions spanning the flipped span of a coarse scan, widened by one coarse step each side."""
    positions = as_vector(positions, "coarse positions", minimum_length=2)
    flipped = np.asarray(flipped, dtype=bool)
    if flipped.shape != positions.shape:
        raise ValueError("one flip result is needed for each coarse position")
    if not flipped.any():
        raise ValueError("no coarse pulse flipped the decision")
    order = np.argsort(positions)
    positions, flipped = positions[order], flipped[order]
    inside = np.flatnonzero(flipped)
    if inside[0] == 0 or inside[-1] == positions.size - 1:
        raise ValueError("the coarse scan flips at its edge, so the window may extend beyond it")
    return np.linspace(positions[inside[0] - 1], positions[inside[-1] + 1], count)


class ApertureSearch:
    """Smallest pulse that flips a decision against its position across the slicer clock edge.

    A coarse scan at one height finds the window, then a finer grid across it halves the height on a
    log scale at every position. The static input sits below the threshold, so a decision of 1 means
    the pulse moved it.
    """

    def __init__(self, env, folder):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        self.env, self.folder, self.vdd, self.ui = env, folder, env["vdd"], unit_interval(env)
        (folder / "aperture.sp").write_text(aperture_deck(env))
        self.session = Session("aperture.sp", folder)
        self.vectors = ["v(cke)"] + [f"v(qo{k})" for k in range(APERTURE_SLICERS)]
        self.vectors += [f"v(inp{k})" for k in range(APERTURE_SLICERS)] + [f"v(inn{k})" for k in range(APERTURE_SLICERS)]
        self.session.command("save " + " ".join(self.vectors))
        self.edge_offset = APERTURE_INSERTION_GUESS     # source edge to the slicer pin edge, less the pin delay
        self.rounds = 0

    def set_common_mode(self, common, underdrive=APERTURE_UNDERDRIVE):
        self.session.command(f"alter vcmp dc = {common - underdrive / 2}\n"
                             f"alter vcmn dc = {common + underdrive / 2}")

    def set_codes(self, codes):
        commands = [f"alter v{node} dc = {self.vdd * level}"
                    for k, code in enumerate(codes) for node, level in code_bits(f"a{k}_", int(code), 8).items()]
        self.session.command("\n".join(commands))

    def first_decisions(self):
        """Each slicer's decision at the first clock edge, from a transient that stops before any pulse."""
        start = aperture_source_edge(0, self.ui)
        self.session.command(APERTURE_TRAN.format(stop=start + INSERTION_BOUND + DECISION_DELAY))
        self.session.command(f"wrdata trim.txt {' '.join(self.vectors)}")
        data = read_wrdata(self.folder / "trim.txt")
        require(data, self.vectors, "aperture trim")
        time = scale_of(data)
        edge = rising_edges(time, data["v(cke)"], self.vdd, after=start)
        if edge.size == 0:
            raise SimulationError("no slicer clock edge in the aperture trim")
        return [latch_decisions(time, data[f"v(qo{k})"], [edge[0] + DECISION_DELAY], self.vdd)[0]
                for k in range(APERTURE_SLICERS)]

    def trim(self, common):
        """Zero code of every slicer, the highest code that decides 1 with its inputs shorted.

        With mismatch a slicer's own offset exceeds the underdrive, so each threshold is moved onto its
        offset first, as calibration does in the lane.
        """
        self.set_common_mode(common, underdrive=0.0)
        low, high = [None] * APERTURE_SLICERS, [None] * APERTURE_SLICERS
        trial = [0] * APERTURE_SLICERS
        while any(code is not None for code in trial):
            self.set_codes([code if code is not None else low[k] for k, code in enumerate(trial)])
            for k, decided in enumerate(self.first_decisions()):
                if trial[k] is None:
                    continue
                if decided is None:
                    low[k], high[k] = trial[k], trial[k] + 1
                elif decided:
                    low[k] = trial[k]
                else:
                    high[k] = trial[k]
                if clipped_flip(low[k], high[k]) is not None:
                    raise SimulationError(f"aperture slicer {k}: offset beyond {OFFSET_LIMIT} codes")
                trial[k] = next_trial(low[k], high[k])
            self.rounds += 1
        self.set_codes(low)
        return low

    def round(self, positions, heights):
        """One transient with a pulse of each height centred at each position (from the slicer pin edge)."""
        rise, top, fall = APERTURE_PULSE
        slots = aperture_slots()
        if len(positions) > len(slots):
            raise ValueError(f"{len(positions)} positions for {len(slots)} pulse slots")
        commands = []
        for index, (slicer, cycle) in enumerate(slots):
            height = heights[index] if index < len(positions) else 0.0
            position = positions[index] if index < len(positions) else 0.0
            delay = aperture_source_edge(cycle, self.ui) + self.edge_offset + position - (rise + top + fall) / 2
            for side, sign in (("p", 1), ("n", -1)):
                commands.append(f"alter @vap{side}{slicer}_{cycle}[pulse] = [ 0 {sign * height / 2:.6e} {delay:.5e} "
                                f"{rise:.3e} {fall:.3e} {top:.3e} 1 ]")
        self.session.command("\n".join(commands))
        last = slots[len(positions) - 1][1]
        stop = aperture_source_edge(last, self.ui) + INSERTION_BOUND + DECISION_DELAY
        self.session.command(APERTURE_TRAN.format(stop=stop))
        self.session.command(f"wrdata aperture.txt {' '.join(self.vectors)}")
        self.rounds += 1
        data = read_wrdata(self.folder / "aperture.txt")
        require(data, self.vectors, "aperture")
        time = scale_of(data)
        edges = []
        for cycle in range(last + 1):
            found = rising_edges(time, data["v(cke)"], self.vdd, after=aperture_source_edge(cycle, self.ui))
            if found.size == 0:
                raise SimulationError(f"no slicer clock edge in aperture cycle {cycle}")
            edges.append(found[0])
        for k in range(APERTURE_SLICERS):
            if latch_decisions(time, data[f"v(qo{k})"], [edges[0] + DECISION_DELAY], self.vdd)[0] != 0:
                raise SimulationError(f"aperture slicer {k} does not decide 0 without a pulse")
        flipped = np.array([latch_decisions(time, data[f"v(qo{slicer})"], [edges[cycle] + DECISION_DELAY], self.vdd)[0] != 0
                            for slicer, cycle in slots[:len(positions)]])
        return flipped, np.array(edges), data

    def pin_delay(self, data, positions):
        """Delay from a pulse's source to the slicer pins, from the centroid of each slicer's first pulse."""
        rise, top, fall = APERTURE_PULSE
        time = scale_of(data)
        delays = []
        for index, (slicer, cycle) in enumerate(aperture_slots()[:APERTURE_SLICERS]):
            start = aperture_source_edge(cycle, self.ui) + self.edge_offset + positions[index] - (rise + top + fall) / 2
            window = (time >= start - 20e-12) & (time <= start + rise + top + fall + 60e-12)
            moments = time[window]
            values = data[f"v(inp{slicer})"][window] - data[f"v(inn{slicer})"][window]
            values = values - values[0]
            area = np.trapezoid(values, moments)
            if moments.size < 5 or area == 0:
                raise SimulationError(f"no pulse seen at aperture slicer {slicer}")
            delays.append(np.trapezoid(values * moments, moments) / area - (start + (rise + top + fall) / 2))
        return float(np.mean(delays))

    def run(self, common):
        zero_codes = self.trim(common)
        self.set_common_mode(common)

        # Coarse scan at one height, its earliest positions well before the edge for the pin delay
        coarse = APERTURE_COARSE
        flipped, edges, data = self.round(coarse, np.full(coarse.size, APERTURE_COARSE_HEIGHT))
        delay = self.pin_delay(data, coarse)
        sources = np.array([aperture_source_edge(c, self.ui) for c in range(1, edges.size)])
        self.edge_offset += float(np.mean(edges[1:] - sources))
        self.edge_offset -= APERTURE_INSERTION_GUESS + delay
        shift = APERTURE_INSERTION_GUESS - (self.edge_offset + delay)
        try:
            grid = fine_grid(coarse + shift, flipped, APERTURE_FINE)
        except ValueError as exc:
            raise SimulationError(f"aperture: {exc}") from exc

        # Halving on a log scale at every fine position
        low = np.full(grid.size, np.log2(APERTURE_RANGE[0]))
        high = np.full(grid.size, np.log2(APERTURE_RANGE[1]))
        flipped_once = np.zeros(grid.size, dtype=bool)
        flipped_always = np.ones(grid.size, dtype=bool)
        for _ in range(APERTURE_ROUNDS):
            trial = (low + high) / 2
            flipped, _, _ = self.round(grid, 2 ** trial)
            high = np.where(flipped, trial, high)
            low = np.where(flipped, low, trial)
            flipped_once |= flipped
            flipped_always &= flipped
        if flipped_always.any():
            raise SimulationError(f"aperture: the smallest pulse searched, about {1e3 * 2 ** high.min():.0f} mV, "
                                  "still flips the decision")
        heights = np.where(flipped_once, 2 ** high, np.inf)
        try:
            instant, width = sensitivity_window(grid, heights)
        except ValueError as exc:
            raise SimulationError(f"aperture: {exc}") from exc
        return {"sampling_instant_s": instant, "aperture_s": width, "positions_s": grid, "heights_v": heights,
                "pin_delay_s": delay, "rounds": self.rounds, "zero_codes": zero_codes}

    def close(self):
        self.session.close()


# STRONGARM TRIP AGAINST ITS DAC

def trip_names():
    """(name, half, code, bias output index) of every trip slicer."""
    return [(f"{half}{'m' if code < 0 else 'p'}{abs(code)}", half, code, k)
            for half in HALVES for k, code in enumerate(TRIP_CODES[half])]


def trip_deck(env):
    """A StrongARM with its threshold DAC and SR latch for each half and code, on the half's own clock
    and bias outputs. Each input comes from a bench level behind the summer's load resistors."""
    lines = ["strongarm trip against its threshold DAC"] + includes(env)
    lines += ["vvdd vdd 0 {vdd}"] + clock_sources(ui=unit_interval(env))
    lines += bias_lines([f"ib_thr{half}{k}" for half in HALVES for k in range(len(TRIP_CODES[half]))])
    for name, half, code, k in trip_names():
        bits = " ".join(f"c{name}_{bit}" for bit in range(7, -1, -1))
        lines += [f"vip{name} ip{name}_src 0 {SUMMER_CM}", f"vin{name} in{name}_src 0 {SUMMER_CM}",
                  resistor_source(f"ip{name}", f"ip{name}", f"ip{name}_src"),
                  resistor_source(f"in{name}", f"in{name}", f"in{name}_src"),
                  f"xthr{name} {bits} thp{name} thn{name} ib_thr{half}{k} vdd 0 thr_dac",
                  f"xsa{name} ip{name} in{name} thp{name} thn{name} ck{half} outp{name} outn{name} vdd 0 strongarm",
                  f"xlatch{name} outn{name} outp{name} q{name} qb{name} t{name} vdd 0 sr_latch",
                  f"cw_t{name} t{name} 0 5f"]
        lines += [f"v{node} {node} 0 {{vdd * {level}}}" for node, level in code_bits(f"c{name}_", code, 8).items()]
    lines += [TRIP_OPTIONS, ".end"]
    return "\n".join(lines) + "\n"


def trip_bracket(dac_v, offset_v=0.0, margin_v=TRIP_OFFSET_SPAN):
    """Input range searched for the trip of a StrongARM whose DAC gives dac_v and whose own offset
    is about offset_v, low end first."""
    sign = 1 if dac_v >= 0 else -1
    centre = dac_v + offset_v
    ends = (centre - sign * (TRIP_SHORT * abs(dac_v) + margin_v), centre + sign * (TRIP_BEYOND * abs(dac_v) + margin_v))
    return min(ends), max(ends)


def trip_ratios(trips, dacs):
    """Trip over DAC voltage, both taken from code 0, of each half at the size of each code it was
    measured at, smaller code first. trips and dacs map each name to its values at code 0 and at its code."""
    ratios = {}
    for name, half, code, _ in trip_names():
        if name not in trips or name not in dacs:
            raise SimulationError(f"no trip of slicer {name}")
        (trip_zero, trip), (dac_zero, dac) = trips[name], dacs[name]
        ratio = (trip - trip_zero) / (dac - dac_zero)
        if not np.isfinite(ratio) or ratio <= 0:
            raise SimulationError(f"slicer {name} gives a trip-to-DAC ratio of {ratio}")
        ratios.setdefault(half, {})[abs(code)] = float(ratio)
    sizes = sorted({abs(code) for codes in TRIP_CODES.values() for code in codes})
    return {"codes": sizes, **{half: [ratios[half][size] for size in sizes] for half in HALVES}}


def trip_reach(code):
    """Largest trip magnitude (V) searched at a code: the DAC's threshold there at the largest LSB, plus
    the largest offset that the trim takes."""
    return (abs(code) + OFFSET_LIMIT) * TRIP_LSB_LIMIT


def trip_probe_limit(probes, margin):
    """Most probes that a search of probes halvings can take: the halvings, one end check, the widenings
    of the narrowest first bracket out to the widest reach and the halvings after them."""
    largest = max(abs(code) for codes in TRIP_CODES.values() for code in codes)
    widenings = int(np.ceil(np.log2(2 * trip_reach(largest) / (2 * margin) + 1)))
    return 2 * (probes + widenings) + 1


class TripBracket:
    """Search of one slicer's trip (V). A decision of 1 means the input lies above the trip.

    The first bracket is halved probes times. An end that no probe has reached is then probed, and
    while it decides as the others did, the trip lies beyond it: the bracket moves out past that
    end by its first width, doubled at each step, up to the reach. A bracket whose ends decide
    opposite ways is halved again to the first one's final width. A trip that lies between two levels
    of the first halving therefore costs no probe more than the halving alone.
    """

    def __init__(self, name, low, high, probes, reach):
        values = as_vector([low, high, reach], f"trip bracket of slicer {name}", length=3)
        if not values[0] < values[1] or values[2] <= 0:
            raise ValueError(f"trip bracket of slicer {name}: {low} to {high} V within {reach} V")
        self.name = name
        self.low, self.high, self.reach = (float(value) for value in values)
        self.first = (self.low, self.high)
        self.step = self.high - self.low
        self.resolution = self.step / 2 ** as_count(probes, "probes", minimum=1)
        self.halvings = probes
        self.known = {"low": False, "high": False}      # low seen to decide 0, high to decide 1
        self.probing = "middle"
        self.level = (self.low + self.high) / 2
        self.trip = None
        self.probes = 0

    def update(self, decided):
        """Take the decisions at the level probed and choose the next level."""
        if self.trip is not None:
            return
        decided = list(decided)
        if not decided or any(value not in (0, 1, None) for value in decided):
            raise ValueError(f"slicer {self.name}: decisions {decided}")
        self.probes += 1

        # A slicer whose decisions alternate at one input sits on its trip, since each
        # decision moves the next trip by about a mV the other way
        if None in decided or len(set(decided)) > 1:
            self.trip = self.level
            return
        above = bool(decided[-1])
        if self.probing == "middle":
            self.halvings -= 1
            side = "high" if above else "low"
            setattr(self, side, self.level)
            self.known[side] = True
        elif self.probing == "high" and not above:
            self.widen(1)
        elif self.probing == "low" and above:
            self.widen(-1)
        else:
            self.known[self.probing] = True
        self.next_level()

    def widen(self, sign):
        """Move the bracket out past its end on the side of sign, which decided as the inner end."""
        end = self.high if sign > 0 else self.low
        if sign * end >= self.reach:
            low, high = min(self.first[0], self.low), max(self.first[1], self.high)
            raise SimulationError(f"slicer {self.name} does not trip inside {1e3 * low:.1f} to "
                                  f"{1e3 * high:.1f} mV")
        outer = sign * self.reach if sign * end + self.step >= self.reach else end + sign * self.step
        self.step *= 2
        if sign > 0:
            self.low, self.high = end, outer
            self.known = {"low": True, "high": False}
        else:
            self.low, self.high = outer, end
            self.known = {"low": False, "high": True}

    def next_level(self):
        if self.halvings <= 0:
            for side in ("low", "high"):
                if not self.known[side]:
                    self.probing, self.level = side, getattr(self, side)
                    return
            width = self.high - self.low
            if width > self.resolution * (1 + 1e-6):
                self.halvings = int(np.ceil(np.log2(width / self.resolution) - 1e-6))
            else:
                self.trip = self.level = (self.low + self.high) / 2
                return
        self.probing, self.level = "middle", (self.low + self.high) / 2


def trip_decisions(data, half, probe, vdd, ui):
    """Decisions of the half's trip slicers over the TRIP_HOLD cycles of a probe, keyed by name."""
    mine = [name for name, owner, _, _ in trip_names() if owner == half]
    require(data, [f"v(ck{half})"] + [f"v(t{name})" for name in mine], "trip")
    time = scale_of(data)
    first_source = CLOCK_DELAY + (2 * probe * TRIP_HOLD + HALVES.index(half)) * ui
    edges = rising_edges(time, data[f"v(ck{half})"], vdd, after=first_source)[:TRIP_HOLD]
    if edges.size < TRIP_HOLD:
        raise SimulationError(f"too few clock edges at the {half} trip slicers in probe {probe}")
    return {name: latch_decisions(time, data[f"v(t{name})"], edges + DECISION_DELAY, vdd) for name in mine}


class TripSearch:
    """Input at which each StrongARM flips against its own DAC, one TripBracket a slicer.

    A trip moves with the decisions before it, so each input is held for TRIP_HOLD cycles. The
    search stops at an input where the decisions differ and otherwise follows the last one. Inputs
    change while their slicer precharges. Each slicer is searched at code 0 first, so that its own
    offset drops out of the ratio.
    """

    def __init__(self, env, folder):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        self.folder, self.vdd, self.ui = folder, env["vdd"], unit_interval(env)
        self.common = SUMMER_CM
        (folder / "trip.sp").write_text(trip_deck(env))
        self.session = Session("trip.sp", folder)
        self.names = [name for name, _, _, _ in trip_names()]
        self.vectors = ["v(cke)", "v(cko)"] + [f"v(t{name})" for name in self.names]
        self.vectors += [f"v(thp{name})" for name in self.names] + [f"v(thn{name})" for name in self.names]
        self.session.command("save " + " ".join(self.vectors))
        self.probes = []

    def pause(self, stop, first, probes=0):
        command = f"stop when time > {stop:.5e}\n"
        if first:
            command += f"tran 2p {stop + 2 * self.ui * (probes * TRIP_HOLD + 1):.5e} 0 {TRIP_STEP:.3e}"
        else:
            command = "delete all\n" + command + "resume"
        self.session.command(command, expect_stop=True)
        self.session.command(f"wrdata trip.txt {' '.join(self.vectors)}")
        data = read_wrdata(self.folder / "trip.txt")
        require(data, self.vectors, "trip")
        return data

    def start(self, limit):
        """DAC voltage (V) of every slicer, read from a transient long enough for limit probes."""
        data = self.pause(TRIP_READY, first=True, probes=limit)
        return {name: float(data[f"v(thp{name})"][-1] - data[f"v(thn{name})"][-1]) for name in self.names}

    def read(self, half, probe):
        source = CLOCK_DELAY + (2 * ((probe + 1) * TRIP_HOLD - 1) + HALVES.index(half)) * self.ui
        data = self.pause(source + CLOCK_EDGE / 2 + INSERTION_BOUND + DECISION_DELAY, first=False)
        return trip_decisions(data, half, probe, self.vdd, self.ui)

    def set_inputs(self, names, levels):
        self.session.command("\n".join(f"alter vip{name} dc = {self.common + level / 2:.7f}\n"
                                       f"alter vin{name} dc = {self.common - level / 2:.7f}"
                                       for name, level in zip(names, levels)))

    def set_codes(self, codes):
        self.session.command("\n".join(f"alter v{node} dc = {self.vdd * level}" for name, code in codes.items()
                                       for node, level in code_bits(f"c{name}_", code, 8).items()))

    def run(self, common):
        """Trip and DAC voltage (V) of every slicer at code 0 and at its code, keyed by name."""
        self.common = common
        zero = dict.fromkeys(self.names, 0)
        self.set_codes(zero)
        zero_trips, zero_dacs = self.search(TRIP_PROBES[0], zero, dict.fromkeys(self.names, 0.0), TRIP_OFFSET_SPAN)
        codes = {name: code for name, _, code, _ in trip_names()}
        self.set_codes(codes)
        offsets = {name: zero_trips[name] - zero_dacs[name] for name in self.names}
        trips, dacs = self.search(TRIP_PROBES[1], codes, offsets, TRIP_MARGIN)
        return ({name: (zero_trips[name], trips[name]) for name in self.names},
                {name: (zero_dacs[name], dacs[name]) for name in self.names})

    def search(self, probes, codes, offsets, margin):
        """Trip and DAC voltage (V) of every slicer at the codes set, in one transient."""
        limit = trip_probe_limit(probes, margin)
        dacs = self.start(limit)
        brackets = {name: TripBracket(name, *trip_bracket(dacs[name], offsets[name], margin), probes,
                                      trip_reach(codes[name])) for name in self.names}
        self.set_inputs(self.names, [brackets[name].level for name in self.names])

        probe = 0
        while any(bracket.trip is None for bracket in brackets.values()):
            if probe == limit:
                raise SimulationError(f"the trip search ran past its {limit} probes")
            for half in HALVES:
                decisions = self.read(half, probe)
                for name, decided in decisions.items():
                    brackets[name].update(decided)
                self.set_inputs(list(decisions), [brackets[name].level for name in decisions])
            probe += 1

        self.session.command("delete all")
        self.probes.append({name: bracket.probes for name, bracket in brackets.items()})
        return {name: bracket.trip for name, bracket in brackets.items()}, dacs

    def close(self):
        self.session.close()


def trip_results(trips, dacs):
    """Trip-to-DAC ratios of both halves, with the trips and DAC voltages at code 0 and at each code in mV."""
    return {"ratios": trip_ratios(trips, dacs),
            "trips_mv": {name: rounded(1e3 * np.asarray(values)) for name, values in trips.items()},
            "dacs_mv": {name: rounded(1e3 * np.asarray(values)) for name, values in dacs.items()}}


# ALL BLOCKS AT ONE CORNER

def rounded(values, digits=4):
    return [round(float(value), digits) for value in values]


def run_blocks(env, folder, tap_step=True):
    """Block simulations for the model at the corner of env; writes folder/blocks.json and returns its dict.

    env holds corner, header, netlist and vdd, unit_interval for another symbol rate, and term_code with
    term_ohm when the trim is already known. The tap step deck serves only the comparison with the lane's
    phase scan, so a run without a lane leaves it out with tap_step False.
    At most WORKERS ngspice processes run at a time. The offset search waits for the DAC time constant,
    and the aperture search for the summer's output common mode, while their own decks parse.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(env)
    env["vdd"] = float(env["vdd"])
    times = {}
    started = time.monotonic()
    lock = threading.Lock()

    def add_time(part, begin):
        with lock:
            times[part] = times.get(part, 0.0) + time.monotonic() - begin

    def timed(part, function, *arguments):
        begin = time.monotonic()
        try:
            return function(*arguments)
        finally:
            add_time(part, begin)

    if "term_code" not in env or "term_ohm" not in env:
        env["term_code"], env["term_ohm"], _ = timed("term", measure_termination, env, folder / "term")

    def offsets_task(settling):
        begin = time.monotonic()
        search = OffsetSearch(env, folder / "offsets")
        try:
            taus = settling.result()
            return search.run(max(taus.values()))
        finally:
            search.close()
            add_time("offsets", begin)
            if search.session.cpu_seconds is not None:
                with lock:
                    times["offsets_cpu"] = search.session.cpu_seconds

    def trip_task(tap):
        begin = time.monotonic()
        search = TripSearch(env, folder / "trip")
        try:
            _, _, summer_cm = tap.result()
            trips, dacs = search.run(summer_cm)
        finally:
            search.close()
            add_time("trip", begin)
        return trip_results(trips, dacs) | {"probes": search.probes}

    def aperture_task(tap):
        begin = time.monotonic()
        search = ApertureSearch(env, folder / "aperture")
        try:
            _, _, summer_cm = tap.result()
            return search.run(summer_cm)
        finally:
            search.close()
            add_time("aperture", begin)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        settling = pool.submit(timed, "dac_tau", dac_settling, env, folder / "settle")
        tap = pool.submit(timed, "tap", tap_run, env, folder / "tap")
        curves = pool.submit(timed, "dac_curves", dac_curve_run, env, folder / "dac")
        offsets = pool.submit(offsets_task, settling)
        aperture = pool.submit(aperture_task, tap)
        pulses = [pool.submit(timed, "pulse", pulse_responses, env, folder / f"pulse{boost}", boost) for boost in BOOSTS]
        lfeq = pool.submit(timed, "lfeq", lfeq_run, env, folder / "lfeq")
        step = pool.submit(timed, "tap_step", tap_step_run, env, folder / "step") if tap_step else None
        trip = pool.submit(trip_task, tap)
        futures = [settling, tap, curves, offsets, aperture, lfeq, trip] + ([step] if tap_step else []) + pulses
        errors = [future.exception() for future in futures]
    failures = [error for error in errors if error is not None]
    if failures:
        raise failures[0]

    taus = settling.result()
    tap_mv, tap_sweep_mv, summer_cm = tap.result()
    thresholds, dac_check_lsb = curves.result()
    search = offsets.result()
    window = aperture.result()
    trips = trip.result()
    steps = step.result() if tap_step else None
    responses = [future.result() for future in pulses]
    offsets_mv = offsets_from_flips(thresholds, search["flips"])

    blocks = {
        "format": "latrel-blocks-2", "corner": env["corner"], "vdd": env["vdd"],
        "unit_interval_s": unit_interval(env), "outer_level_v": OUTER_LEVEL, "time_step_s": TIME_STEP,
        "boosts": boost_records(responses),
        "lfeq_ratio": lfeq.result(),
        "tap_outer_mv": rounded(tap_mv),
        "thresholds_mv": {half: [rounded(curve) for curve in thresholds[half]] for half in HALVES},
        "trip_ratio": {"codes": trips["ratios"]["codes"]} | {half: rounded(trips["ratios"][half], 6) for half in HALVES},
        "dac_tau_s": max(taus.values()),
        "offsets_mv": {half: rounded(offsets_mv[half]) for half in HALVES},
        "offsets_clipped": int(sum(np.count_nonzero(search["clipped"][half]) for half in HALVES)),
        "clock_insertion_s": search["insertion_s"],
        "sampling_instant_s": window["sampling_instant_s"],
        "aperture_s": window["aperture_s"],
        "term_code": int(env["term_code"]), "term_ohm": float(env["term_ohm"]),
        "details": {
            "pulse_nonlinearity_pct": [response["nonlinearity_pct"] for response in responses],
            "tap_sweep_code31_mv": float(tap_sweep_mv), "summer_cm_v": summer_cm,
            "dac_tau_s": {name: taus[name] for name in dac_names()},
            "dac_check_lsb": dac_check_lsb,
            "trip_mv": trips["trips_mv"], "trip_dac_mv": trips["dacs_mv"], "trip_probes": trips["probes"],
            "offset_flip_codes": {half: [int(code) for code in search["flips"][half]] for half in HALVES},
            "offset_split": {half: [bool(flag) for flag in search["split"][half]] for half in HALVES},
            "offset_steps": search["steps"],
            "draws": search["draws"],
            "aperture_zero_codes": [int(code) for code in window["zero_codes"]],
            "aperture_positions_s": rounded(window["positions_s"], 15),
            "aperture_heights_v": [None if not np.isfinite(value) else round(float(value), 6)
                                   for value in window["heights_v"]],
            "times_s": {part: round(value, 1) for part, value in times.items()}
            | {"wall": round(time.monotonic() - started, 1)},
        },
    }
    if steps is not None:
        blocks["tap_step"] = {"code": steps["code"]} | {name: rounded(steps[name]) for name in ("at_code_mv", "at_zero_mv")}
    (folder / "blocks.json").write_text(json.dumps(blocks) + "\n")
    return blocks
