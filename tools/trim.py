#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# trim.py  Production trim code from two VDD pin readings
#-------------------------------------------------------------------------------
import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import trim as law  # noqa: E402


def read_current_ma(text):
    """A current in mA; anything but one positive finite number fails."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ValueError(f"current {text!r} is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"current {text!r} is not a positive finite number")
    return value


def read_code(text):
    """A trim code as the tester sets it: a whole number 0..15."""
    if not (isinstance(text, str) and text.strip().isdigit()):
        raise ValueError(f"code {text!r} is not a whole number")
    code = int(text)
    if not 0 <= code < law.N_CODES:
        raise ValueError(f"code {code} is not 0..{law.N_CODES - 1}")
    return code


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Pick the LNA bias trim code from the VDD pin current at 27 C, VDD 1.2 V and VDDH 3.3 V, in RX "
                    "(RX_SEL = 1), with IREF from its own source and no DC load on LNA_OUT. "
                    "First call: the pin current at the mid code (TRIM3..0 = 1000); it prints read_code. "
                    "Second call: the same current, read_code and the pin current at read_code; it prints code. "
                    "Both calls take the current into the IREF pin.")
    parser.add_argument("readings", nargs="+", metavar="READING",
                        help="MID_MA, or MID_MA READ_CODE READ_MA (VDD pin currents in mA)")
    parser.add_argument("--iref-ua", required=True, help="current into the IREF pin during the readings, uA")
    parser.add_argument("--target-ma", default=str(law.TARGET_A * 1e3), help="LNA current wanted, mA")
    args = parser.parse_args(argv)

    try:
        if len(args.readings) not in (1, 3):
            raise ValueError(f"{len(args.readings)} readings given: MID_MA, or MID_MA READ_CODE READ_MA")
        iref = read_current_ma(args.iref_ua) * 1e-6
        i_mid = law.lna_from_pin(read_current_ma(args.readings[0]) * 1e-3, law.MID_CODE, iref)
        target = law.aimed_target(read_current_ma(args.target_ma) * 1e-3)
        first = law.code_from_mid_current(i_mid, target)

        # first reading: the code to read next
        if len(args.readings) == 1:
            print(f"read_code = {first}")
            print(f"target_ma = {target * 1e3:.4f}")
            return 0

        # second reading: the nearer of that code and its neighbours
        code_read = read_code(args.readings[1])
        if code_read != first:
            raise ValueError(f"the second reading is at code {code_read}, but this mid-code current asks for "
                             f"code {first}")
        i_read = law.lna_from_pin(read_current_ma(args.readings[2]) * 1e-3, code_read, iref)
        code = law.nearest_code(i_mid, first, i_read, target)
        slope = law.unit_slope(i_mid, first, i_read)
        reach = law.in_reach(i_mid, first, i_read, target)
    except ValueError as e:
        print(f"trim: {e}", file=sys.stderr)
        return 2

    lna = i_read + slope * (law.units(code) - law.units(first))
    print(f"code = {code}")
    print(f"read_code = {first}")
    print(f"expected_ma = {(lna + law.bias_current(code, iref)) * 1e3:.4f}")
    print(f"lna_ma = {lna * 1e3:.4f}")
    print(f"step_ma = {slope * law.BIT_UNITS[0] * 1e3:.5f}")
    print(f"target_ma = {target * 1e3:.4f}")
    print(f"in_reach = {int(reach)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
