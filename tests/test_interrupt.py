import os
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def running_in_group(group):
    """Processes of a process group that have not ended, zombies left out."""
    found = []
    for stat in Path("/proc").glob("[0-9]*/stat"):
        try:
            fields = stat.read_text().rsplit(")", 1)[1].split()
        except OSError:
            continue
        if int(fields[2]) == group and fields[0] != "Z":
            found.append(int(stat.parent.name))
    return found


def test_ctrl_c_ends_a_run_with_one_line_and_code_130(tmp_path):
    # hdll reads its three shipped libraries in seconds, where hd takes about 20 s before its first session
    out = tmp_path / "out"
    words = [sys.executable, "-m", "ogleak", "lib", "--kit", "hdll", "--process", "tt", "--vdd", "1.8", "--temp", "30",
             "--workers", "1", "--out", str(out)]
    # a shell starts its background jobs with SIGINT ignored, and Python keeps an ignored SIGINT, so
    # the run is given the default of a terminal whatever started the tests
    with open(tmp_path / "stdout", "w") as stdout, open(tmp_path / "stderr", "w") as stderr:
        run = subprocess.Popen(words, cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(ROOT)), stdout=stdout,
                               stderr=stderr, start_new_session=True,
                               preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
    try:
        # a deck in the worker's run folder means that ngspice has started
        deadline = time.monotonic() + 120
        while not list(out.glob("runs/**/deck.sp")):
            assert run.poll() is None, f"ogleak ended with {run.returncode} before its first session"
            assert time.monotonic() < deadline, "no session started within 120 s"
            time.sleep(0.1)
        time.sleep(1)
        os.killpg(run.pid, signal.SIGINT)
        code = run.wait(30)

        # ngspice is stopped with its worker, not left to finish its command
        deadline = time.monotonic() + 3
        while running_in_group(run.pid) and time.monotonic() < deadline:
            time.sleep(0.1)
        left = running_in_group(run.pid)
    finally:
        try:
            os.killpg(run.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass
        run.wait()

    error = (tmp_path / "stderr").read_text()
    printed = (tmp_path / "stdout").read_text()
    assert code == 130, error
    assert error == "ogleak: interrupted\n"
    assert "Traceback" not in printed
    assert left == [], "the worker or its ngspice outlived the run"
    # nothing half-written: the libraries come at the end, and every write goes through a rename
    # the folder check leaves an empty folder for each kit
    assert [path for path in (out / "lib").rglob("*") if not path.is_dir()] == []
    assert list(out.rglob("*.tmp")) == []
