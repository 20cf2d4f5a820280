"""Run times of signoff's run folders, summed by bench."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

# signoff writes the command line of a run before starting it
START_MARKERS = ("run.log.cmd", "command.log.cmd")


class RunTimeError(RuntimeError):
    pass


@dataclass
class Group:
    runs: int = 0
    total_s: float = 0.0
    longest_s: float = 0.0
    longest: str = ""


def run_time_s(folder):
    """Newest file of a run folder less its start marker, in seconds."""
    markers = [folder / name for name in START_MARKERS if (folder / name).is_file()]
    if not markers:
        raise RunTimeError(f"{folder}: no start marker")
    start = min(marker.stat().st_mtime for marker in markers)
    newest = max(path.stat().st_mtime for path in folder.iterdir() if path.is_file())
    return newest - start


def run_folders(root):
    found = sorted({marker.parent for name in START_MARKERS for marker in Path(root).rglob(name)})
    if not found:
        raise RunTimeError(f"{root}: no run folders")
    return found


def group_times(root):
    """Run times grouped by the folder that holds each run folder, relative to root."""
    root = Path(root)
    groups = {}
    for folder in run_folders(root):
        seconds = run_time_s(folder)
        group = groups.setdefault(str(folder.parent.relative_to(root)), Group())
        group.runs += 1
        group.total_s += seconds
        if seconds > group.longest_s or not group.longest:
            group.longest_s, group.longest = seconds, folder.name
    return groups


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m doric_ref.run_times",
                                     description="Sum of the run times in signoff's run folders, by bench. With "
                                                 "more workers than cores the sum exceeds the CPU time.")
    parser.add_argument("root", help="a folder of signoff's run folders, such as build/signoff")
    arguments = parser.parse_args(argv)
    try:
        groups = group_times(arguments.root)
    except (OSError, RunTimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("| Runs of | Runs | Sum (s) | Longest (s) | Longest run |")
    print("|---|---|---|---|---|")
    for name, group in sorted(groups.items(), key=lambda item: -item[1].total_s):
        print(f"| {name} | {group.runs} | {group.total_s:.0f} | {group.longest_s:.0f} | {group.longest} |")
    print(f"| all | {sum(group.runs for group in groups.values())} "
          f"| {sum(group.total_s for group in groups.values()):.0f} | | |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
