"""Summed tool run time of sign-off runs, read from their run folders."""

import argparse
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

BATCH = 500


class TimesError(Exception):
    pass


def tool_logs(folder):
    """Every tool log of a run: sign-off writes LOG.cmd beside each log when it starts the tool."""
    return sorted(command.with_name(command.name[: -len(".cmd")])
                  for command in Path(folder).rglob("*.cmd"))


def stat_times(paths):
    """Birth and last-modification time of each file, in seconds, by path."""
    times = {}
    for start in range(0, len(paths), BATCH):
        batch = [str(path) for path in paths[start:start + BATCH]]
        try:
            result = subprocess.run(["stat", "--format=%.9W %.9Y %n", *batch],
                                    capture_output=True, text=True)
        except OSError as error:
            raise TimesError(f"cannot run stat: {error}") from error
        if result.returncode != 0:
            raise TimesError(f"stat failed: {result.stderr.strip()}")
        for line in result.stdout.splitlines():
            born, modified, name = line.split(" ", 2)
            times[name] = (float(born), float(modified))
    missing = [str(path) for path in paths if str(path) not in times]
    if missing:
        raise TimesError(f"stat gave no times for {missing[0]}")
    return times


def durations(folder, times=stat_times):
    """Seconds each tool ran, from its log's creation to its last write, by log path.

    The log is created once the tool has its core, so a run waiting for one is not counted.
    """
    logs = tool_logs(folder)
    if not logs:
        raise TimesError(f"{folder}: no tool logs")
    absent = [log for log in logs if not log.is_file()]
    if absent:
        raise TimesError(f"{absent[0]}: its tool never wrote a log")
    found = times(logs)
    result = {}
    for log in logs:
        born, modified = found[str(log)]
        if born <= 0:
            raise TimesError(f"{log}: the file system keeps no creation time")
        if modified < born:
            raise TimesError(f"{log}: last written before it was created")
        result[log] = modified - born
    return result


def group(log, folder):
    """The check or bench a log belongs to: its first two folders below the run's."""
    parts = log.relative_to(folder).parts[:-1]
    return "/".join(parts[:2]) if parts else "."


def summary(folders, times=stat_times):
    """Minutes by run and group, and the total."""
    table = {}
    for folder in folders:
        folder = Path(folder)
        by_group = defaultdict(float)
        for log, seconds in durations(folder, times).items():
            by_group[group(log, folder)] += seconds / 60
        table[folder.name] = dict(sorted(by_group.items()))
    total = sum(sum(groups.values()) for groups in table.values())
    return table, total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="run folders, such as build/signoff/ringwell")
    args = parser.parse_args(argv)
    try:
        table, total = summary(args.folders)
    except (TimesError, ValueError) as error:
        print(f"runtime: {error}", file=sys.stderr)
        return 1
    for name, groups in table.items():
        print(f"{name}: {sum(groups.values()):.1f} minutes")
        for key, minutes in sorted(groups.items(), key=lambda item: -item[1]):
            print(f"  {key:<40} {minutes:7.1f}")
    print(f"run time of the sign-off runs = {total:.1f} minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
