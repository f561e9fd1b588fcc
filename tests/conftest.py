import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "sizing"))
sys.path.insert(0, str(ROOT / "benches"))


def run_case(tmp_path, case, params, edit=None, measure="measure_settle.spice", folder="benches/include"):
    """Run a synthetic deck of tests/cases with a measurement include and .param lines."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise RuntimeError("ngspice is not on PATH")
    text = (ROOT / "tests" / "cases" / case).read_text()
    text = text.replace("MEASURE", str(ROOT / folder / measure))
    if edit:
        text = re.sub(edit[0], edit[1], text, flags=re.MULTILINE)
    (tmp_path / case).write_text(text)
    (tmp_path / "params.spice").write_text("".join(f".param {k}={v}\n" for k, v in params.items()))
    done = subprocess.run([ngspice, "-b", case], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120)
    return done.stdout + done.stderr
