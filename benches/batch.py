"""One ngspice batch run in its own folder, on one thread."""

import os
import subprocess
from pathlib import Path


class NgspiceError(RuntimeError):
    pass


def run(folder, deck, timeout):
    """Run deck (a file name in folder) and return the path of its log."""
    log = Path(folder) / (Path(deck).stem + ".log")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        with log.open("w") as out:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=out,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=env,
                                    timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise NgspiceError(f"ngspice did not run: {error}") from None
    if result.returncode != 0:
        raise NgspiceError(f"ngspice exited with {result.returncode}, see {log}")
    return log
