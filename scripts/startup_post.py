"""Start-up post-processing: error of the code averaged over cycles 33 to 96 after the ramp."""

import argparse
import os
from pathlib import Path

import numpy as np

import phasmid_meas as meas


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--after", type=float, required=True, help="end of the supply ramp, s")
    parser.add_argument("--input", type=float, required=True, help="DC input, V differential")
    parser.add_argument("--record", default="thermo.txt")
    options = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    print(f"reading {folder / options.record}", flush=True)
    try:
        time, clock, bits = meas.read_thermometer(folder / options.record, vdd)
        ramped = time >= options.after
        rises, codes = meas.codes_at_rises(time[ramped], clock[ramped], bits[ramped], vdd)
        if len(codes) < 96:
            raise meas.RecordError(f"{len(codes)} cycles after the ramp, 96 needed")
    except meas.RecordError as error:
        meas.fail(str(error))
    mean = float(np.mean(meas.code_to_output(codes[32:96])))
    meas.say("mean_v", mean)
    meas.say("error_pct", meas.percent_fs(mean - options.input))


if __name__ == "__main__":
    main()
