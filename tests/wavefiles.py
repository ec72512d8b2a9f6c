"""Waveform files for the measurement tests, and a measurement run as the benches run it."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]


def write(path, data):
    """A wrdata file with a vector-name header."""
    names = list(data)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([data[name] for name in names]))


def run_main(module, folder):
    """python3 -m MODULE in the project's root with SIGNOFF_DIR set to folder."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
