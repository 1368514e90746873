import os
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def make(*args):
    # Without /usr/local/bin on the path no simulator or signoff can start, so a check that let a bad
    # argument through fails on a missing tool instead of starting a run.
    environment = {"PATH": "/usr/bin:/bin", "HOME": os.environ.get("HOME", "/tmp"), "MAKEFLAGS": ""}
    return subprocess.run(["make", "-s", "-C", str(ROOT), *args], capture_output=True, text=True,
                          env=environment, timeout=60)


@pytest.mark.parametrize("args, message", [
    (["check-corner", "CORNER=nokit"], "unknown corner 'nokit'"),
    (["check-code", "CODE=8"], "replica code '8' is outside 0..7"),
    (["check-code", "CODE=-1"], "replica code '-1' is outside 0..7"),
    (["check-code", "CODE=10"], "replica code '10' is outside 0..7"),
    (["check-model-args", "ARGS=--ripple 0.1 --draws -5"], "draw count '-5' is not a positive whole number"),
    (["check-model-args", "ARGS=--draws=0"], "draw count '0' is not a positive whole number"),
    (["check-model-args", "ARGS=--draws"], "draw count '' is not a positive whole number"),
    (["check-model-args", "ARGS=--ripple -0.1"], "ripple '-0.1' is not a non-negative number"),
    (["sim", "CORNER=nokit"], "unknown corner 'nokit'"),
    (["sim", "CODE=9"], "replica code '9' is outside 0..7"),
    (["cal", "CORNER=nokit"], "unknown corner 'nokit'"),
    (["margins", "CORNER=nokit"], "unknown corner 'nokit'"),
    (["cellread", "CORNER=nokit"], "unknown corner 'nokit'"),
    (["ripple-window", "CORNER=nokit"], "unknown corner 'nokit'"),
    (["model", "CORNER=nokit"], "unknown corner 'nokit'"),
    (["model", "ARGS=--ripple 0.1 --draws -1000"], "draw count '-1000' is not a positive whole number"),
    (["check-supply", "VDD=5"], "supply VDD=5 is outside 1.2..1.98 V"),
    (["check-supply", "VDD=1.99"], "supply VDD=1.99 is outside 1.2..1.98 V"),
    (["check-supply", "VDD=1.1"], "supply VDD=1.1 is outside 1.2..1.98 V"),
    (["check-supply", "VDD=-1.8"], "supply VDD=-1.8 is outside 1.2..1.98 V"),
    (["check-supply", "VDD=1.8V"], "supply VDD=1.8V is outside 1.2..1.98 V"),
    (["check-supply", "TEMP=126"], "temperature TEMP=126 is outside -40..125 C"),
    (["check-supply", "TEMP=-41"], "temperature TEMP=-41 is outside -40..125 C"),
    (["check-supply", "TEMP=hot"], "temperature TEMP=hot is outside -40..125 C"),
    (["sim", "VDD=5"], "supply VDD=5 is outside 1.2..1.98 V"),
    (["sim", "TEMP=300"], "temperature TEMP=300 is outside -40..125 C"),
    (["cal", "VDD=5"], "supply VDD=5 is outside 1.2..1.98 V"),
    (["leak", "TEMP=-100"], "temperature TEMP=-100 is outside -40..125 C"),
    (["dies", "CORNER=nokit"], "unknown corner 'nokit'"),
    (["dies", "N=0"], "die count N='0' is not a positive whole number"),
    (["check-dies", "N=six"], "die count N='six' is not a positive whole number"),
    (["check-dies", "N=-2"], "die count N='-2' is not a positive whole number"),
])
def test_bad_argument_stops(args, message):
    done = make(*args)
    assert done.returncode != 0
    assert message in done.stdout + done.stderr


@pytest.mark.parametrize("args", [
    ["check-corner", "CORNER=sf"],
    ["check-code", "CODE=0"],
    ["check-code", "CODE=7"],
    ["check-supply", "VDD=1.5", "TEMP=37"],
    ["check-supply", "VDD=1.98", "TEMP=-40"],
    ["check-supply", "VDD=1.2", "TEMP=125"],
    ["check-model-args", "ARGS=--ripple 0.1 --draws 1000 --seed 3"],
    ["check-model-args", "ARGS=--ripple=1e-3 --draws=40"],
    ["check-dies", "N=4"],
])
def test_good_argument_passes(args):
    done = make(*args)
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout == ""
