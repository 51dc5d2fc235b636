import subprocess
import textwrap
import tomllib
from pathlib import Path

import pytest

from hamstim.ngspice import Session, SimulationError

ROOT = Path(__file__).resolve().parent.parent

# node c is held by a capacitor alone, so Newton, gmin and source stepping all meet a singular matrix and only
# the transient fallback gives it a value
DECK = textwrap.dedent("""\
    * operating point only through the transient fallback
    V1 a 0 1
    R1 a b 1k
    C1 b c 1p
    .op
    .end
    """)


def test_a_session_refuses_a_fallback_point(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "fallback.sp").write_text(DECK)
    session = Session(echo=lambda line: None)
    session.command("source fallback.sp")
    # ngspice's own default, set again in case an earlier session of this process switched the fallback off
    session.command("optran 1 1 1 100n 10u 0")
    with pytest.raises(SimulationError, match="Transient op started"):
        session.command("op")


def test_the_deck_benches_run_without_the_fallback(tmp_path):
    init = tomllib.loads((ROOT / "signoff" / "hamstim.toml").read_text())["spice"]["init"]
    assert any(line.split()[:1] == ["optran"] for line in init)
    (tmp_path / ".spiceinit").write_text("\n".join(init) + "\n")
    (tmp_path / "fallback.sp").write_text(DECK)
    run = subprocess.run(["ngspice", "-b", "fallback.sp"], cwd=tmp_path, capture_output=True, text=True)
    log = run.stdout + run.stderr
    assert "source stepping failed" in log
    assert "Transient op" not in log
    assert "Error: The operating point could not be simulated successfully" in log
