#!/usr/bin/env python3
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from latrel.flow_reports import (ReportError, antenna_count, applied_derate_pct, flow_metric,  # noqa: E402
                                 liberty_cell_area, route_drc_count, unconstrained_endpoints, worst_slack,
                                 yosys_areas)

FLOW = ROOT / "flow"
CELL_LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
TYPICAL = "sky130_fd_sc_hd__tt_025C_1v80.lib"
NAND2 = "sky130_fd_sc_hd__nand2_1"


class BenchError(RuntimeError):
    pass


def run(command, log, env, cwd):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if result.returncode != 0:
        tail = [line for line in Path(log).read_text(errors="replace").splitlines() if line.strip()][-1:]
        raise BenchError(f"{command[0]} exited with {result.returncode} ({log}): {' '.join(tail)}")


def need(path):
    if not path.is_file():
        raise BenchError(f"missing {path}")
    return path


def read(path):
    return need(path).read_text(errors="replace")


# ORFS FLOW

def route_rx_logic(work, env):
    make = ["make", "-f", str(Path(env["FLOW_HOME"]) / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
            f"WORK_HOME={work}", "FLOW_VARIANT=base"]
    run(make + ["grt"], work / "make.log", env, work)

    # Detailed routing takes every core. signoff starts this bench after the lanes, so it runs nearly
    # alone, and on two cores the router was half of the whole CI run's length.
    run(make + [f"NUM_CORES={os.cpu_count() or 1}", "finish"], work / "make_route.log", env, work)
    variant = "sky130hd/rx_logic/base"
    return {kind: work / kind / variant for kind in ("results", "reports", "logs")}


def time_corner(corner, folders, folder, env):
    log = folder / f"sta_{corner}.log"
    corner_env = dict(env, LATREL_ODB=str(folders["results"] / "6_final.odb"),
                      LATREL_SPEF=str(folders["results"] / "6_final.spef"),
                      LATREL_LIBERTY=str(CELL_LIBRARY / CORNERS[corner]),
                      LATREL_SDC=str(FLOW / "constraint.sdc"), LATREL_REPORT=str(folder / f"sta_{corner}"))
    for needed in ("LATREL_ODB", "LATREL_SPEF", "LATREL_LIBERTY"):
        need(Path(corner_env[needed]))
    (folder / f"sta_{corner}.sdc").unlink(missing_ok=True)
    run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "sta.tcl")], log, corner_env, folder)
    text = read(log)
    return {"setup": worst_slack(text, "setup"), "hold": worst_slack(text, "hold"),
            "derate": applied_derate_pct(read(folder / f"sta_{corner}.sdc")),
            "unconstrained": unconstrained_endpoints(text)}


# DECODER GATE COUNT

def decoder_areas(folder, env):
    liberty = CELL_LIBRARY / TYPICAL
    script = folder / "decoder.ys"
    script.write_text("\n".join([
        f"read_slang {ROOT / 'rtl' / 'rx_decoder.sv'} --top rx_decoder",
        "synth -top rx_decoder -flatten",
        f"dfflibmap -liberty {liberty}",
        f"abc -liberty {liberty}",
        "opt_clean",
        f"stat -liberty {liberty}", ""]))
    log = folder / "decoder_yosys.log"
    run(["yosys", "-q", "-l", str(log), str(script)], folder / "decoder_yosys.out", env, folder)
    total, sequential = yosys_areas(read(log))
    return total, sequential, liberty_cell_area(read(liberty), NAND2)


def main():
    start = time.monotonic()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    env = dict(os.environ, TMPDIR="/tmp", FLOW_HOME=os.environ.get("FLOW_HOME", "/opt/orfs/flow"))

    try:
        total, sequential, nand2 = decoder_areas(folder, env)
        folders = route_rx_logic(work, env)
        corners = {corner: time_corner(corner, folders, folder, env) for corner in CORNERS}
        route_log = read(folders["logs"] / "5_2_route.log")
        drc = route_drc_count(route_log, read(folders["reports"] / "5_route_drc.rpt"))
        antennas = antenna_count(route_log)
        metrics = read(folders["logs"] / "6_report.json")
        cells = flow_metric(metrics, "finish__design__instance__count__stdcell")
        core_area = flow_metric(metrics, "finish__design__core__area")
    except (BenchError, ReportError, OSError) as exc:
        sys.exit(f"flow: {exc}")

    print("Routed parasitics: the flow's 6_final.spef (OpenRCX), read at each corner with that corner's Liberty alone.")
    print("route_violations sums the detailed router's final DRC violations and check_antennas' net and pin violations.")
    for corner, figures in corners.items():
        print(f"setup_slack_{corner}_ns = {figures['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures['hold']:.4f}")
    for corner, figures in corners.items():
        print(f"unconstrained_endpoints_{corner} = {figures['unconstrained']}")
    print(f"derate_pct = {min(figures['derate'] for figures in corners.values()):.2f}")
    print(f"route_drc_violations = {drc}")
    print(f"antenna_violations = {antennas}")
    print(f"route_violations = {drc + antennas}")
    print(f"cell_count = {cells:.0f}")
    print(f"core_area_um2 = {core_area:.1f}")
    print(f"decoder_nand2_eq = {total / nand2:.1f}")
    print(f"decoder_logic_nand2_eq = {(total - sequential) / nand2:.1f}")

    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"flow_wall_s = {time.monotonic() - start:.0f}")
    print(f"flow_cpu_s = {sum(u.ru_utime + u.ru_stime for u in usage):.0f}")


if __name__ == "__main__":
    main()
