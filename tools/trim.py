#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# trim.py  Production trim code from one mid-code current
#-------------------------------------------------------------------------------
import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import trim as law  # noqa: E402


def read_current_ma(text):
    """The tester's reading in mA; anything but one positive finite number fails."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ValueError(f"current {text!r} is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"current {text!r} is not a positive finite number")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="Pick the LNA bias trim code from the LNA supply current "
                                     "measured at the mid code (TRIM3..0 = 1000), 27 C, VDD 1.2 V.")
    parser.add_argument("current_ma", help="measured LNA supply current at the mid code, mA")
    parser.add_argument("--target-ma", default=str(law.TARGET_A * 1e3), help="LNA current wanted, mA")
    args = parser.parse_args(argv)

    try:
        i_mid = read_current_ma(args.current_ma) * 1e-3
        target = read_current_ma(args.target_ma) * 1e-3
    except ValueError as e:
        print(f"trim: {e}", file=sys.stderr)
        return 2

    code = law.code_from_mid_current(i_mid, target)
    low, high = law.trim_range()
    expected = i_mid * law.relative_current(code)
    print(f"code = {code}")
    print(f"expected_ma = {expected * 1e3:.4f}")
    print(f"trim: {i_mid * 1e3:.4f} mA at code {law.MID_CODE} gives code {code}, with the model's step of "
          f"{law.step_fraction() * 100:.2f} % of the mid-code current (reach {low * 100:+.1f} % to {high * 100:+.1f} %)")
    if not -0.5 <= law.ideal_units(i_mid, target) <= law.N_CODES - 0.5:
        print("trim: the target lies outside the trim's reach; the end code is the nearest")
    return 0


if __name__ == "__main__":
    sys.exit(main())
