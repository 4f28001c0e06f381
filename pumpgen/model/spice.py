import os
import shutil
import subprocess
from pathlib import Path

from pumpgen.layout import technology as tech


class SpiceError(Exception):
    """An ngspice run that did not start or did not end."""


def run(text, folder, deck, log, hang, kit=False):
    """Runs the deck in its own folder with one thread, keeps stdout and stderr as the log, and returns the process."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / deck).write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    if kit:
        shutil.copy(tech.kit_file("libs.tech/ngspice/.spiceinit"), folder / ".spiceinit")
        environment["PDK"] = tech.KIT
    try:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=hang,
                              env=environment)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SpiceError(f"{folder}: ngspice did not run: {error}") from None
    (folder / log).write_text(done.stdout + done.stderr)
    return done
