#!/usr/bin/env python3
"""Tester's trim procedure on the model at the sign-off's corner."""
import argparse
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

from tables import MeasureError  # noqa: E402
from decks import committed_code, cpu_seconds, record_code, sign_off_environment, supply  # noqa: E402
import model  # noqa: E402
import model_params  # noqa: E402
import trim_procedure  # noqa: E402

PARTS = ("gain", "thresholds")

# The noise budget's total, 120 uV rms input-referred, with a fixed seed
NOISE_RMS = 120e-6
NOISE_SEED = 1


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", metavar="LOG", help="write the code found in LOG into spice/trim_code.spice")
    args = parser.parse_args(argv)
    if args.record:
        try:
            record_code(args.record, "code_found", "the tester's procedure on the model at tt (make trim)")
        except (MeasureError, OSError) as error:
            print(f"trim: {error}", file=sys.stderr)
            return 1
        return 0

    try:
        header, netlist, folder = sign_off_environment()
        committed = committed_code()

        # measure gains, trim step and thresholds on the sign-off's netlist
        planned = model_params.runs(PARTS, header, netlist, folder / "blocks", committed)
        # Run two decks at a time to shorten the cf_short_trim fault run, which waits on this bench
        done = model_params.execute(planned, workers=2)
        params, notes = model_params.parameters(done, PARTS, model_params.corner_vref(header), committed)
        params["noise_rms"] = NOISE_RMS
        notes.append(f"noise_rms set to the noise budget's {NOISE_RMS * 1e6:.0f} uV rms")
        model.write_params(folder / "trim.params", params, notes)
        supply_v = supply(done[f"gain_{committed:02d}"].log, "the gain deck")
        for key in ("gain_first", "dac_gain_first", "gain_recirculating", "dac_gain_recirculating", "trim_step_down", "trim_step_up",
                    "threshold_top", "threshold_bottom"):
            print(f"trim: model {key} {params[key]:.7g}", flush=True)

        # run the tester's procedure on the model
        device = trim_procedure.model_device(params, NOISE_SEED, folder / "ramps")
        found = trim_procedure.find(device, params["vref"], log=lambda line: print(line, flush=True))
    except (MeasureError, OSError, subprocess.TimeoutExpired) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    print(f"code_found = {found.code}")
    print(f"code_delta = {abs(found.code - committed)}")
    print(f"spike_low_lsb = {found.spikes[0]:.4f}")
    print(f"spike_high_lsb = {found.spikes[1]:.4f}")
    print(f"null_in_range = {int(found.in_range)}")
    print(f"conversions = {found.conversions}")
    print(f"supply_v = {supply_v:.4f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
