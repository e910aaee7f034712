# ==============================================================================
# leakage_temp.py : held array current against temperature
# ==============================================================================
# Run from the project root with PDK_ROOT set:
#   python3 -m holdfail.leakage_temp [--output runs/hold_leakage_temp.txt]
#
# The array's current is read where the clamp's two DC sweeps cross (the
# settled VSSA of section 3.3 of the architecture), so no transient has to
# settle, which takes up to a millisecond at 0 C. It leaves out the write paths,
# the replica column and the headers, which the leakage bench adds at ff 85 C.

import argparse
import os
import sys
import tomllib

from . import vret_sweep, vssa

TEMPS = (0, 25, 45, 65, 85)
VRET = 0.5


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m holdfail.leakage_temp")
    parser.add_argument("--output", default="runs/hold_leakage_temp.txt")
    parser.add_argument("--work", default="build/leakage_temp")
    args = parser.parse_args(argv)
    work = os.path.abspath(args.work)
    try:
        corners = vret_sweep.corners()
    except (OSError, tomllib.TOMLDecodeError, vret_sweep.SweepInputError) as error:
        print(f"leakage_temp: {error}", file=sys.stderr)
        return 2

    lines = ["# made by: python3 -m holdfail.leakage_temp (make leakage-temp)",
             f"# 256 held cells of cells/awahold_cell.spice at VRET {VRET} V on the settled array ground (intersection",
             "# of the cell and clamp DC sweeps), typical resistors and capacitors; write paths, replica and headers excluded",
             "corner  temp_c  vssa_mv  i_array_na  i_cell_na  note"]
    failed = 0
    for name, process, vdd in corners:
        for temp in TEMPS:
            folder = os.path.join(work, f"{name}_{temp}C")
            try:
                ground = vssa.level_at(process, temp, vdd, VRET, folder)
            except (vssa.LevelError, ValueError) as error:
                failed += 1
                lines.append(f"{name:<7} {temp:<7} {'-':<8} {'-':<11} {'-':<10} failed: {error}")
                continue
            lines.append(f"{name:<7} {temp:<7} {1e3 * ground['vssa']:<8.2f} {1e9 * ground['i_array']:<11.3f} "
                         f"{1e9 * ground['i_cell']:<10.5f}")
    lines.append("")
    lines.append(f"failed points: {failed} of {len(corners) * len(TEMPS)}")
    os.makedirs(os.path.dirname(args.output) or ".", exist_ok=True)
    with open(args.output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if failed == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
