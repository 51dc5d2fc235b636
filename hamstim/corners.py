"""Corner headers for decks run outside signoff, read from the locked corner table."""

import argparse
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "hamstim.limits.toml"
CONFIG = ROOT / "signoff" / "hamstim.toml"


def corners():
    table = tomllib.loads(LIMITS.read_text())
    return {entry["name"]: entry for entry in table["corner"]}


# runs outside CI only: each takes a corner and moves supply, temperature or passives to the other extreme
CROSSINGS = {
    "slow_cold_3v6": ("slow_cold", {"vdd": 3.6}),
    "fast_hot_3v0": ("fast_hot", {"vdd": 3.0}),
    "slow_cold_bcs": ("slow_cold", {"passives": "bcs"}),
    "fast_hot_wcs": ("fast_hot", {"passives": "wcs"}),
}


def crossing(name, seed=None):
    corner, moves = CROSSINGS[name]
    return header(corner, seed, vdd=moves.get("vdd"), passives=moves.get("passives"))


def header(name, seed=None, vdd=None, temp=None, passives=None):
    corner = dict(corners()[name])
    if passives:
        corner.update(res=passives, cap=passives, hbt=passives)
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    end = "_mismatch" if seed else ""
    process = corner["process"]
    sections = [
        ("cornerMOSlv.lib", f"mos_{process}{end}"),
        ("cornerMOShv.lib", f"mos_{process}{end}"),
        ("cornerRES.lib", f"res_{corner.get('res', 'typ')}{end}"),
        ("cornerCAP.lib", f"cap_{corner.get('cap', 'typ')}{end}"),
        ("cornerHBT.lib", f"hbt_{corner.get('hbt', 'typ')}{end}"),
        ("cornerDIO.lib", f"dio_{process if process in ('ss', 'ff') else 'tt'}"),
    ]
    lines = [f".lib {folder / file} {section}" for file, section in sections]
    lines.append(f".include {folder / 'sg13g2_bondpad.lib'}")
    options = tomllib.loads(CONFIG.read_text()).get("spice", {}).get("options", "")
    lines.append(f".option seed={seed or 1} {options}".rstrip())
    lines.append(f".temp {corner['temp'] if temp is None else temp}")
    lines.append(f".param vdd={corner['vdd'] if vdd is None else vdd}")
    lines += [f".param {key}={value}" for key, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="print the model header of one corner")
    parser.add_argument("corner")
    parser.add_argument("--seed", type=int)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    args = parser.parse_args(argv)
    if args.corner in CROSSINGS:
        sys.stdout.write(crossing(args.corner, args.seed))
        return
    if args.corner not in corners():
        parser.error(f"unknown corner {args.corner}; known: {', '.join(list(corners()) + list(CROSSINGS))}")
    sys.stdout.write(header(args.corner, args.seed, args.vdd, args.temp))


if __name__ == "__main__":
    main()
