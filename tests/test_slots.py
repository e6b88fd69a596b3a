import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import slots  # noqa: E402


@pytest.fixture
def pool(tmp_path, monkeypatch):
    monkeypatch.setattr(slots, "FOLDER", tmp_path / "slots")
    monkeypatch.setattr(slots, "WAIT_S", 0.02)
    monkeypatch.setattr(slots, "simulations_running", lambda: 0)
    monkeypatch.setenv("IADC_SLOTS", "2")
    return tmp_path / "slots"


def taken(event):
    with slots.slot() as admission:
        slots.fcntl.flock(admission, slots.fcntl.LOCK_UN)
        event.set()
        time.sleep(0.05)


def test_a_third_run_waits_for_one_of_two_slots(pool):
    first, second = slots.slot(), slots.slot()
    for held in (first, second):
        slots.fcntl.flock(held.__enter__(), slots.fcntl.LOCK_UN)
    started = threading.Event()
    waiting = threading.Thread(target=taken, args=(started,))
    waiting.start()
    assert not started.wait(0.3)
    first.__exit__(None, None, None)
    assert started.wait(5)
    waiting.join()
    second.__exit__(None, None, None)


def test_a_slot_is_withheld_while_the_machine_runs_a_simulation_a_core(pool, monkeypatch):
    running = [slots.cores()]
    monkeypatch.setattr(slots, "simulations_running", lambda: running[0])
    started = threading.Event()
    waiting = threading.Thread(target=taken, args=(started,))
    waiting.start()
    assert not started.wait(0.3)
    running[0] = slots.cores() - 1
    assert started.wait(5)
    waiting.join()


def test_the_slot_of_a_killed_holder_is_free(pool, monkeypatch):
    monkeypatch.setenv("IADC_SLOTS", "1")
    pool.mkdir()
    holder = subprocess.Popen([sys.executable, "-c", (
        "import fcntl, sys, time\n"
        f"handle = open({str(pool / 'slot0')!r}, 'a')\n"
        "fcntl.flock(handle, fcntl.LOCK_EX)\n"
        "print('held', flush=True)\n"
        "time.sleep(60)\n")], stdout=subprocess.PIPE, text=True)
    assert holder.stdout.readline().strip() == "held"
    started = threading.Event()
    waiting = threading.Thread(target=taken, args=(started,))
    waiting.start()
    assert not started.wait(0.3)
    holder.kill()
    holder.wait()
    assert started.wait(5)
    waiting.join()


def test_a_run_gives_its_exit_status_and_its_own_cpu(pool, tmp_path):
    with open(tmp_path / "run.log", "w") as log:
        status, cpu_s = slots.run([sys.executable, "-c", "import sys; sum(range(3_000_000)); sys.exit(3)"],
                                  tmp_path, log)
    assert status == 3
    assert 0 < cpu_s < 30


def test_a_run_that_does_not_start_frees_its_slot(pool, tmp_path, monkeypatch):
    monkeypatch.setenv("IADC_SLOTS", "1")
    with open(tmp_path / "run.log", "w") as log:
        with pytest.raises(OSError):
            slots.run([str(tmp_path / "absent")], tmp_path, log)
        status, _ = slots.run([sys.executable, "-c", "pass"], tmp_path, log)
    assert status == 0


def test_the_count_finds_a_running_simulation(tmp_path):
    # a process named ngspice, made by linking a sleeping program under that name
    program = tmp_path / "ngspice"
    program.symlink_to("/bin/sleep")
    sleeper = subprocess.Popen([str(program), "30"])
    other = subprocess.Popen(["/bin/sleep", "30"])
    try:
        deadline = time.time() + 5
        while sleeper.pid not in slots.simulations() and time.time() < deadline:
            time.sleep(0.05)
        assert sleeper.pid in slots.simulations()
        assert other.pid not in slots.simulations()
    finally:
        for process in (sleeper, other):
            process.kill()
            process.wait()


def test_a_conversion_goes_ahead_of_a_block_run(pool, monkeypatch):
    monkeypatch.setenv("IADC_SLOTS", "1")
    order = []

    def wait_for_slot(name, ahead):
        with slots.slot(ahead) as admission:
            slots.fcntl.flock(admission, slots.fcntl.LOCK_UN)
            order.append(name)
            time.sleep(0.05)

    holder = slots.slot()
    slots.fcntl.flock(holder.__enter__(), slots.fcntl.LOCK_UN)
    block = threading.Thread(target=wait_for_slot, args=("block run", False))
    block.start()
    time.sleep(0.1)
    conversion = threading.Thread(target=wait_for_slot, args=("conversion", True))
    conversion.start()
    deadline = time.time() + 5
    while not slots.waiting_ahead() and time.time() < deadline:
        time.sleep(0.01)
    holder.__exit__(None, None, None)
    block.join(5)
    conversion.join(5)
    assert order == ["conversion", "block run"]
    assert not slots.waiting_ahead()


def test_a_queue_file_left_by_a_killed_conversion_holds_nothing(pool):
    (pool / "queue").mkdir(parents=True)
    (pool / "queue" / "12345-1").write_text("")
    assert not slots.waiting_ahead()
    started = threading.Event()
    waiting = threading.Thread(target=taken, args=(started,))
    waiting.start()
    assert started.wait(5)
    waiting.join()
