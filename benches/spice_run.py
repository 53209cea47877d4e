"""One ngspice batch run of a deck that a command bench writes."""

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
INIT = ("set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa")


def run(folder, name, text, init=()):
    """Writes NAME.sp and its .spiceinit in folder, runs it, and returns the log; a non-zero exit is an error."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(INIT + tuple(init)) + "\n")
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, ROOT=str(ROOT)))
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0:
        raise RuntimeError(f"{name}: ngspice exited {done.returncode}, see {folder}/run.log")
    return log
