import argparse
import os
import sys
from pathlib import Path


class InputError(Exception):
    """A file or value named on the command line that cannot be used."""


def usable_cores():
    return len(os.sched_getaffinity(0))


def jobs(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number of workers") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value} is not a positive number of workers")
    return value


def add_jobs(parser, help="worker processes (default: the cores this process may use)"):
    parser.add_argument("--jobs", type=jobs, default=usable_cores(), help=help)


class Parser(argparse.ArgumentParser):
    """An argument parser that refuses a bad option with one line on stderr and exit status 2."""

    def error(self, message):
        print(f"{self.prog}: {message}", file=sys.stderr)
        sys.exit(2)


def output_folder(text):
    """An output folder that exists or can be made: no file on its path, and its nearest existing folder writable."""
    folder = Path(text)
    existing = next(path for path in (folder, *folder.parents) if path.exists() or path == Path(path.anchor or "."))
    if existing.exists() and not existing.is_dir():
        raise argparse.ArgumentTypeError(f"{text}: {existing} is a file, so the folder cannot be made")
    if not os.access(existing, os.W_OK | os.X_OK):
        raise argparse.ArgumentTypeError(f"{text}: {existing} is not writable")
    return text
