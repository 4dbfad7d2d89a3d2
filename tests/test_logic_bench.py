# ============================================================================
# test_logic_bench.py  Tests of the Icarus testbench wrapper
# ============================================================================
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import logic_bench  # noqa: E402

GOOD = "searches = 1812\nfailures = 3\nunknown_outputs = 7\n"
HAS_ICARUS = shutil.which("iverilog") is not None and shutil.which("vvp") is not None


def test_figures_read_by_name():
    assert logic_bench.parse_log(GOOD) == {"failures": 3, "unknown_outputs": 7}


@pytest.mark.parametrize("log", [
    "",
    None,
    "failures = 0\n",
    "unknown_outputs = 0\n",
    "failures = zero\nunknown_outputs = 0\n",
    "failures = -1\nunknown_outputs = 0\n",
    "failures = 0\nunknown_outputs = \n",
    "failures = 0\nfailures = 0\nunknown_outputs = 0\n",
    "FAIL at 3 ns: failures = 0 unknown_outputs = 0\n",
])
def test_missing_or_garbled_log_fails(log):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_log(log)


def test_missing_icarus_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic_bench.main(["--build", str(tmp_path)]) != 0
    assert "failures =" not in capsys.readouterr().out


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "rtl"
    broken.mkdir()
    (broken / "trim_sar.sv").write_text("module trim_sar(input logic CLK;\nendmodule\n")
    shutil.copy(os.path.join(ROOT, "rtl", "tb_trim_sar.sv"), broken / "tb_trim_sar.sv")
    if not HAS_ICARUS:
        pytest.skip("Icarus is not installed")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.run(str(tmp_path / "build"), root=str(tmp_path))


@pytest.mark.skipif(not HAS_ICARUS, reason="Icarus is not installed")
def test_clean_design_passes(tmp_path):
    assert logic_bench.run(str(tmp_path)) == {"failures": 0, "unknown_outputs": 0}


@pytest.mark.skipif(not HAS_ICARUS, reason="Icarus is not installed")
def test_inverted_comparator_is_caught(tmp_path):
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    source = open(os.path.join(ROOT, "rtl", "trim_sar.sv")).read()
    slipped = source.replace("(CMP ? (D & ~trial) : D)", "(!CMP ? (D & ~trial) : D)")
    assert slipped != source
    (rtl / "trim_sar.sv").write_text(slipped)
    shutil.copy(os.path.join(ROOT, "rtl", "tb_trim_sar.sv"), rtl / "tb_trim_sar.sv")
    values = logic_bench.run(str(tmp_path / "build"), root=str(tmp_path))
    assert values["failures"] > 0


@pytest.mark.skipif(not HAS_ICARUS, reason="Icarus is not installed")
def test_command_prints_two_figures(tmp_path):
    ran = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "logic_bench.py"),
                          "--build", str(tmp_path)], capture_output=True, text=True)
    assert ran.returncode == 0
    assert ran.stdout.splitlines() == ["failures = 0", "unknown_outputs = 0"]
