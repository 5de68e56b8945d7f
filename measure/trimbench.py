"""Production trim on the core: codes 0 and 31 simulated, the tank law fitted, the nearest code picked and verified."""

import os
import sys
from pathlib import Path

from . import corerun, trim


def frequency(code, folder, header, netlist):
    return corerun.core(code, folder, header, netlist)["fosc_ghz"] * 1e9


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        top, bottom = frequency(0, folder, header, netlist), frequency(trim.CODES, folder, header, netlist)
        shape = trim.load_shape()
        fitted = trim.fit(top, bottom)
        code = trim.pick(fitted, shape)
        picked = frequency(code, folder, header, netlist)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"error: trim: {error}", file=sys.stderr)
        return 2
    print(f"f_code0_ghz = {top / 1e9:.6g}")
    print(f"f_code31_ghz = {bottom / 1e9:.6g}")
    print(f"code = {code}")
    print(f"f_trimmed_ghz = {picked / 1e9:.6g}")
    print(f"predicted_ghz = {trim.predict(code, fitted, shape) / 1e9:.6g}")
    print(f"err_mhz = {abs(picked - trim.TARGET) / 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
