"""Drift bench: bank codes found on the model at 27 C, tap INL of the extracted line at 57 C."""

import os
import time

import numpy as np

from sectick import line, linearity, model_bench, spice

HOT = 57.0


def main():
    env = spice.environment()
    started = time.time()
    if abs(env["temp"] - 27) > 0.5:
        raise spice.SimulationError(f"the codes are found at 27 C, not {env['temp']} C")

    found = model_bench.calibrate(env, int(os.environ.get("SIGNOFF_SEED", "1") or 1))
    bank_codes, passes = found["codes"], found["passes"]
    stop = found["stop"] + model_bench.LATE_MARGIN
    cold = line.copy_arrivals(env, env["dir"] / "cold", [bank_codes], stop=stop)[0] * 1e12
    hot = line.copy_arrivals(env, env["dir"] / "hot", [bank_codes], temp=HOT, stop=stop)[0] * 1e12

    print(f"tap_inl_lsb = {np.max(np.abs(linearity.tap_inl(hot))):.4f}")
    print(f"tap_inl_cold_lsb = {np.max(np.abs(linearity.tap_inl(cold))):.4f}")
    print(f"span_hot_ps = {hot[7] - hot[0]:.2f}")
    print(f"span_cold_ps = {cold[7] - cold[0]:.2f}")
    print(f"calibration_passes = {passes}")
    for bank, code in enumerate(bank_codes, 1):
        print(f"bank{bank}_code = {code}")
    print(f"bench_minutes = {(time.time() - started) / 60:.2f}")
    return 0


if __name__ == "__main__":
    spice.command_main(main, "drift bench")
