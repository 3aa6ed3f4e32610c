# Test support
"""What several tests share: the project's folders and a command runner that prints."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
CELLS = ["rampart_and2_1", "rampart_bias", "rampart_buf_1", "rampart_dlat_1", "rampart_end",
         "rampart_fill_1", "rampart_xor2_1"]


def run(command, folder=ROOT, environment=None):
    """Run a command, print it and its output, and return the result."""
    print(f"running: {' '.join(str(word) for word in command)}")
    result = subprocess.run([str(word) for word in command], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=300)
    if result.stdout:
        print(result.stdout.rstrip())
    if result.stderr:
        print(result.stderr.rstrip())
    print(f"exit status {result.returncode}")
    return result
