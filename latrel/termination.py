import math
import re
from pathlib import Path

from latrel.spice import SimulationError, run

CODES = 8
RESET_CODE = 4              # about 100 ohm at tt
TARGET_OHM = 100.0
PIN_VOLTS = (1.35, 1.25)    # 100 mV across the pins at a 1.3 V common mode
POINT = re.compile(r"^term_ohm (\S+) (\S+)$")


def trim_levels(code):
    """Logic level of term2, term1 and term0 for a trim code."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
        raise ValueError(f"trim code {code!r} is not an integer from 0 to {CODES - 1}")
    return {f"term{bit}": (code >> bit) & 1 for bit in (2, 1, 0)}


def pick_code(ohms_by_code):
    """The code whose measured differential resistance lies nearest 100 ohm, the lower code on a tie.

    ohms_by_code holds a DC measurement at the pins for every code, index = code. No step ratio is
    assumed, so the switches' own resistance and any mismatch between segments are part of the choice.
    """
    try:
        ohms = [float(value) for value in ohms_by_code]
    except (TypeError, ValueError) as exc:
        raise ValueError(f"trim measurement is not a list of numbers: {ohms_by_code!r}") from exc
    if len(ohms) != CODES:
        raise ValueError(f"trim measurement has {len(ohms)} codes, expected {CODES}")
    if not all(math.isfinite(ohm) and ohm > 0 for ohm in ohms):
        raise ValueError(f"trim measurement holds a value that is not a positive resistance: {ohms}")
    return min(range(CODES), key=lambda code: (abs(ohms[code] - TARGET_OHM), code))


def instance_line(name, p, n, code, vdd, vss):
    """An rx_term instance with its trim bits tied to vdd or vss."""
    nodes = [name, p, n, vdd, vss]
    if not all(isinstance(node, str) and node.split() == [node] for node in nodes):
        raise ValueError(f"instance and node names must be single words: {nodes!r}")
    bits = [vdd if level else vss for level in trim_levels(code).values()]
    return " ".join([name, p, n] + bits + [vdd, vss, "rx_term"])


def measurement_deck(env):
    high, low = PIN_VOLTS
    lines = ["termination trim at the pins", f".include {env['header']}", f".include {env['netlist']}",
             "vvdd vdd 0 {vdd}", "vterm2 term2 0 0", "vterm1 term1 0 0", "vterm0 term0 0 0",
             f"vp inp 0 {high}", f"vn inn 0 {low}",
             "xpadp inp vdd 0 rx_pad", "xpadn inn vdd 0 rx_pad",
             "xterm inp inn term2 term1 term0 vdd 0 rx_term",
             ".control", "set num_threads=1"]
    for code in range(CODES):
        for node, level in trim_levels(code).items():
            lines.append(f"alter v{node} dc = {env['vdd'] * level:.6g}")
        lines += ["op", f"let ohm = {high - low:.6g}/(-i(vp))", f'echo "term_ohm {code} $&ohm"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_points(log):
    """Resistance at every code from the deck's echoed lines."""
    ohms = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        if not line.startswith("term_ohm"):
            continue
        match = POINT.match(line.strip())
        try:
            code, ohm = int(match.group(1)), float(match.group(2))
        except (AttributeError, ValueError) as exc:
            raise SimulationError(f"garbled trim line in {Path(log).name}: {line!r}") from exc
        if code in ohms or not 0 <= code < CODES:
            raise SimulationError(f"repeated or unknown trim code in {Path(log).name}: {line!r}")
        ohms[code] = ohm
    missing = [code for code in range(CODES) if code not in ohms]
    if missing:
        raise SimulationError(f"{Path(log).name} has no resistance at code {missing}")
    return [ohms[code] for code in range(CODES)]


def measure(env, folder):
    """DC trim at the corner of env (header, netlist, vdd): (code, ohm at that code, ohm at every code)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "term.sp"
    deck.write_text(measurement_deck(env))
    ohms = read_points(run(deck, folder))
    try:
        code = pick_code(ohms)
    except ValueError as exc:
        raise SimulationError(str(exc)) from exc
    return code, ohms[code], ohms
