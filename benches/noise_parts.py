#!/usr/bin/env python3
"""List the largest contributors to the integrated output noise.

Reads the ASCII rawfile of ngspice's integrated noise plot (noise_parts.raw)
and prints each device's share of the output noise power, largest first.
Each device's power is the sum of its mechanisms (flicker, thermal, ...).
"""

import argparse
import os
import sys
from pathlib import Path

PREFIX = "onoise_total_"


class RawError(Exception):
    pass


def read_raw(path):
    path = Path(path)
    if not path.is_file():
        raise RawError(f"no noise rawfile {path}")
    lines = path.read_text().splitlines()
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise RawError(f"{path}: not an ASCII rawfile") from None
    names = []
    for line in lines[start:start + count]:
        fields = line.strip().split("\t")
        if len(fields) != 3:
            raise RawError(f"{path}: bad variable line '{line}'")
        name = fields[1]
        if name.endswith(")") and "(" in name:
            name = name[name.index("(") + 1:-1]
        names.append(name)
    numbers = " ".join(lines[values_at:]).split()
    try:
        values = [float(v.split(",")[0]) for v in numbers[1:count + 1]]
    except ValueError:
        raise RawError(f"{path}: a value is not a number") from None
    if len(values) != count:
        raise RawError(f"{path}: {len(values)} values for {count} variables")
    return dict(zip(names, values))


def device_shares(vectors):
    if "onoise_total" not in vectors or vectors["onoise_total"] <= 0:
        raise RawError("no onoise_total in the rawfile")
    total_power = vectors["onoise_total"] ** 2
    parts = {name[len(PREFIX):]: value for name, value in vectors.items()
             if name.startswith(PREFIX)}
    # the kit's compact models report a device line that disagrees with its
    # own mechanisms; the mechanisms add up to onoise_total, so they are used
    devices = {}
    for name, value in parts.items():
        owner = next((other for other in parts if other != name and name.startswith(other + "_")), None)
        if owner is not None:
            devices[owner] = devices.get(owner, 0.0) + value ** 2
    for name, value in parts.items():
        is_mechanism = any(other != name and name.startswith(other + "_") for other in parts)
        if not is_mechanism and name not in devices:
            devices[name] = value ** 2
    ranked = sorted(devices.items(), key=lambda item: item[1], reverse=True)
    return [(name, 100.0 * power / total_power) for name, power in ranked]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--top", type=int, default=8)
    args = parser.parse_args(argv)
    try:
        if not args.dir:
            raise RawError("no run folder: give --dir or set SIGNOFF_DIR")
        shares = device_shares(read_raw(Path(args.dir) / "noise_parts.raw"))
    except (RawError, OSError) as error:
        print(f"noise_parts: {error}", file=sys.stderr)
        return 1
    for name, share in shares[:args.top]:
        print(f"noise share {name}: {share:.1f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
