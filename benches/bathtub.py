#!/usr/bin/env python3
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from latrel.blocks import run_blocks                                # noqa: E402
from benches.lane import bring_up_rounds, environment, phase_round   # noqa: E402
from latrel.bathtub import error_scan, opening, scan_record          # noqa: E402
from latrel.model import LaneModel                                   # noqa: E402
from latrel.spice import SimulationError                             # noqa: E402

WIDTHS = {"width_1000ppm_ps": 1e-3, "width_1ppm_ps": 1e-6}     # phase span within each error ratio


def main():
    env = environment("bathtub bench")
    work = Path(env["dir"])

    # BLOCKS, MODEL AND BRING-UP
    blocks = run_blocks(env, work / "blocks", tap_step=False)
    model = LaneModel(blocks)
    rounds = bring_up_rounds(model, work / "bringup")
    result = rounds[-1]["result"]
    if result["ready"]:
        result, _, _ = phase_round(model, work / "bringup", *rounds[-1]["skews"])

    # Setting and skew pair as the model bench takes them for its error ratio figure
    if result["ready"]:
        setting = (result["boost"], result["lfeq"])
    else:
        print(f"bring-up failed: {result['fail_cause']}, scanning the model's best setting", file=sys.stderr)
        setting = model.setting_sweep()[1]
    worst = model.skew_sweep(setting).worst
    delay = model.least_estimate_phase(setting, worst.skew_a, worst.skew_b, worst.delay).delay

    # SCAN
    # The scan is centred where the lane samples, at the phase of the least estimate.
    scan = error_scan(model, setting, worst.skew_a, worst.skew_b, delay)
    bring_up = {key: result.get(key) for key in ("ready", "boost", "lfeq", "tap", "thresholds", "zero_codes", "levels")}
    bring_up["rounds"] = [{"skews_s": list(entry["skews"]), "boost": entry["result"]["boost"],
                           "lfeq": entry["result"]["lfeq"]} for entry in rounds]
    record = scan_record(env["corner"], setting, worst.skew_a, worst.skew_b, delay, model.blocks.unit_interval,
                         scan, extra={"bring_up": bring_up, "held_eye_delay_s": worst.delay, "held_eye_mv": worst.held_mv,
                                      "generated_by": f"benches/bathtub.py on the {env['corner']} block simulations"})
    (work / "bathtub.json").write_text(json.dumps(record, indent=1) + "\n")

    # FIGURES
    centre = int(np.argmin(np.abs(scan.offsets)))
    least = int(np.argmin(scan.error_ratio))
    print(f"bring_up_ready = {int(result['ready'])}")
    print(f"boost = {setting[0]}")
    print(f"lfeq = {setting[1]}")
    print(f"skew_a_ps = {1e12 * worst.skew_a:.0f}")
    print(f"skew_b_ps = {1e12 * worst.skew_b:.0f}")
    print(f"sampling_delay_ps = {1e12 * delay:.1f}")
    print(f"held_eye_delay_ps = {1e12 * worst.delay:.1f}")
    print(f"eye_held_mv = {worst.held_mv:.3f}")
    print(f"der_ppm = {1e6 * scan.error_ratio[centre]:.6g}")
    print(f"least_error_ppm = {1e6 * scan.error_ratio[least]:.6g}")
    print(f"least_error_offset_ps = {1e12 * scan.offsets[least]:.1f}")
    for name, target in WIDTHS.items():
        print(f"{name} = {1e12 * opening(scan.offsets, scan.error_ratio, target):.1f}")


if __name__ == "__main__":
    if sys.argv[1:]:
        raise SystemExit("usage: bathtub.py")
    try:
        main()
    except (SimulationError, ValueError) as exc:
        print(f"bathtub bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
