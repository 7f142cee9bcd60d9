# ============================================================================
# test_sequencer_bench.py  the sequencer runner's figure and its errors
# ============================================================================
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*\S+\s*$", re.MULTILINE)


def copy_project(tmp_path):
    for folder in ("rtl", "tb"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    return tmp_path


def run(project):
    return subprocess.run(
        ["bash", "tb/run.sh", "out"], cwd=project, capture_output=True, text=True, timeout=60
    )


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_clean_bench_prints_one_figure(tmp_path):
    result = run(copy_project(tmp_path))
    assert result.returncode == 0, result.stderr
    assert FIGURE.findall(result.stdout) == ["failures"]
    assert result.stdout.splitlines()[-1] == "failures = 0"


def test_missing_count_fails_the_runner(tmp_path):
    project = copy_project(tmp_path)
    edit(project / "tb/sequencer_reset_tb.sv", 'report("sequencer_reset_tb");', "")
    result = run(project)
    assert result.returncode != 0
    assert "no failure count" in result.stderr
    assert not FIGURE.findall(result.stdout)


def test_compilation_error_fails_the_runner(tmp_path):
    project = copy_project(tmp_path)
    edit(project / "rtl/wakeup_sequencer.sv", "endmodule", "")
    result = run(project)
    assert result.returncode != 0
    assert "compilation failed" in result.stderr
    assert not FIGURE.findall(result.stdout)
