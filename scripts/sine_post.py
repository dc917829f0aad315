"""sine_fast post-processing: SNDR of the thermometer record."""

import argparse
import os
import re
from pathlib import Path

import phasmid_meas as meas


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--skip", type=int, default=32, help="clock cycles left out at the start")
    parser.add_argument("--cycles", type=int, default=1024, help="clock cycles in the spectrum")
    parser.add_argument("--bin", type=int, default=5, help="signal bin")
    parser.add_argument("--record", default="thermo.txt")
    options = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    print(f"reading {folder / options.record}", flush=True)
    try:
        y = meas.thermometer_output(folder / options.record, vdd, options.cycles, options.skip)
        result = meas.sndr(y, options.bin, options.cycles // 64)
    except meas.RecordError as error:
        meas.fail(str(error))
    meas.say("sndr_db", result["sndr_db"])
    meas.say("snr_db", result["snr_db"])
    meas.say("thd_db", result["thd_db"])
    meas.say("mean_code", float(y.mean()))

    # CPU seconds per modulator cycle, from ngspice's own account in the run's log
    log = folder / "run.log"
    found = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log.read_text(errors="replace")) if log.exists() else []
    if found:
        meas.say("cpu_s_per_cycle", float(found[-1]) / (options.skip + options.cycles))
    else:
        print("note: run.log gives no analysis time, so no seconds per cycle", flush=True)


if __name__ == "__main__":
    main()
