import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))


def run_measure(script, *args, env=None):
    """Run measure/SCRIPT as signoff's post does; returns (exit code, {figure: [values]}, stdout+stderr)."""
    full_env = dict(os.environ)
    full_env.update(env or {})
    proc = subprocess.run([sys.executable, os.path.join(ROOT, "measure", script), *args],
                          capture_output=True, text=True, env=full_env, timeout=120)
    figures = {}
    for line in proc.stdout.splitlines():
        if " = " in line and not line.startswith(("#", "measure error")):
            name, value = line.split(" = ", 1)
            figures.setdefault(name.strip(), []).append(float(value))
    return proc.returncode, figures, proc.stdout + proc.stderr


@pytest.fixture
def measure_cli():
    return run_measure
