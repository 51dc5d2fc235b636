import os
import re
import subprocess
import sys
import textwrap

import pytest

from hamstim.ngspice import Session, SimulationError


@pytest.fixture(scope="module")
def session(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ngspice")
    (folder / "divider.sp").write_text(textwrap.dedent("""\
        * divider
        V1 a 0 2
        R1 a b 1k
        R2 b 0 3k
        .end
        """))
    os.chdir(folder)
    return Session(echo=lambda line: None)


def test_reads_a_node_voltage(session):
    session.command("source divider.sp")
    session.command("op")
    assert session.value("v(b)") == pytest.approx(1.5)
    assert session.value("v1#branch") == pytest.approx(-0.5e-3)


def test_reads_any_point_of_a_sweep(session):
    session.command("source divider.sp")
    session.command("dc v1 1 2 1")
    assert session.value("v(b)", 0) == pytest.approx(0.75)
    assert session.value("v(b)") == pytest.approx(1.5)
    assert session.nodes(0)["b"] == pytest.approx(0.75)
    with pytest.raises(SimulationError):
        session.value("v(b)", 2)


def test_a_missing_vector_fails(session):
    with pytest.raises(SimulationError):
        session.value("v(nowhere)")


def test_an_error_line_fails(session):
    with pytest.raises(SimulationError):
        session.command("source no_such_deck.sp")


def test_startup_loads_the_kit_models():
    from hamstim import ngspice
    lines = ngspice.startup()
    assert lines[0] == "set num_threads=1"
    assert sum(line.startswith("osdi ") for line in lines) == len(ngspice.OSDI)


def test_a_missing_kit_model_fails(tmp_path, monkeypatch):
    from hamstim import ngspice
    monkeypatch.setattr(ngspice, "KIT_MODELS", tmp_path)
    with pytest.raises(SimulationError):
        ngspice.startup()


def test_a_failing_command_bench_exits_with_one_line(capsys):
    from hamstim.ngspice import run_bench

    def main():
        raise SimulationError("Timestep too small")
    with pytest.raises(SystemExit) as stop:
        run_bench("pulse", main)
    assert stop.value.code == 1
    assert capsys.readouterr().err == "pulse bench failed: Timestep too small\n"


def test_a_command_bench_that_ends_well_does_not_exit(capsys):
    from hamstim.ngspice import run_bench
    run_bench("pulse", lambda: print("figure = 1"))
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "figure = 1"
    assert re.fullmatch(r"\* cpu time: \d+\.\d s", lines[1]) and len(lines) == 2


def test_the_cpu_time_counts_the_simulators_a_bench_waited_for():
    from hamstim.ngspice import cpu_seconds
    before = cpu_seconds()
    subprocess.run([sys.executable, "-c", "sum(range(3_000_000))"], check=True)
    assert cpu_seconds() - before > 0.02
