# ----------------------------------------------------------------------------
# spice.py  one ngspice batch run in its own folder
# ----------------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

ERROR_LINE = re.compile(r"\berror\b", re.IGNORECASE)


class SpiceError(RuntimeError):
    pass


def run(folder, name, deck, spiceinit, label, timeout, environment=None):
    """Run NAME.sp in folder with one thread; returns the log.

    A missing ngspice, a time-out, a nonzero exit and any line with "error"
    raise SpiceError naming the run and its log.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit)
    (folder / f"{name}.sp").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1", **(environment or {}))
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env,
                                capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{label} timed out after {timeout} s, see {folder}") from None

    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line[match.start():].strip() for line in log.splitlines()
           for match in [ERROR_LINE.search(line)] if match]
    if result.returncode != 0 or bad:
        reason = bad[0] if bad else f"ngspice exit {result.returncode}"
        raise SpiceError(f"{label} failed ({reason}), see {folder}/{name}.log")
    return log
