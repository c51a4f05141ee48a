import sys

import pytest

from sprig import ready

FINISH = "/work/tb/{top}.sv:300: $finish called at 122602000 (1ps)"
GOOD = {
    "sprig_ready_tb": "cases = 5\nfailures = 0\n" + FINISH,
    "sprig_ready_reset": "edges checked: 1200\nreset_unknowns = 0\n" + FINISH,
}

COMPILER = """#!{python}
import sys
arguments = sys.argv[1:]
top = arguments[arguments.index("-s") + 1]
program = arguments[arguments.index("-o") + 1]
if {status}:
    print("sprig_ready_tb.sv:12: syntax error")
    sys.exit({status})
open(program, "w").write(top)
"""

SIMULATOR = """#!{python}
import pathlib, sys
top = open(sys.argv[-1]).read()
print(pathlib.Path({outputs!r}, top + ".out").read_text())
sys.exit({status}.get(top, 0))
"""


def tools(case, monkeypatch, outputs, compiled=0, finished=None, missing=()):
    """Stand-in iverilog and vvp alone on the path. vvp prints outputs[top] of the program that iverilog wrote, and exits
    with finished[top] (0 if not given)."""
    folder = case / "bin"
    folder.mkdir()
    for top, text in outputs.items():
        (case / f"{top}.out").write_text(text.format(top=top))
    scripts = {"iverilog": COMPILER.format(python=sys.executable, status=compiled),
               "vvp": SIMULATOR.format(python=sys.executable, outputs=str(case), status=finished or {})}
    for name, text in scripts.items():
        if name in missing:
            continue
        (folder / name).write_text(text)
        (folder / name).chmod(0o755)
    monkeypatch.setenv("PATH", str(folder))
    monkeypatch.setenv("SIGNOFF_DIR", str(case / "run"))
    return case / "run"


def failing(case, monkeypatch, capsys):
    """The message of the bench's non-zero exit."""
    with pytest.raises(SystemExit) as stop:
        ready.main([])
    assert stop.value.code not in (0, None)
    assert "failures =" not in capsys.readouterr().out
    return str(stop.value.code)


def test_good_output(case, monkeypatch, capsys):
    run = tools(case, monkeypatch, GOOD)
    ready.main([])
    out = capsys.readouterr().out.splitlines()
    assert out == ["* 5 cases", "failures = 0", "reset_unknowns = 0"]
    assert (run / "testbench.log").read_text().startswith("cases = 5")


def test_failures_are_a_figure(case, monkeypatch, capsys):
    lines = ("fail at 26500.0 ns, downward step: cycle check, expected 0, got 1\n"
             "fail at 26500.0 ns, downward step: low until the first good frame after the idle run, "
             "expected 0, got 1\n")
    tools(case, monkeypatch, GOOD | {"sprig_ready_tb": lines + "cases = 5\nfailures = 2\n" + FINISH})
    ready.main([])
    out = capsys.readouterr().out.splitlines()
    assert out[0] == "* " + lines.splitlines()[0]
    assert out[-2:] == ["failures = 2", "reset_unknowns = 0"]


CASES = {
    "missing": ("cases = 5\n" + FINISH, "no 'failures = N' line"),
    "letters": ("cases = 5\nfailures = 0x\n" + FINISH, "unreadable"),
    "negative": ("cases = 5\nfailures = -1\n" + FINISH, "unreadable"),
    "empty": ("cases = 5\nfailures =\n" + FINISH, "unreadable"),
    "twice": ("cases = 5\nfailures = 0\nfailures = 0\n" + FINISH, "2 'failures =' lines"),
    "no_cases": ("failures = 0\n" + FINISH, "no 'cases = N' line"),
    "zero_cases": ("cases = 0\nfailures = 0\n" + FINISH, "no case ran"),
    "unprinted": ("cases = 5\nfailures = 1\n" + FINISH, "1 failures counted but 0 printed"),
    "unfinished": ("cases = 5\nfailures = 0\n", "did not end with $finish"),
    "error": ("cases = 5\nERROR: sprig_ready_tb.sv:40: stop\nfailures = 0\n" + FINISH, "the simulation failed"),
}


@pytest.mark.parametrize("log, words", CASES.values(), ids=CASES.keys())
def test_unreadable_testbench(case, monkeypatch, capsys, log, words):
    tools(case, monkeypatch, GOOD | {"sprig_ready_tb": log})
    assert words in failing(case, monkeypatch, capsys)


def test_missing_reset_figure(case, monkeypatch, capsys):
    tools(case, monkeypatch, GOOD | {"sprig_ready_reset": "reset_unknowns = \n" + FINISH})
    assert "unreadable" in failing(case, monkeypatch, capsys)


def test_failed_compile(case, monkeypatch, capsys):
    tools(case, monkeypatch, GOOD, compiled=1)
    assert "iverilog failed (exit 1)" in failing(case, monkeypatch, capsys)


def test_failed_run(case, monkeypatch, capsys):
    tools(case, monkeypatch, GOOD | {"sprig_ready_reset": "FATAL: sprig_ready_reset.sv:89: stuck\n"},
          finished={"sprig_ready_reset": 1})
    assert "reset: the simulation failed (exit 1)" in failing(case, monkeypatch, capsys)


@pytest.mark.parametrize("tool", ready.TOOLS)
def test_missing_tool(case, monkeypatch, capsys, tool):
    tools(case, monkeypatch, GOOD, missing=(tool,))
    assert f"{tool} is not installed" in failing(case, monkeypatch, capsys)


def test_no_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        ready.main([])
    assert "SIGNOFF_DIR" in str(stop.value.code)
