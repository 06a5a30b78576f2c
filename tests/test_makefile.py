import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).parent.parent


def test_help_lists_every_target_once():
    text = (ROOT / "Makefile").read_text()
    targets = re.search(r"^\.PHONY: (.*)$", text, re.M).group(1).split()
    shown = subprocess.run(["make", "--no-print-directory", "help"], cwd=ROOT, capture_output=True, text=True, check=True)
    names = [line.split()[0] for line in shown.stdout.splitlines()]
    assert sorted(names) == sorted(targets)
    assert all(len(line.split(maxsplit=1)) == 2 for line in shown.stdout.splitlines())


def test_lists_come_from_the_descriptions():
    shown = subprocess.run(["make", "--no-print-directory", "-n", "views"], cwd=ROOT, capture_output=True, text=True,
                           check=True)
    assert "cp build/lib/osh_typ_1p20V_25C.lib build/lib/osh_slow_1p08V_125C.lib lib/" in shown.stdout
    assert "cp build/verilog/osh_ce2.v build/verilog/osh_tg.v build/verilog/osh_tlce.v verilog/" in shown.stdout
