"""Print the README's runs table (markdown) from a finished `make check`'s run folders.

    python3 scripts/runs_table.py build/signoff

A run's minutes are the span of its folder's file times, from the first file written (the deck) to
the last (the post-processor's log); a command bench's folder counts with everything under it, and
symbolic links are not followed. Runs are grouped by configuration (a planted fault's runs under
its name), bench, and corner with its parameters; the mismatch samples of a corner form one group.
Every configuration's folders under the given root count, a sweep's too where one was run there, so
the README's table is made on CI's clean clone. Fails if no run folder is found.
"""
import re
import sys
from collections import defaultdict
from pathlib import Path


def span_minutes(folder: Path) -> float:
    times = [p.lstat().st_mtime for p in folder.rglob("*") if p.is_file() and not p.is_symlink()]
    if not times:
        raise SystemExit(f"runs_table.py: no files in {folder}")
    return (max(times) - min(times)) / 60.0


def runs(root: Path):
    """(configuration, bench, corner group, minutes) for every run folder under root."""
    for spec in sorted(root.glob("*/spec")) + sorted(root.glob("*/faults/*/run/spec")):
        parts = spec.relative_to(root).parts
        config = parts[0] if len(parts) == 2 else f"{parts[0]} fault {parts[2]}"
        for bench_dir in sorted(p for p in spec.iterdir() if p.is_dir()):
            for run in sorted(p for p in bench_dir.iterdir() if p.is_dir()):
                name = run.name
                m = re.fullmatch(r"(.+)_sample_\d+", name)
                group = f"{m.group(1)} (mismatch samples)" if m else name
                yield config, bench_dir.name, group, span_minutes(run)


def main(argv: list[str]) -> int:
    if len(argv) != 1:
        print(__doc__.splitlines()[0], file=sys.stderr)
        return 2
    groups: dict[tuple[str, str, str], list[float]] = defaultdict(list)
    for config, bench, group, minutes in runs(Path(argv[0])):
        groups[(config, bench, group)].append(minutes)
    if not groups:
        raise SystemExit(f"runs_table.py: no run folders under {argv[0]}")
    print("| configuration | bench | corner | runs | minutes per run (longest) | core-minutes |")
    print("|---|---|---|---|---|---|")
    total = 0.0
    for (config, bench, group), mins in sorted(groups.items()):
        total += sum(mins)
        print(f"| {config} | {bench} | {group} | {len(mins)} | {max(mins):.2f} | "
              f"{sum(mins):.1f} |")
    print(f"| all | | | {sum(len(m) for m in groups.values())} | | {total:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
