# ==================================================================================================
# test_trim_logic.py    Logic bench's log reader: known answers
# ==================================================================================================
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def bench():
    spec = importlib.util.spec_from_file_location("trim_logic_bench",
                                                  ROOT / "benches" / "trim_logic.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


tl = bench()

# --- logs, as vvp prints them ---------------------------------------------------------------------
END  = "/work/main/benches/trim_logic_tb.sv:236: $finish called at 401401000 (1ps)"
GOOD = "\n".join(["cover: latches after 0 bits 158",
                  "checks: 32828",
                  "failures = 3",
                  END])


# ==================================================================================================
# Known answers
# ==================================================================================================
def test_good_log():
    assert tl.parse(GOOD, "failures", "good.log") == 3


def test_zero():
    assert tl.parse(GOOD.replace("failures = 3", "failures = 0"), "failures", "good.log") == 0


def test_finish_with_argument_and_no_newline():
    log = "reset_unknown = 0\nx.sv:70: $finish(1) called at 30000 (1ps)"
    assert tl.parse(log, "reset_unknown", "reset.log") == 0


# ==================================================================================================
# Unreadable logs
# ==================================================================================================
@pytest.mark.parametrize("log", [
    GOOD.replace("failures = 3\n", ""),                       # summary missing
    GOOD.replace("failures = 3", "failures = 3x"),             # garbled number
    GOOD.replace("failures = 3", "failures = -3"),             # not a count
    GOOD.replace("failures = 3", "failures = "),               # no number
    GOOD.replace("failures = 3", "reset_unknown = 3"),         # another figure's line
    GOOD.replace("failures = 3", "failures = 3\nfailures = 0"),  # two summaries
    GOOD.replace(END, ""),                                     # never reached $finish
    END + "\nfailures = 3",                                     # summary after $finish
    "",
], ids=["missing", "garbled", "negative", "empty_number", "other_figure", "twice", "no_finish",
        "after_finish", "empty_log"])
def test_unreadable(log):
    with pytest.raises(tl.BenchError):
        tl.parse(log, "failures", "bad.log")


# ==================================================================================================
# A bench that can't run
# ==================================================================================================
def run_bench(env):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "trim_logic.py")], cwd=ROOT,
                          env=env, capture_output=True, text=True)


def test_no_run_folder():
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    p = run_bench(env)
    assert p.returncode != 0
    assert " = " not in p.stdout + p.stderr


def test_no_icarus(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PATH=str(tmp_path))
    p = run_bench(env)
    assert p.returncode != 0
    assert "iverilog" in p.stdout
    assert " = " not in p.stdout + p.stderr
