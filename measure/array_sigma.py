#!/usr/bin/env python3
# Unit and reference sigma from the array_sigma samples

import pathlib
import re
import sys

import numpy as np

UNITS = 15


def main(argv):
    folder = pathlib.Path(argv[1] if len(argv) > 1 else
                          "build/signoff/array_sigma.sim.array_sigma/spec/array_sigma")
    spreads, ratios = [], []
    for log in sorted(folder.glob("*/run.log")):
        text = log.read_text()
        spread = re.search(r"^unit_spread_pct\s*=\s*(\S+)", text, re.M)
        ratio = re.search(r"^ref_to_units\s*=\s*(\S+)", text, re.M)
        if not spread or not ratio:
            print(f"array_sigma: error: {log} has no figures", file=sys.stderr)
            return 1
        spreads.append(float(spread.group(1)))
        ratios.append(float(ratio.group(1)))
    if len(spreads) < 3:
        print(f"array_sigma: error: {len(spreads)} samples under {folder}", file=sys.stderr)
        return 1

    # Take the units' own spread out of the reference's ratio to their mean
    unit_sigma = float(np.sqrt(np.mean(np.square(spreads))))
    ratio_sigma = 100 * float(np.std(ratios, ddof=1))
    reference_sigma = float(np.sqrt(max(ratio_sigma ** 2 - unit_sigma ** 2 / UNITS, 0.0)))
    print(f"array_sigma: {len(spreads)} samples")
    print(f"unit_sigma_pct = {unit_sigma:.3f}")
    print(f"ref_ratio_sigma_pct = {ratio_sigma:.3f}")
    print(f"reference_sigma_pct = {reference_sigma:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
