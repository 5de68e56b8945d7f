"""The core bench at one code: the core in its tank, loaded by the buffer and divider, released from
power-down and started by its noise seed (benches/core.sp). Its run is shared with the trim, model and
phase-noise benches of the same signoff run where they ask for the same corner, sample and code."""

import os
import sys
from pathlib import Path

from . import corerun, figures


def code_of(text):
    """The code that signoff passes: "16" from a row's list, "16.0" from `signoff sim --at code=16`."""
    value = float(text)
    if not value.is_integer() or not 0 <= value <= 31:
        raise ValueError(f"{text!r} is not a code from 0 to 31")
    return int(value)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        code = code_of(os.environ["SIGNOFF_CODE"])
        found = corerun.core(code, folder, header, netlist, ("vmax_dev_v", "idd_ma"))
    except KeyError as error:
        print(f"error: core: {error} is not set", file=sys.stderr)
        return 2
    except (RuntimeError, ValueError, OSError) as error:
        print(f"error: core: {error}", file=sys.stderr)
        return 2
    figures.report(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
