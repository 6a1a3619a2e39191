import os
import subprocess
import sys
from pathlib import Path

import pytest

from rotsar import logic_bench

ROOT = Path(__file__).resolve().parents[1]
ENGINE = ROOT / "rtl" / "rotsar_sar.sv"
FAULT = ROOT / "tests" / "faults" / "majority_two_of_five.patch"
CHECKS = 1079  # checks made by the testbench on an engine that finishes every case
MINORITY_VOTES = ["vote_bit0_00011", "vote_bit0_11000", "vote_bit1_00011", "vote_bit1_11000"]


def log(cases=(), checks=10, failures=None, end=True):
    lines = [f"failure {case}: trim 32, bit 1 should be 1" for case in cases]
    lines += [f"checks = {checks}", f"failures = {len(cases) if failures is None else failures}"]
    if end:
        lines.append("logic bench complete")
    return "\n".join(lines) + "\n"


def bench(folder, *arguments, path=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    if path is not None:
        environment["PATH"] = path
    return subprocess.run([sys.executable, "-m", "rotsar.logic_bench", *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def printed(done):
    return dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)


# LOG

def test_read_log_counts():
    assert logic_bench.read_log(log(checks=995)) == {"checks": 995, "failures": 0}
    assert logic_bench.read_log(log(["search", "conversion"], checks=7)) == {"checks": 7, "failures": 2}
    assert logic_bench.read_log(log(["power_up"] * 3, checks=12)) == {"checks": 12, "failures": 3}


@pytest.mark.parametrize("text", [
    log(["search"], end=False),
    log(["search"], failures=2),
    log(["search", "search"], failures=1),
    log(["search", "search"], checks=1),
    log().replace("checks = 10\n", ""),
    log().replace("failures = 0\n", ""),
    log().replace("checks = 10", "checks = ten"),
    log().replace("failures = 0", "failures = -1"),
    log().replace("checks = 10", "checks = 10\nchecks = 10"),
    log().replace("checks = 10", "checks = 10\nwarnings = 0"),
    log() + "failure search: trim 31\n",
    log().replace("logic bench complete", "FATAL: model: cannot open model_parameters.txt\nlogic bench complete"),
    log().replace("logic bench complete", "failure: no case named\nlogic bench complete"),
    "",
])
def test_read_log_refuses_garbled_or_truncated_logs(text):
    with pytest.raises(logic_bench.ReadError):
        logic_bench.read_log(text)


# ENGINE

def test_engine_passes_every_check(tmp_path):
    done = bench(tmp_path)
    assert done.returncode == 0, done.stderr
    assert printed(done) == {"checks": str(CHECKS), "failures": "0"}


def test_two_of_five_majority_is_caught(tmp_path):
    assert FAULT.read_text().lower().startswith("deliberate test bug")
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    (copy / "rtl" / "rotsar_sar.sv").write_text(ENGINE.read_text())
    subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(FAULT)], check=True, capture_output=True)
    assert (copy / "rtl" / "rotsar_sar.sv").read_text() != ENGINE.read_text()

    done = bench(tmp_path, "--engine", str(copy / "rtl" / "rotsar_sar.sv"))
    assert done.returncode == 0, done.stderr
    assert printed(done) == {"checks": str(CHECKS), "failures": "4"}
    failed = sorted(line.split(":")[0].split()[1] for line in done.stdout.splitlines()
                    if line.startswith("failure "))
    assert failed == MINORITY_VOTES


# FAILURES

def test_missing_run_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, "-m", "rotsar.logic_bench"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr


def test_missing_simulator_fails(tmp_path):
    done = bench(tmp_path, path=str(tmp_path))
    assert done.returncode != 0
    assert "iverilog is not on the PATH" in done.stderr
    assert " = " not in done.stdout


def test_engine_that_does_not_compile_fails(tmp_path):
    engine = tmp_path / "rotsar_sar.sv"
    engine.write_text(ENGINE.read_text().replace("endmodule", ""))
    done = bench(tmp_path, "--engine", str(engine))
    assert done.returncode != 0
    assert "iverilog failed" in done.stderr


def test_missing_engine_fails(tmp_path):
    done = bench(tmp_path, "--engine", str(tmp_path / "absent.sv"))
    assert done.returncode != 0
    assert "is missing" in done.stderr
