import argparse
import os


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
