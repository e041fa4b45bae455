"""The CI entry point's step function passes its command's status on"""

import subprocess
from pathlib import Path

import pytest

RUN = Path(".ci/run")


def step_status(command):
    """Run the step function of .ci/run alone, as the check step calls it, and return the status it leaves."""
    text = RUN.read_text()
    start = text.index("step() {")
    end = text.index("\n}\n", start) + 3
    script = "set -euo pipefail\n" + text[start:end] + f"status=0\nstep name {command} || status=$?\necho \"status=$status\"\n"
    done = subprocess.run(["bash", "-c", script], capture_output=True, text=True, check=False)
    return int(done.stdout.strip().splitlines()[-1].split("=")[1]), done.stdout


@pytest.mark.parametrize("command, expected", [("true", 0), ("false", 1), ("exit 3", 3)])
def test_step_keeps_the_status_of_its_command(command, expected):
    status, output = step_status(f"bash -c '{command}'")
    assert status == expected
    assert "== name took" in output
