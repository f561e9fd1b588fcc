import re
import subprocess

from conftest import ROOT


def test_sequencer_bench_in_icarus():
    done = subprocess.run(["make", "-s", "-C", str(ROOT / "rtl"), "bench"],
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    match = re.search(r"sequencer bench: (\d+) failures", done.stdout)
    assert match, done.stdout
    assert int(match.group(1)) == 0, done.stdout
