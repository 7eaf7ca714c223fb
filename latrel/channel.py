import re
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf

from latrel.checks import as_time_axis, as_vector
from latrel.spice import SimulationError, read_wrdata, run
from latrel.transmitter import SYMBOL_PERIOD

ROOT = Path(__file__).resolve().parent.parent
SEGMENT_FILES = (ROOT / "benches" / "channel_segment.spice", ROOT / "benches" / "channel_segment_apart.spice")
CHANNEL_NETLIST = (SEGMENT_FILES[0], ROOT / "benches" / "channel.spice")
SPECIFIED_SEGMENTS = 25         # 40 mm, 8 dB at 625 MHz
SEGMENT_MM = 1.6
MAX_SEGMENTS = 200
ROUTE_SEGMENTS = (25, 38, 50, 63, 75, 88, 100)     # 40 to 160 mm

PORTS = ("na_p", "na_n", "nv_p", "nv_n", "nb_p", "nb_n",
         "fa_p", "fa_n", "fv_p", "fv_n", "fb_p", "fb_n")
PAIRS = ("a", "v", "b")
REFERENCE_OHMS = 50.0           # per side, 100 ohm differential
NYQUIST = 625e6                 # of the 1.25 GBd lane, where the channel's loss is specified
UNIT_INTERVAL = SYMBOL_PERIOD
EDGE = 100e-12                  # 0-100 % ramp of a 60 ps 20-80 % edge

# scikit-rf pairs neighbouring ports, so PORTS order gives differential ports
# na nv nb fa fv fb (0..5) followed by the six common-mode ports
DIFFERENTIAL = {"na": 0, "nv": 1, "nb": 2, "fa": 3, "fv": 4, "fb": 5}


# ROUTES

@dataclass(frozen=True)
class Route:
    """A route of segments in a chain, the first coupled ones from the transmitter on, the rest apart.

    The specification's channel is 25 segments, all coupled.
    """
    segments: int = SPECIFIED_SEGMENTS
    coupled: int = SPECIFIED_SEGMENTS

    def __post_init__(self):
        for name in ("segments", "coupled"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, int):
                raise ValueError(f"the route's {name} must be a whole number, got {value!r}")
        if not 1 <= self.segments <= MAX_SEGMENTS:
            raise ValueError(f"a route has 1 to {MAX_SEGMENTS} segments, got {self.segments}")
        if not 0 <= self.coupled <= self.segments:
            raise ValueError(f"{self.coupled} coupled segments do not fit a route of {self.segments}")

    @classmethod
    def parse(cls, text):
        """Route from 'N' (every segment coupled) or 'N/C' (C coupled, the rest apart)."""
        match = re.fullmatch(r"\s*(\d+)\s*(?:/\s*(\d+))?\s*", str(text))
        if not match:
            raise ValueError(f"a route is SEGMENTS or SEGMENTS/COUPLED, got {text!r}")
        segments = int(match.group(1))
        return cls(segments, segments if match.group(2) is None else int(match.group(2)))

    @property
    def specified(self):
        return self.segments == SPECIFIED_SEGMENTS and self.coupled == SPECIFIED_SEGMENTS

    @property
    def name(self):
        return f"{self.segments}" if self.coupled == self.segments else f"{self.segments}/{self.coupled}"

    @property
    def length_mm(self):
        return SEGMENT_MM * self.segments


SPECIFIED = Route()


def both_ways(segments):
    """The route of that length with every segment coupled, and with the coupled part held at the
    specification's length and the rest apart."""
    coupled = min(segments, SPECIFIED_SEGMENTS)
    return Route(segments, segments), Route(segments, coupled)


ROUTES = tuple(dict.fromkeys(route for segments in ROUTE_SEGMENTS for route in both_ways(segments)))


def route_subcircuit(route):
    """Text of subcircuit channel for a route, on the segment subcircuits of SEGMENT_FILES."""
    lines = [f"* {route.length_mm:g} mm route in {route.segments} sections of {SEGMENT_MM:g} mm, the first "
             f"{route.coupled} coupled and the rest apart. Written by latrel.channel.route_subcircuit.",
             ".subckt channel " + " ".join(PORTS) + " gnd"]
    near = PORTS[:6]
    for index in range(1, route.segments + 1):
        far = PORTS[6:] if index == route.segments else [f"{port[1:]}{index:03d}" for port in PORTS[:6]]
        cell = "channel_segment" if index <= route.coupled else "channel_segment_apart"
        lines.append(f"xs{index:03d} {' '.join(near)} {' '.join(far)} gnd {cell}")
        near = far
    return "\n".join(lines + [".ends channel"]) + "\n"


def route_netlist(route, folder):
    """Files that define subcircuit channel for a route: the committed ones for the specification's
    channel, otherwise the segment files and a route netlist written into folder."""
    if route.specified:
        return CHANNEL_NETLIST
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"route_{route.segments}_{route.coupled}.spice"
    path.write_text(".option indverbosity=1\n" + route_subcircuit(route))
    return SEGMENT_FILES + (path,)


# DECKS

def _instance(netlist, subckt):
    """Include lines and the channel instance; netlist is one file or a sequence of files."""
    files = [netlist] if isinstance(netlist, (str, Path)) else list(netlist)
    lines = []
    for file in files:
        path = Path(file).resolve()
        if not path.is_file():
            raise ValueError(f"no channel netlist {path}")
        lines.append(f".include {path}")
    if not lines:
        raise ValueError("no channel netlist given")
    return lines + [f"xchannel {' '.join(PORTS)} 0 {subckt}"]


def _terminations(sources):
    """50 ohm source resistors on every port; sources maps a port to its source value."""
    lines = []
    for port in PORTS:
        lines.append(f"v{port} s{port} 0 {sources.get(port, 'dc 0 ac 0')}")
        lines.append(f"r{port} s{port} {port} {REFERENCE_OHMS:g}")
    return lines


def _ac_deck(netlist, subckt, step, points):
    lines = ["* channel s-parameters"] + _instance(netlist, subckt) + _terminations({})
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    for port in PORTS:
        lines.append(f"alter v{port} acmag=1")
        lines.append(f"ac lin {points} 0 {step * (points - 1):.9g}")
        for node in PORTS:
            lines.append(f"let re_{node} = real(v({node}))")
            lines.append(f"let im_{node} = imag(v({node}))")
        columns = " ".join(f"re_{node} im_{node}" for node in PORTS)
        lines.append(f"wrdata ac_{port}.txt {columns}")
        lines.append(f"alter v{port} acmag=0")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _pwl_pulse(amplitude, start, width, edge):
    corners = [(0.0, 0.0), (start, 0.0), (start + edge, amplitude),
               (start + width, amplitude), (start + width + edge, 0.0)]
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in corners) + ")"


def _tran_deck(netlist, subckt, drive, amplitude, start, width, edge, step, stop):
    # Each side's EMF is the launched amplitude, so the pair launches
    # amplitude volts differential into a matched 100 ohm load.
    sources = {f"n{drive}_p": _pwl_pulse(amplitude, start, width, edge),
               f"n{drive}_n": _pwl_pulse(-amplitude, start, width, edge)}
    lines = ["* channel pulse response"] + _instance(netlist, subckt) + _terminations(sources)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
              "linearize v(fv_p) v(fv_n)",
              "let victim = v(fv_p) - v(fv_n)",
              "wrdata pulse.txt victim",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _run(deck, outputs):
    with tempfile.TemporaryDirectory(prefix="latrel_channel_") as folder:
        folder = Path(folder)
        (folder / "channel.sp").write_text(deck)
        log = run("channel.sp", folder, outputs=outputs)

        # ngspice only warns about a K set that is not positive definite and
        # goes on to simulate it
        if "not positive definite" in log.read_text(errors="replace"):
            raise SimulationError("a set of coupled inductors is not positive definite")
        return {name: read_wrdata(folder / name) for name in outputs}


# S-PARAMETERS

def s_from_port_voltages(tables, frequency=None):
    """Single-ended S-matrix from one ac table per driven port.

    Each table holds re_NODE and im_NODE for every port with a 1 V EMF behind
    50 ohm on the driven port only, so S[i, j] = 2 V_i - delta_ij.
    """
    missing = [port for port in PORTS if port not in tables]
    if missing:
        raise ValueError(f"no ac result for {', '.join(missing)}")
    scale = None
    s = None
    for column, port in enumerate(PORTS):
        table = tables[port]
        if "frequency" not in table:
            raise ValueError(f"ac result for {port} has no frequency scale")
        if scale is None:
            scale = as_vector(table["frequency"], "frequency", minimum_length=2)
            s = np.zeros((scale.size, len(PORTS), len(PORTS)), dtype=complex)
        elif table["frequency"].size != scale.size or not np.allclose(table["frequency"], scale):
            raise ValueError(f"ac result for {port} has another frequency grid")
        for row, node in enumerate(PORTS):
            try:
                voltage = table[f"re_{node}"] + 1j * table[f"im_{node}"]
            except KeyError as exc:
                raise ValueError(f"ac result for {port} lacks {exc.args[0]}") from exc
            s[:, row, column] = 2 * voltage - (row == column)
    if np.any(np.diff(scale) <= 0):
        raise ValueError("frequency does not rise")
    if frequency is not None and (scale.size != len(frequency)
                                  or not np.allclose(scale, frequency, rtol=1e-6, atol=1e-3)):
        raise ValueError("ac frequencies differ from the requested grid")
    return skrf.Network(frequency=skrf.Frequency.from_f(scale, unit="hz"), s=s, z0=REFERENCE_OHMS,
                        name="channel")


def s_parameters(netlist=CHANNEL_NETLIST, subckt="channel", step=10e6, stop=10e9):
    """12-port single-ended S-parameters of a channel by ngspice .ac, DC to stop in equal steps."""
    if step <= 0 or stop <= step:
        raise ValueError("need 0 < step < stop")
    points = int(round(stop / step)) + 1
    results = _run(_ac_deck(netlist, subckt, step, points), [f"ac_{port}.txt" for port in PORTS])
    tables = {port: results[f"ac_{port}.txt"] for port in PORTS}
    return s_from_port_voltages(tables, np.arange(points) * step)


def mixed_mode(network):
    """Mixed-mode network: differential ports na nv nb fa fv fb (0..5), 100 ohm, then common."""
    if network.nports != len(PORTS):
        raise ValueError(f"expected a {len(PORTS)}-port network, got {network.nports} ports")
    mixed = network.copy()
    mixed.se2gmm(p=6)
    return mixed


def sdd(network, source, sink):
    """Differential transfer from pair source to pair sink, for example sdd(net, 'na', 'fv')."""
    if source not in DIFFERENTIAL or sink not in DIFFERENTIAL:
        raise ValueError(f"pairs are {', '.join(DIFFERENTIAL)}")
    return mixed_mode(network).s[:, DIFFERENTIAL[sink], DIFFERENTIAL[source]]


def at_frequency(frequency, values, at):
    """Complex value at one frequency, interpolated between grid points."""
    frequency = as_vector(frequency, "frequency", minimum_length=2)
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{at:g} Hz lies outside the frequency grid")
    return complex(np.interp(at, frequency, values.real) + 1j * np.interp(at, frequency, values.imag))


def decibels(value):
    magnitude = abs(value)
    if magnitude == 0:
        return -np.inf
    return 20 * np.log10(magnitude)


def channel_figures(network, at=NYQUIST):
    """Victim insertion loss and far-end crosstalk from A and from B at one frequency, in dB."""
    mixed = mixed_mode(network)
    frequency = network.frequency.f
    figures = {}
    for name, source in (("victim_db", "nv"), ("fext_a_db", "na"), ("fext_b_db", "nb")):
        values = mixed.s[:, DIFFERENTIAL["fv"], DIFFERENTIAL[source]]
        figures[name] = decibels(at_frequency(frequency, values, at))
    figures["return_db"] = decibels(at_frequency(frequency, mixed.s[:, 1, 1], at))
    return figures


def fext_over_through(figures):
    """The larger far-end crosstalk over the victim's through loss, in dB, and its aggressor ('a' or 'b')."""
    try:
        from_a = figures["fext_a_db"] - figures["victim_db"]
        from_b = figures["fext_b_db"] - figures["victim_db"]
    except KeyError as exc:
        raise ValueError(f"channel figures lack {exc.args[0]}") from exc
    values = (from_a, from_b)
    if not all(np.isfinite(value) for value in values):
        raise ValueError("far-end crosstalk over through loss is not finite")
    return (float(from_a), "a") if from_a >= from_b else (float(from_b), "b")


def group_delay(frequency, transfer, at):
    """Group delay from the phase slope at one frequency."""
    frequency = as_vector(frequency, "frequency", minimum_length=3)
    phase = np.unwrap(np.angle(transfer))
    delay = -np.gradient(phase, 2 * np.pi * frequency)
    return float(np.interp(at, frequency, delay))


# PULSE RESPONSE

def pulse_spectrum(frequency, amplitude=1.0, start=0.0, width=UNIT_INTERVAL, edge=EDGE):
    """Fourier transform of a trapezoid pulse, width between 50 % points, linear edges."""
    frequency = np.asarray(frequency, dtype=float)
    centre = start + (width + edge) / 2
    return (amplitude * width * np.sinc(frequency * width) * np.sinc(frequency * edge)
            * np.exp(-2j * np.pi * frequency * centre))


def pulse_shape(time, amplitude=1.0, start=0.0, width=UNIT_INTERVAL, edge=EDGE):
    corners = [start, start + edge, start + width, start + width + edge]
    return np.interp(time, corners, [0.0, amplitude, amplitude, 0.0], left=0.0, right=0.0)


def fft_pulse(frequency, transfer, amplitude=1.0, start=200e-12, width=UNIT_INTERVAL, edge=EDGE,
              step=1e-12):
    """Pulse response from a transfer function sampled from DC in equal steps.

    The pulse spectrum is applied in the frequency domain and the product is
    inverted with a real FFT, padded to the requested time step.
    """
    frequency = as_vector(frequency, "frequency", minimum_length=3)
    transfer = np.asarray(transfer, dtype=complex)
    if transfer.shape != frequency.shape or not np.all(np.isfinite(transfer)):
        raise ValueError("transfer must be finite and match the frequency grid")
    spacing = frequency[1] - frequency[0]
    if frequency[0] != 0 or not np.allclose(np.diff(frequency), spacing, rtol=1e-6):
        raise ValueError("the frequency grid must start at DC and be evenly spaced")

    # The DC bin of a real response is real. Dropping the last bin's phase is
    # harmless because the pulse spectrum and the channel are both small there.
    spectrum = transfer * pulse_spectrum(frequency, amplitude, start, width, edge)
    spectrum[0] = spectrum[0].real
    count = max(2 * (frequency.size - 1), int(round(1 / (spacing * step))))
    time = np.arange(count) / (count * spacing)
    return time, np.fft.irfft(spectrum, count) * count * spacing


def transient_pulse(netlist=CHANNEL_NETLIST, subckt="channel", drive="v", amplitude=1.0, start=200e-12,
                    width=UNIT_INTERVAL, edge=EDGE, step=1e-12, stop=10e-9):
    """Victim far-end differential voltage by ngspice .tran for a pulse launched on pair drive."""
    if drive not in PAIRS:
        raise ValueError(f"drive must be one of {', '.join(PAIRS)}")
    deck = _tran_deck(netlist, subckt, drive, amplitude, start, width, edge, step, stop)
    table = _run(deck, ["pulse.txt"])["pulse.txt"]
    if "time" not in table or "victim" not in table:
        raise ValueError("pulse result lacks time or victim")
    time = as_time_axis(table["time"])
    if time[-1] < stop * (1 - 1e-6):
        raise ValueError(f"transient stopped at {time[-1]:g} s, before {stop:g} s")
    return time, table["victim"]


def cursor(time, values):
    """Time and signed value of the largest excursion."""
    time = as_time_axis(time)
    values = as_vector(values, "values", length=time.size)
    index = int(np.argmax(np.abs(values)))
    return float(time[index]), float(values[index])


def compare_pulses(time, reference, other, stop=None):
    """Peak error and RMS difference of other against reference, both relative to the reference peak.

    The peak error is signed, so a pulse of the wrong sign gives about -2.
    """
    time = as_time_axis(time)
    reference = as_vector(reference, "reference", length=time.size)
    other = as_vector(other, "other", length=time.size)
    if stop is not None:
        keep = time <= stop
        time, reference, other = time[keep], reference[keep], other[keep]
    _, peak = cursor(time, reference)
    if peak == 0:
        raise ValueError("reference pulse is zero")
    _, other_peak = cursor(time, other)
    return {"peak_error": (other_peak - peak) / abs(peak),
            "rms_error": float(np.sqrt(np.mean((other - reference) ** 2)) / abs(peak))}


# ROUTE FIGURES

ROUTE_STEP = 125e6          # puts NYQUIST and DC on the grid
ROUTE_STOP = 1.25e9
ROUTE_WORKERS = 3


def route_figures(route, folder):
    """Loss at DC and at NYQUIST, return loss and far-end crosstalk of a route, in dB.

    Losses are positive and crosstalk figures negative, as customary.
    """
    network = s_parameters(route_netlist(route, folder), step=ROUTE_STEP, stop=ROUTE_STOP)
    nyquist = channel_figures(network)
    direct = channel_figures(network, at=0.0)
    over_through, _ = fext_over_through(nyquist)
    figures = {"loss_db": -nyquist["victim_db"],
               "dc_loss_db": -direct["victim_db"],
               "return_loss_db": -nyquist["return_db"],
               "fext_a_db": nyquist["fext_a_db"],
               "fext_b_db": nyquist["fext_b_db"],
               "fext_over_through_db": over_through}
    for name, value in figures.items():
        if not np.isfinite(value):
            raise ValueError(f"route {route.name}: {name} is not finite")
    return figures


def route_figures_table(routes, folder, workers=ROUTE_WORKERS):
    """route_figures of each route, one ngspice process a route and at most workers at a time."""
    routes = list(dict.fromkeys(routes))
    if not routes:
        raise ValueError("no route given")
    if not 1 <= workers <= ROUTE_WORKERS:
        raise ValueError(f"run 1 to {ROUTE_WORKERS} routes at a time, got {workers}")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = pool.map(lambda route: route_figures(route, folder), routes)
        return dict(zip(routes, results))


def dc_loss_db(route):
    """Victim loss at DC between 100 ohm ends. Only the segments' series resistors are left at DC,
    because the skin rungs' inductors short their resistors and the dielectric rungs' capacitors block."""
    ohms = []
    for path in map(Path, SEGMENT_FILES):
        if not path.is_file():
            raise ValueError(f"no channel netlist {path}")
        values = re.findall(r"^rv_[pn]\s+\S+\s+\S+\s+([0-9.eE+-]+)\s*$", path.read_text(), re.MULTILINE)
        if len(values) != 2:
            raise ValueError(f"{path.name} lacks the victim's series resistors rv_p and rv_n")
        ohms.append(sum(float(value) for value in values))
    series = route.coupled * ohms[0] + (route.segments - route.coupled) * ohms[1]
    return 20 * np.log10(1 + series / (4 * REFERENCE_OHMS))
