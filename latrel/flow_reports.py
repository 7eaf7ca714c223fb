import json
import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(ValueError):
    """A report that is missing, cut short or not in the form the reader knows."""


def _number(text, what):
    try:
        return float(text)
    except ValueError as exc:
        raise ReportError(f"{what}: '{text}' is not a number") from exc


# STA SESSION

def section(text, name):
    """The lines between '== name' and the next '== ' marker of the timing session's log."""
    match = re.search(rf"^== {re.escape(name)}\s*$(.*?)^== ", text, re.M | re.S)
    if match is None:
        raise ReportError(f"section '{name}' missing or not closed")
    return match.group(1)


def worst_slack(text, name):
    """Smallest slack of the report_checks paths in section name, in the report's unit (ns)."""
    body = section(text, name)
    slacks = []
    for line in body.splitlines():
        if "slack" not in line or line.lstrip().startswith(("Startpoint", "Endpoint")):
            continue
        match = re.fullmatch(r"\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*", line)
        if match is None:
            raise ReportError(f"{name}: unparsed slack line '{line.strip()}'")
        value = _number(match.group(1), f"{name} slack")
        if (value < 0) != (match.group(2) == "VIOLATED"):
            raise ReportError(f"{name}: slack {value} marked {match.group(2)}")
        slacks.append(value)
    if not slacks:
        raise ReportError(f"{name}: no timed path")
    return min(slacks)


def unconstrained_endpoints(text):
    """Endpoints that check_setup lists as unconstrained."""
    body = section(text, "unconstrained")
    match = re.search(r"Warning: There (?:is|are) (\d+) unconstrained endpoints?", body)
    return int(match.group(1)) if match else 0


DERATE_FLAGS = {"-cell_delay": "cell", "-net_delay": "net", "-cell_check": "check"}


def applied_derate_pct(sdc_text):
    """Least on-chip-variation derate, in percent, over early and late cell and net delays of a written SDC."""
    found = {}
    for line in sdc_text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        kinds = [DERATE_FLAGS[word] for word in words if word in DERATE_FLAGS] or ["cell", "net"]
        sides = [word[1:] for word in words if word in ("-early", "-late")]
        if len(sides) != 1:
            raise ReportError(f"derate line without one of -early and -late: '{line.strip()}'")
        if any(word in ("-rise", "-fall", "-data", "-clock") for word in words):
            raise ReportError(f"derate split by edge or path kind, not read: '{line.strip()}'")
        value = _number(words[-1], "derate")
        for kind in kinds:
            found[(kind, sides[0])] = value
    percents = []
    for kind in ("cell", "net"):
        early, late = found.get((kind, "early")), found.get((kind, "late"))
        if early is None or late is None:
            raise ReportError(f"no early and late derate on {kind} delays")
        percents += [100 * (1 - early), 100 * (late - 1)]
    return min(percents)


# ROUTER

def route_drc_count(route_log, drc_report):
    """Violations left by the detailed router: its last count in the log, which its final DRC report must match."""
    counts = re.findall(r"Number of violations = (\S+?)\.?\s*$", route_log, re.M)
    if not counts:
        raise ReportError("detailed route log holds no violation count")
    if "Complete detail routing" not in route_log:
        raise ReportError("detailed route log does not show the routing complete")
    count = int(_number(counts[-1], "violation count"))
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.M))
    if listed != count:
        raise ReportError(f"router log counts {count} violations, its DRC report lists {listed}")
    return count


def antenna_count(route_log):
    """Net and pin violations of the last check_antennas in the routing step's log."""
    nets = re.findall(r"Found (\S+) net violations", route_log)
    pins = re.findall(r"Found (\S+) pin violations", route_log)
    if not nets or not pins:
        raise ReportError("route log holds no antenna net and pin violation counts")
    return int(_number(nets[-1], "antenna net violations")) + int(_number(pins[-1], "antenna pin violations"))


# FLOW METRICS

def flow_metric(metrics_text, key):
    """One number of the flow's metrics JSON."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as exc:
        raise ReportError(f"metrics are not JSON: {exc}") from exc
    if key not in metrics:
        raise ReportError(f"metric {key} missing")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"metric {key} is {value!r}, not a number")
    return float(value)


# YOSYS

def yosys_areas(stat_text):
    """Total and sequential cell area of the last 'stat -liberty' in a Yosys log."""
    totals = re.findall(r"Chip area for (?:module|top module) '[^']*': (\S+)", stat_text)
    sequential = re.findall(r"of which used for sequential elements: (\S+)", stat_text)
    if not totals:
        raise ReportError("Yosys stat shows no chip area")
    if not sequential:
        raise ReportError("Yosys stat shows no sequential area")
    total = _number(totals[-1], "chip area")
    flops = _number(sequential[-1], "sequential area")
    if not 0 <= flops <= total:
        raise ReportError(f"sequential area {flops} outside the chip area {total}")
    return total, flops


def liberty_cell_area(liberty_text, cell):
    """The area attribute of one cell in a Liberty file."""
    start = re.search(rf'\bcell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{', liberty_text)
    if start is None:
        raise ReportError(f"cell {cell} not in the Liberty file")
    following = re.search(r"\bcell\s*\(", liberty_text[start.end():])
    body = liberty_text[start.end():start.end() + following.start() if following else None]
    area = re.search(r"^\s*area\s*:\s*([^;\s]+)\s*;", body, re.M)
    if area is None:
        raise ReportError(f"cell {cell} has no area")
    value = _number(area.group(1), f"{cell} area")
    if value <= 0:
        raise ReportError(f"cell {cell} has area {value}")
    return value
