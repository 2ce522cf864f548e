"""A bench that fails ends its other ngspice runs instead of waiting for them."""

import os
import sys
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import cdc_bench as bench  # noqa: E402


def fake_ngspice(tmp_path, monkeypatch, script):
    """Puts a shell script named ngspice first on PATH."""
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\n" + script)
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")


@pytest.fixture
def slow_ngspice(tmp_path, monkeypatch):
    """An ngspice that writes its pid and then sleeps for a minute."""
    fake_ngspice(tmp_path, monkeypatch, "echo $$ > pid\nexec sleep 60\n")
    yield tmp_path
    bench._STOPPING.clear()


def alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    # a terminated child that nobody waits for is a zombie, which is not running
    status = Path(f"/proc/{pid}/stat")
    return status.exists() and status.read_text().split()[2] != "Z"


def fail_soon():
    time.sleep(0.5)
    raise bench.BenchError("planted failure")


def test_failure_ends_the_other_runs(slow_ngspice):
    folder = slow_ngspice / "runs"
    started = time.monotonic()
    with pytest.raises(bench.BenchError, match="planted failure"):
        with bench.Pool(max_workers=2) as pool:
            long_run = pool.submit(bench.run_deck, "* deck\n.end\n", folder, "long")
            pool.submit(fail_soon).result()
    assert time.monotonic() - started < 20
    with pytest.raises(bench.BenchError, match="exited"):
        long_run.result()
    pid = int((folder / "long" / "pid").read_text())
    assert not alive(pid)


def test_no_run_starts_after_a_failure(slow_ngspice):
    bench.stop_runs()
    with pytest.raises(bench.BenchError, match="not started"):
        bench.run_deck("* deck\n.end\n", slow_ngspice / "runs", "late")
    assert not (slow_ngspice / "runs" / "late" / "pid").exists()


def test_pool_without_failure_waits_for_its_runs(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "sleep 1\necho 'figure = 4.5'\n")
    with bench.Pool(max_workers=2) as pool:
        runs = [pool.submit(bench.run_deck, "* deck\n.end\n", tmp_path / "runs", f"run{index}")
                for index in range(2)]
    assert [run.result()["figure"] for run in runs] == [4.5, 4.5]
    assert not bench._STOPPING.is_set()
