# ---------------------------------------------------------------------------
# test_posts.py : bench post scripts on missing and garbled records
# ---------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run_post(script, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.8")
    command = [sys.executable, str(ROOT / "benches" / script)]
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("script", ["wakeup_post.py", "sine_post.py", "hd3_post.py"])
@pytest.mark.parametrize("case", ["garbled", "missing"])
def test_post_fails_with_a_clear_error(script, case):
    result = run_post(script, CASES / case)
    assert result.returncode != 0
    assert script.replace(".py", "") in result.stderr
    assert "=" not in result.stdout
