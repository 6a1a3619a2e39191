import os
import subprocess
import sys
from pathlib import Path

import pytest

from rotsar import logic_reset

ROOT = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests" / "faults" / "reset_code_unreset.patch"
CODE_BITS = [f"code[{bit}]" for bit in range(10)]


def log(bits=(), signals=(), unknown=None, wrong=None, end=True):
    lines = [f"wrong reset level {signal}: X, expected 0" for signal in signals]
    lines += [f"unknown output {bit}" for bit in bits]
    lines += [f"unknown_outputs = {len(bits) if unknown is None else unknown}",
              f"wrong_reset_levels = {len(signals) if wrong is None else wrong}"]
    if end:
        lines.append("reset test complete")
    return "\n".join(lines) + "\n"


def bench(folder, *arguments, path=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    if path is not None:
        environment["PATH"] = path
    return subprocess.run([sys.executable, "-m", "rotsar.logic_reset", *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def printed(done):
    return dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)


# LOG

def test_read_log_counts():
    first = logic_reset.read_log(log(CODE_BITS[:3], ["trim"]))
    second = logic_reset.read_log(log(["sample"], ["dac_p", "half"]))
    assert first == {"unknown_outputs": 3, "wrong_reset_levels": 1}
    assert second == {"unknown_outputs": 1, "wrong_reset_levels": 2}
    assert logic_reset.read_log(log()) == {"unknown_outputs": 0, "wrong_reset_levels": 0}


@pytest.mark.parametrize("text", [
    log(CODE_BITS[:3], end=False),
    log(CODE_BITS[:3], unknown=2),
    log(CODE_BITS[:3], wrong=1),
    log(["code[1]", "code[1]"]),
    log().replace("reset test complete", "unknown_outputs = 0\nreset test complete"),
    log().replace("wrong_reset_levels = 0\n", ""),
    log().replace("unknown_outputs = 0", "unknown_outputs = x"),
    log().replace("unknown_outputs = 0", "unknown_outputs = 0\nunknown_bits = 0"),
    log() + "unknown output code[0]\n",
    log().replace("reset test complete", "ERROR: vvp stopped\nreset test complete"),
    "",
])
def test_read_log_refuses_garbled_or_truncated_logs(text):
    with pytest.raises(logic_reset.ReadError):
        logic_reset.read_log(text)


# ENGINE

def test_engine_resets_every_output(tmp_path):
    done = bench(tmp_path)
    assert done.returncode == 0, done.stderr
    assert printed(done) == {"unknown_outputs": "0", "wrong_reset_levels": "0"}


def test_unreset_code_register_is_caught(tmp_path):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    (copy / "rtl" / "rotsar_sar.sv").write_text((ROOT / "rtl" / "rotsar_sar.sv").read_text())
    subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(FAULT)], check=True, capture_output=True)

    done = bench(tmp_path, "--engine", str(copy / "rtl" / "rotsar_sar.sv"))
    assert done.returncode == 0, done.stderr
    assert printed(done) == {"unknown_outputs": "10", "wrong_reset_levels": "0"}
    assert sorted(line.split()[-1] for line in done.stdout.splitlines()
                  if line.startswith("unknown output")) == sorted(CODE_BITS)


def test_wrong_trim_level_is_caught(tmp_path):
    engine = tmp_path / "rotsar_sar.sv"
    text = (ROOT / "rtl" / "rotsar_sar.sv").read_text()
    assert text.count("trim_code   <= 6'd32;") == 1
    engine.write_text(text.replace("trim_code   <= 6'd32;", "trim_code   <= 6'd31;"))

    done = bench(tmp_path, "--engine", str(engine))
    assert done.returncode == 0, done.stderr
    assert printed(done) == {"unknown_outputs": "0", "wrong_reset_levels": "1"}
    assert "wrong reset level trim: 31, expected 32" in done.stdout


# FAILURES

def test_missing_run_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, "-m", "rotsar.logic_reset"], cwd=ROOT, env=environment,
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
    engine.write_text((ROOT / "rtl" / "rotsar_sar.sv").read_text().replace("endmodule", ""))
    done = bench(tmp_path, "--engine", str(engine))
    assert done.returncode != 0
    assert "iverilog failed" in done.stderr
