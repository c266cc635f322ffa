import importlib.util
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "decimator.py"
GOOD = {"decimator_tb": "words checked 318, mismatches 0\nfailures = 2\n",
        "decimator_reset_tb": "clear_failures = 1\nreset_unknowns = 0\n"}


@pytest.fixture
def bench():
    spec = importlib.util.spec_from_file_location("decimator_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# iverilog and vvp stand-ins: vvp prints the text kept beside its image
@pytest.fixture
def tools(tmp_path, monkeypatch):
    bin_directory = tmp_path / "bin"
    bin_directory.mkdir()
    (bin_directory / "iverilog").write_text('#!/bin/sh\nexit "${COMPILE_STATUS:-0}"\n')
    (bin_directory / "vvp").write_text('#!/bin/sh\ncat "$2.out"\nexit "${RUN_STATUS:-0}"\n')
    for tool in bin_directory.iterdir():
        tool.chmod(0o755)
    run_directory = tmp_path / "run"
    run_directory.mkdir()
    monkeypatch.setenv("PATH", f"{bin_directory}:/usr/bin:/bin")
    monkeypatch.setenv("SIGNOFF_DIR", str(run_directory))

    def outputs(**texts):
        for name, text in (GOOD | texts).items():
            (run_directory / f"{name}.vvp.out").write_text(text)

    return outputs


def test_figures(bench, tools, capsys):
    tools()
    bench.main()
    lines = capsys.readouterr().out.splitlines()
    assert lines[:2] == ["failures = 3", "reset_unknowns = 0"]
    assert lines[2].startswith("cpu_s = ")


@pytest.mark.parametrize("text", [
    "words checked 318, mismatches 0\n",
    "failures = \n",
    "failures = x\n",
    "failures = -1\n",
    "failures = 1.5\n",
    "failures = 0\nfailures = 0\n",
])
def test_bad_failures_line(bench, tools, text):
    tools(decimator_tb=text)
    with pytest.raises(SystemExit, match="failures = N"):
        bench.main()


def test_missing_unknowns(bench, tools):
    tools(decimator_reset_tb="clear_failures = 0\n")
    with pytest.raises(SystemExit, match="reset_unknowns"):
        bench.main()


def test_timeout(bench, tools):
    tools(decimator_tb="timeout after 200000 cycles\nfailures = 1\n")
    with pytest.raises(SystemExit, match="timed out"):
        bench.main()


@pytest.mark.parametrize("variable", ["COMPILE_STATUS", "RUN_STATUS"])
def test_tool_failure(bench, tools, monkeypatch, variable):
    tools()
    monkeypatch.setenv(variable, "1")
    with pytest.raises(SystemExit, match="exit code 1"):
        bench.main()
