"""Production trim on the core: codes 0 and 31 simulated, the model fitted, the nearest code picked and verified."""

import concurrent.futures
import os
import sys
from pathlib import Path

from . import corerun, figures, trim


def frequency(code, folder, header, netlist):
    return corerun.core(code, folder, header, netlist)["fosc_ghz"] * 1e9


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        params = trim.load_typical()
        with concurrent.futures.ThreadPoolExecutor(min(2, corerun.parallel_runs())) as pool:
            top, bottom = pool.map(lambda code: frequency(code, folder, header, netlist), (0, trim.CODES))
        fitted = trim.fit(top, bottom, params)
        code = trim.pick(fitted, params)
        picked = frequency(code, folder, header, netlist)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"error: trim: {error}", file=sys.stderr)
        return 2
    figures.report({"f_code0_ghz": top / 1e9, "f_code31_ghz": bottom / 1e9, "offset_ff": fitted[0] * 1e15, "scale": fitted[1],
                    "code": code, "f_trimmed_ghz": picked / 1e9, "predicted_ghz": trim.predict(code, fitted, params) / 1e9,
                    "err_mhz": abs(picked - trim.TARGET) / 1e6})
    return 0


if __name__ == "__main__":
    sys.exit(main())
