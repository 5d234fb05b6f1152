"""Run each NAME=COMMAND in turn, keep its output under results/ and exit non-zero if any run failed."""

import argparse
import shlex
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True)
    if head.returncode != 0:
        return "unknown (not a git checkout)"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes" if dirty else "")


def record(name, command, folder):
    """Run COMMAND, echo its output and write it with its commit, command and status to FOLDER/NAME.txt."""
    # the commit that the run starts from, since the tree may move on while it runs
    source = commit()
    started = time.monotonic()
    result = subprocess.run(shlex.split(command), cwd=ROOT, capture_output=True, text=True)
    minutes = (time.monotonic() - started) / 60
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    lines = [
        f"commit: {source}",
        f"command: {command}",
        f"exit status: {result.returncode}",
        f"wall minutes: {minutes:.1f}",
        "",
        "stdout:",
        result.stdout.rstrip(),
        "",
        "stderr:",
        result.stderr.rstrip(),
    ]
    (folder / f"{name}.txt").write_text("\n".join(lines) + "\n")
    return result.returncode


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--summary", required=True, help="name of the status file under results/")
    parser.add_argument("runs", nargs="+", metavar="NAME=COMMAND")
    args = parser.parse_args()

    folder = ROOT / "results"
    folder.mkdir(exist_ok=True)
    statuses = []
    for run in args.runs:
        name, separator, command = run.partition("=")
        if not separator or not name or not command.strip():
            parser.error(f"not NAME=COMMAND: {run!r}")
        print(f"--- {name}: {command}", flush=True)
        try:
            status = record(name, command, folder)
        except OSError as error:
            # a command that cannot start is a failed run, with its reason kept
            (folder / f"{name}.txt").write_text(
                f"commit: {commit()}\ncommand: {command}\nexit status: none\n\nstderr:\n{error}\n")
            status = 127
        statuses.append((name, status))

    failed = [name for name, status in statuses if status != 0]
    table = [f"commit: {commit()}", "", "| run | exit status |", "|---|---|"]
    table += [f"| {name} | {status} |" for name, status in statuses]
    table += ["", f"{len(failed)} of {len(statuses)} runs failed" + (f": {' '.join(failed)}" if failed else "")]
    (folder / f"{args.summary}.txt").write_text("\n".join(table) + "\n")
    print("\n".join(table))
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
