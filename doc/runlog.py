"""Reading the logs of `signoff sim` that the doc generators turn into tables."""

import re
from pathlib import Path

from measure.waves import MeasureError

PAIR = re.compile(r"^(\w+)=(\S+)$")


def figures(text, required):
    """The figures of one run line's text after its colon, or that text when the run failed or
    lacks one of the required figures."""
    found = {}
    for part in text.split(", "):
        pair = PAIR.match(part)
        try:
            found[pair.group(1)] = float(pair.group(2))
        except (AttributeError, ValueError):
            return text.strip()
    if all(name in found for name in required):
        return found
    return text.strip()


def run_folder(folder):
    """The text of FOLDER/sim.log and the commit that the make target recorded beside it."""
    run = Path(folder)
    log = run / "sim.log"
    if not log.is_file():
        raise MeasureError(f"no {log}")
    commit = (run / "commit").read_text().strip() if (run / "commit").is_file() else "unknown"
    if commit.endswith("-dirty"):
        commit = commit.removesuffix("-dirty") + " with uncommitted changes"
    return log.read_text(errors="replace"), commit
