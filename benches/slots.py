"""A machine-wide pool of slots for the ngspice runs that the command benches start.

signoff counts a command bench as one job however many simulations it starts, so the conversions
and the model's block runs take a slot here before they start. A slot is a lock on one of as many
files as the machine has cores, in a folder that every copy of the project shares (signoff plants
faults in copies), and the lock goes with the process that holds it, so a killed bench frees it.
A slot is also withheld while the machine already runs as many ngspice processes as it has cores,
which counts the decks that signoff starts itself. Conversions queue ahead of the block runs: while
one waits, no other run takes a slot, so that the longest runs start first and the short ones fill
the cores around them instead of leaving a last wave of conversions alone at the end.
"""

import contextlib
import fcntl
import os
import subprocess
import threading
import time
from pathlib import Path

FOLDER = Path(os.environ.get("IADC_SLOTS_DIR", "/tmp/iadc-ngspice-slots"))
WAIT_S = 2.0


def cores():
    return len(os.sched_getaffinity(0))


def size():
    """Slots in the pool: the machine's cores, or IADC_SLOTS where a user wants fewer."""
    wanted = os.environ.get("IADC_SLOTS")
    return max(1, int(wanted)) if wanted else cores()


def simulations():
    """Process ids of the ngspice processes on the machine, whoever started them."""
    found = set()
    for entry in Path("/proc").iterdir():
        if entry.name.isdigit():
            with contextlib.suppress(OSError):
                if (entry / "comm").read_text().strip() == "ngspice":
                    found.add(int(entry.name))
    return found


def simulations_running():
    return len(simulations())


@contextlib.contextmanager
def slot(ahead=False):
    """Hold one slot of the pool while the body starts and runs its simulation.

    The body gets the admission lock, held until its simulation has started, so that two benches
    can't both see the last free place; it lets the lock go once its process runs.
    """
    FOLDER.mkdir(parents=True, exist_ok=True)
    admission = open(FOLDER / "admission", "a")
    queued = enqueue() if ahead else None
    held = None
    try:
        while held is None:
            fcntl.flock(admission, fcntl.LOCK_EX)
            if ahead or not waiting_ahead():
                held = take_free()
            if held is not None and simulations_running() >= cores():
                held.close()
                held = None
            if held is None:
                fcntl.flock(admission, fcntl.LOCK_UN)
                time.sleep(WAIT_S)
        if queued is not None:
            dequeue(queued)
            queued = None
        yield admission
    finally:
        admission.close()
        if queued is not None:
            dequeue(queued)
        if held is not None:
            held.close()


def enqueue():
    """A locked file in the queue folder, which tells the others that a run waits ahead of them."""
    queue = FOLDER / "queue"
    queue.mkdir(exist_ok=True)
    path = queue / f"{os.getpid()}-{threading.get_ident()}"
    handle = open(path, "a")
    fcntl.flock(handle, fcntl.LOCK_EX)
    return path, handle


def dequeue(queued):
    path, handle = queued
    path.unlink(missing_ok=True)
    handle.close()


def waiting_ahead():
    """True while a run queued ahead still waits; a file left unlocked by a killed run counts for nothing."""
    queue = FOLDER / "queue"
    if not queue.is_dir():
        return False
    for path in queue.iterdir():
        with contextlib.suppress(FileNotFoundError), open(path) as handle:
            try:
                fcntl.flock(handle, fcntl.LOCK_SH | fcntl.LOCK_NB)
            except BlockingIOError:
                return True
    return False


def take_free():
    for index in range(size()):
        handle = open(FOLDER / f"slot{index}", "a")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            continue
        return handle
    return None


def run(argv, cwd, log, ahead=False):
    """Run one simulation in a slot; its exit status and CPU seconds (user and system)."""
    with slot(ahead) as admission:
        process = subprocess.Popen(argv, cwd=cwd, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        fcntl.flock(admission, fcntl.LOCK_UN)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime
