import json
import logging
import math
import os
import sys
import time
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge
from cocotb.types import LogicArray

from latrel.symbol_lane import HALVES, SYMBOLS_PER_CYCLE, Codes, SymbolLane, load_parameters

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["rx_calibration.sv", "rx_adapt_half.sv", "rx_gearbox.sv", "rx_decoder.sv", "rx_prbs_checker.sv",
           "rx_registers.sv", "rx_sequencer.sv", "rx_logic.sv"]
TOP = "rx_logic"
CLOCK_PS = 6400             # clk156 at 1.25 GBd, eight UIs
BRING_UP_LIMIT = 72000      # clk156 cycles, above the sum of the sequencer's own time-outs
SETTLED_RUN = 1024          # cycles run after ready before ERRORS is read

REGISTERS = {"CTRL": 0x0, "STATUS": 0x1, "PRECODE": 0x2, "ERRORS": 0x3, "BOOST": 0x4, "TERM": 0x5,
             "CODES_TAP": 0x6, "CODES_LEVEL": 0x7, "CODES_THR_E": 0x8, "CODES_THR_O": 0x9,
             "CODES_ZERO_E": 0xa, "CODES_ZERO_O": 0xb, "FIGURES_LOW": 0xc, "FIGURES_HIGH": 0xd, "LFEQ": 0xe}
STATES = ("idle", "calibration", "boost choice", "adaptation", "prbs lock", "ready", "fail", "lfeq choice")
READY, FAIL = 5, 6
CAUSES = (None, "calibration rail", "calibration unconfirmed", "calibration unknown count",
          "calibration time-out", "no boost setting", "boost time-out", "level rail", "threshold rail",
          "tap rail", "adaptation time-out", "lock time-out", "lfeq time-out")
CALIBRATION_CAUSES = CAUSES[1:5]
PRECODE_TX = 0b010
PRECODE_DECODE = 0b100
REFUSED = 1 << 11
LFEQ_PAGE = 1 << 3          # FIGURES reads the lfeq figures
START = 0b001

OUTPUT_PORTS = ["reg_rdata", "cal", "boost", "lfeq", "term", "tap_e", "tap_o"] + [
    f"thr_{half}{slicer}" for half in HALVES for slicer in range(4)]


class SimulationError(RuntimeError):
    """The simulation could not run or stopped on its own."""


class UnknownOutput(RuntimeError):
    """rx_logic drove an unknown (X or Z) value that the lane needs, which is a design failure."""


# REGISTER FIELDS

def signed_byte(value):
    value &= 0xff
    return value - 256 if value & 0x80 else value


def bytes_of(word):
    return [(word >> (8 * index)) & 0xff for index in range(4)]


def decode_status(word, unknown=0):
    """STATUS fields; a field with an unknown bit reads None, except state and cause, which must be known."""
    if unknown & 0x3ff:
        raise UnknownOutput(f"STATUS has unknown state, cause, ready or fail bits ({unknown:#06x})")
    cause = (word >> 4) & 0xf
    slicer = (word >> 12) & 0x7
    return {"state": STATES[word & 0xf] if (word & 0xf) < len(STATES) else f"state {word & 0xf}",
            "cause": CAUSES[cause] if cause < len(CAUSES) else f"cause {cause}",
            "ready": bool(word & (1 << 8)), "fail": bool(word & (1 << 9)),
            "prbs_lock": None if unknown & (1 << 10) else bool(word & (1 << 10)),
            "refused": None if unknown & REFUSED else bool(word & REFUSED),
            "fail_slicer": None if unknown & 0x7000 else f"{HALVES[slicer >> 2]}{slicer & 3}"}


def word_and_unknown(text):
    """Value of a simulator bit string, MSB first, with X and Z read as 0, and the mask of those bits."""
    value = int("".join("1" if bit == "1" else "0" for bit in text), 2)
    unknown = int("".join("0" if bit in "01" else "1" for bit in text), 2)
    return value, unknown


def figures_of(low, high):
    """Four 16-bit figures of a FIGURES page, each a count and a refused bit."""
    return [{"figure": part & 0x7fff, "refused": bool(part & 0x8000)}
            for word in (low, high) for part in (word & 0xffff, word >> 16)]


def decode_codes(words):
    """Codes from the CODES, LFEQ and both FIGURES pages, read as a dict of register name to word.

    The lfeq page of FIGURES is named LFEQ_FIGURES_LOW and LFEQ_FIGURES_HIGH.
    """
    tap = words["CODES_TAP"]
    levels = bytes_of(words["CODES_LEVEL"])
    return {"boost": tap & 0x3,
            "lfeq": (words["LFEQ"] >> 4) & 0x3,
            "tap": {"e": (tap >> 8) & 0x1f, "o": (tap >> 16) & 0x1f},
            "levels": {"e": {"up": levels[0], "down": levels[1]}, "o": {"up": levels[2], "down": levels[3]}},
            "thresholds": {half: [signed_byte(b) for b in bytes_of(words[f"CODES_THR_{half.upper()}"])]
                           for half in HALVES},
            "zero_codes": {half: [signed_byte(b) for b in bytes_of(words[f"CODES_ZERO_{half.upper()}"])]
                           for half in HALVES},
            "boost_figures": figures_of(words["FIGURES_LOW"], words["FIGURES_HIGH"]),
            "lfeq_figures": figures_of(words["LFEQ_FIGURES_LOW"], words["LFEQ_FIGURES_HIGH"])}


def inject_errors(dout_e, dout_o, count):
    """Flip the level LSB of the first count symbols of a cycle in stream order, one step of level each.

    Without precoding each flip is exactly one bit error after Gray decoding.
    """
    words = [dout_e, dout_o]
    for n in range(count):
        words[n % 2] ^= 1 << (3 * (n // 2) + 1)
    return words[0], words[1]


# COCOTB SIDE

class Driver:
    """Runs rx_logic against the symbol-level lane, one clk156 cycle at a time."""

    def __init__(self, dut, lane, trace_every=16):
        self.dut = dut
        self.lane = lane
        self.cycles = 0
        self.trace_every = trace_every
        self.trace = []
        self.injections = []        # symbols to flip in each coming cycle
        # The output register that drives every lane code, read once a cycle for speed
        self.lane_codes = dut.lane_codes

    def codes(self):
        try:
            word = int(self.lane_codes.value)
        except ValueError as exc:
            raise UnknownOutput(f"rx_logic drives an unknown lane code at cycle {self.cycles}") from exc
        thresholds = [signed_byte(word >> (8 * index)) for index in range(8)]
        return Codes(word >> 79 & 1, word >> 77 & 0x3, word >> 80 & 0x3,
                     {"e": word >> 69 & 0x1f, "o": word >> 64 & 0x1f}, {"e": thresholds[4:], "o": thresholds[:4]})

    async def cycle(self):
        await FallingEdge(self.dut.clk156)
        codes = self.codes()
        dout_e, dout_o, unknown_e, unknown_o = self.lane.step(codes)
        if self.injections:
            dout_e, dout_o = inject_errors(dout_e, dout_o, self.injections.pop(0))
        for handle, word, unknown in ((self.dut.dout_e, dout_e, unknown_e), (self.dut.dout_o, dout_o, unknown_o)):
            if unknown:
                handle.value = LogicArray("".join("X" if unknown >> bit & 1 else str(word >> bit & 1)
                                                  for bit in range(11, -1, -1)))
            else:
                handle.value = word
        self.cycles += 1
        if self.cycles % self.trace_every == 0:
            self.trace.append([self.cycles, codes.cal, codes.boost, codes.lfeq, codes.tap["e"], codes.tap["o"]]
                              + codes.thresholds["e"] + codes.thresholds["o"])

    async def write(self, name, value):
        self.dut.reg_addr.value = REGISTERS[name]
        self.dut.reg_wdata.value = value
        self.dut.reg_write.value = 1
        await self.cycle()
        self.dut.reg_write.value = 0
        self.dut.reg_addr.value = REGISTERS["STATUS"]

    async def read(self, name):
        value, unknown = await self.read_with_unknown(name)
        if unknown:
            raise UnknownOutput(f"{name} reads unknown bits {unknown:#010x} at cycle {self.cycles}")
        return value

    async def read_with_unknown(self, name):
        self.dut.reg_addr.value = REGISTERS[name]
        await self.cycle()
        word = word_and_unknown(str(self.dut.reg_rdata.value))
        self.dut.reg_addr.value = REGISTERS["STATUS"]
        return word

    async def until_done(self, limit):
        """Run until the sequencer is ready or has failed, polling STATUS, at most limit cycles."""
        first = self.cycles
        self.dut.reg_addr.value = REGISTERS["STATUS"]
        await self.cycle()
        while self.cycles - first < limit:
            await self.cycle()
            if self.cycles % 8 == 0:
                word, unknown = word_and_unknown(str(self.dut.reg_rdata.value))
                if unknown & 0xf:
                    raise UnknownOutput(f"STATUS state is unknown at cycle {self.cycles}")
                if word & 0xf in (READY, FAIL):
                    break
        status = decode_status(*await self.read_with_unknown("STATUS"))
        status["cycles"] = self.cycles - first
        status["completed"] = status["state"] in ("ready", "fail")
        return status

    async def read_codes(self):
        names = ["CODES_TAP", "CODES_LEVEL", "CODES_THR_E", "CODES_THR_O", "CODES_ZERO_E", "CODES_ZERO_O",
                 "FIGURES_LOW", "FIGURES_HIGH", "LFEQ"]
        words = {}
        for name in names:
            words[name] = await self.read(name)

        # The override bits are written back unchanged, so the page turn leaves the lane as it is
        control = words["LFEQ"] & 0x7
        await self.write("LFEQ", control | LFEQ_PAGE)
        for name in ("FIGURES_LOW", "FIGURES_HIGH"):
            words[f"LFEQ_{name}"] = await self.read(name)
        await self.write("LFEQ", control)
        return decode_codes(words)

    async def status(self):
        """STATUS, ERRORS and PRECODE; ERRORS reads None while the checker holds unknown data."""
        status = decode_status(*await self.read_with_unknown("STATUS"))
        errors, unknown = await self.read_with_unknown("ERRORS")
        status["errors"] = None if unknown else errors
        status["precode"] = await self.read("PRECODE")
        status["cycle"] = self.cycles
        return status


async def reset(dut, clock_ps=CLOCK_PS):
    cocotb.start_soon(Clock(dut.clk156, clock_ps, unit="ps", impl="gpi").start())
    dut.rst_n.value = 0
    dut.reg_write.value = 0
    dut.reg_addr.value = REGISTERS["STATUS"]
    dut.reg_wdata.value = 0
    dut.dout_e.value = 0
    dut.dout_o.value = 0
    for _ in range(3):
        await FallingEdge(dut.clk156)
    dut.rst_n.value = 1
    for _ in range(3):
        await FallingEdge(dut.clk156)


async def run_steps(driver, steps, record):
    """Carry out a job's steps, keeping what they record by name in record."""
    lane = driver.lane
    for step in steps:
        if "write" in step:
            await driver.write(step["write"], step["value"])
        elif "read" in step:
            record[step["as"]] = await driver.read(step["read"])
        elif "reads" in step:
            record[step["as"]] = [await driver.read(step["reads"]) for _ in range(step["count"])]
        elif "inject" in step:
            driver.injections.extend(step["inject"])
        elif "deposit" in step:
            handle = driver.dut
            for name in step["deposit"].split("."):
                handle = getattr(handle, name)
            handle.value = step["value"]
        elif "start" in step:
            await driver.write("CTRL", START)
        elif "until" in step:
            record[step["as"]] = await driver.until_done(step["limit"])
        elif "run" in step:
            for _ in range(step["run"]):
                await driver.cycle()
        elif "tx_precoding" in step:
            lane.transmitter.set_precoding(step["tx_precoding"], step.get("state"))
        elif "codes" in step:
            record[step["codes"]] = await driver.read_codes()
        elif "status" in step:
            record[step["status"]] = await driver.status()
        else:
            raise SimulationError(f"unknown job step {step}")


@cocotb.test()
async def run_job(dut):
    job_path = Path(os.environ["LATREL_JOB"])
    job = json.loads(job_path.read_text())
    result = {"complete": False}
    record = {}
    driver = None
    began = time.process_time()
    try:
        parameters = load_parameters(job["parameters"])
        lane = SymbolLane(parameters, seed=job["seed"], precoding=job["precoding"],
                          precoder_state=job.get("precoder_state"), start_symbol=job.get("start_symbol"),
                          pattern=job.get("pattern", "prbs7"), faults=job.get("faults"))
        result["precoder_state"] = lane.transmitter.state
        result["start_symbol"] = lane.transmitter.start_symbol
        await reset(dut, job.get("clock_ps", CLOCK_PS))
        driver = Driver(dut, lane, job.get("trace_every", 16))
        result["boost_reset"] = (await driver.read("BOOST") >> 1) & 0x3
        result["lfeq_reset"] = (await driver.read("LFEQ") >> 1) & 0x3
        await run_steps(driver, job["steps"], record)
        result["complete"] = True
    except UnknownOutput as exc:
        result["unknown_output"] = str(exc)
        result["complete"] = True
    except (SimulationError, ValueError) as exc:
        result["error"] = str(exc)
    result["record"] = record
    if driver is not None:
        result["cycles"] = driver.cycles
        result["trace"] = driver.trace
    result["cpu_s"] = time.process_time() - began
    Path(job["result"]).write_text(json.dumps(result))
    if not result["complete"]:
        raise SimulationError(result["error"])


@cocotb.test()
async def reset_outputs(dut):
    """Hold reset with every data input unknown, then count output bits that are X or Z after it."""
    job = json.loads(Path(os.environ["LATREL_JOB"]).read_text())
    cocotb.start_soon(Clock(dut.clk156, CLOCK_PS, unit="ps").start())
    dut.rst_n.value = 0
    dut.reg_write.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = LogicArray("X" * 32)
    dut.dout_e.value = LogicArray("X" * 12)
    dut.dout_o.value = LogicArray("X" * 12)

    unknown = set()
    samples = 0

    def look():
        nonlocal samples
        samples += 1
        for name in OUTPUT_PORTS:
            text = str(getattr(dut, name).value)
            for position, character in enumerate(text):
                if character not in "01":
                    unknown.add(f"{name}[{len(text) - 1 - position}]")

    await FallingEdge(dut.clk156)
    for _ in range(4):
        await FallingEdge(dut.clk156)
        look()
    dut.rst_n.value = 1
    for _ in range(job.get("cycles_after", 64)):
        await FallingEdge(dut.clk156)
        look()
    Path(job["result"]).write_text(json.dumps({"complete": True, "unknown": sorted(unknown),
                                               "samples": samples}))


# LAUNCHER

def build(folder):
    """Compile rx_logic for Icarus in folder/sim_build and return the cocotb runner."""
    from cocotb_tools.runner import get_runner

    folder = Path(folder)
    sources = [ROOT / "rtl" / name for name in SOURCES]
    for source in sources:
        if not source.is_file():
            raise SimulationError(f"missing RTL source {source}")
    runner = get_runner("icarus")
    # A build that is up to date is reused, which the runner reports as a warning
    logging.getLogger(type(runner).__qualname__).setLevel(logging.ERROR)
    try:
        runner.build(sources=sources, hdl_toplevel=TOP, build_dir=folder / "sim_build",
                     timescale=("1ns", "1ps"), log_file=folder / "build.log")
    except Exception as exc:       # the runner raises its own types for a failed compile
        raise SimulationError(f"Icarus build failed, see {folder / 'build.log'}: {exc}") from exc
    return runner


def run(job, folder, testcase="run_job", name="bring_up"):
    """Run one job in Icarus under cocotb in folder and return its result dict.

    Files of the run are named after name, and every run in one folder shares one build.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    result_path = folder / f"{name}_result.json"
    if result_path.exists():
        result_path.unlink()
    job = dict(job, result=str(result_path))
    job_path = folder / f"{name}_job.json"
    job_path.write_text(json.dumps(job, indent=1))

    runner = build(folder)
    # The runner hands its own sys.path to the simulator's Python as PYTHONPATH.
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    environment = {"LATREL_JOB": str(job_path), "OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1",
                   "MKL_NUM_THREADS": "1", "NUMBA_NUM_THREADS": "1"}
    # The runner raises SystemExit when the cocotb test fails, so that is caught with the rest.
    failure = None
    try:
        runner.test(test_module="latrel.bringup", hdl_toplevel=TOP, testcase=testcase, seed=1,
                    build_dir=folder / "sim_build", test_dir=folder, extra_env=environment,
                    results_xml=str(folder / f"{name}_results.xml"), log_file=folder / f"{name}.log")
    except (Exception, SystemExit) as exc:
        failure = exc
    log = folder / f"{name}.log"
    if not result_path.is_file():
        raise SimulationError(f"the simulation left no result ({failure or 'no error raised'}), see {log}")
    result = json.loads(result_path.read_text())
    if not result.get("complete"):
        raise SimulationError(f"the simulation stopped: {result.get('error', 'no reason given')}, see {log}")
    if failure is not None:
        raise SimulationError(f"the cocotb test failed ({failure}), see {log}")
    return result


def clock_period_ps(unit_interval):
    """clk156 period of a lane, eight UIs, in whole picoseconds as the Icarus timescale needs."""
    period = 1e12 * SYMBOLS_PER_CYCLE * unit_interval
    if not (math.isfinite(period) and period > 0) or abs(period - round(period)) > 1e-6:
        raise ValueError(f"a UI of {unit_interval!r} s gives no whole clk156 period in picoseconds")
    return int(round(period))


def bring_up_steps(precode=True, boost_override=None):
    """Register steps of a bring-up; a boost_override setting is written to BOOST with its override bit first."""
    held = []
    if boost_override is not None:
        if isinstance(boost_override, bool) or not isinstance(boost_override, int) or boost_override not in range(4):
            raise ValueError(f"the boost override is a setting from 0 to 3, got {boost_override!r}")
        held = [{"write": "BOOST", "value": 1 | boost_override << 1}]
    return held + [{"write": "PRECODE", "value": PRECODE_TX | PRECODE_DECODE if precode else 0},
            {"start": True},
            {"until": "done", "limit": BRING_UP_LIMIT, "as": "bring_up"},
            {"codes": "codes"},
            {"status": "at_ready"},
            {"run": SETTLED_RUN},
            {"status": "settled"}]


def bring_up(params_path, folder, seed=1, precode=True, boost_override=None):
    """Bring rx_logic up on the symbol-level lane of a parameter file and return what it chose.

    With boost_override the BOOST register holds that setting through the bring-up, as the dominant-tap
    mode runs it.
    """
    params_path = Path(params_path).resolve()
    parameters = load_parameters(params_path)
    job = {"parameters": str(params_path), "seed": seed, "precoding": bool(precode),
           "steps": bring_up_steps(precode, boost_override),
           "clock_ps": clock_period_ps(parameters["unit_interval_s"])}
    result = run(job, folder)
    check_resets(result, parameters)
    return summary(result)


def check_resets(result, parameters):
    """The logic's reset boost and lfeq must be the ones the parameters were made for."""
    for name in ("boost", "lfeq"):
        if result.get(f"{name}_reset") != parameters[f"{name}_reset"]:
            raise ValueError(f"rx_logic resets {name} to {result.get(f'{name}_reset')}, the parameters say "
                             f"{parameters[f'{name}_reset']}")


def summary(result):
    if "unknown_output" in result:
        return {"ready": False, "fail_cause": result["unknown_output"], "state": "unknown output",
                "boost": None, "lfeq": None, "tap": None, "thresholds": None, "zero_codes": None,
                "cycles": result.get("cycles"), "cpu_s": result["cpu_s"], "trace": result.get("trace", [])}
    record = result["record"]
    status = record["bring_up"]
    codes = record["codes"]
    errors = [record[name]["errors"] for name in ("at_ready", "settled")]
    return {"ready": status["state"] == "ready",
            "fail_cause": status["cause"] if status["state"] == "fail" else
            (None if status["state"] == "ready" else f"stopped in {status['state']}"),
            "state": status["state"],
            "boost": codes["boost"],
            "lfeq": codes["lfeq"],
            "tap": codes["tap"],
            "thresholds": codes["thresholds"],
            "zero_codes": codes["zero_codes"],
            "levels": codes["levels"],
            "boost_figures": codes["boost_figures"],
            "lfeq_figures": codes["lfeq_figures"],
            "cycles": status["cycles"],
            "prbs_lock": record["settled"]["prbs_lock"],
            "errors_after_lock": None if None in errors else errors[1] - errors[0],
            "settled_cycles": SETTLED_RUN,
            "precoder_state": result["precoder_state"],
            "start_symbol": result["start_symbol"],
            "cpu_s": result["cpu_s"],
            "trace": result["trace"]}
