import pytest

from hamstim import nodeset

NODES = ["vdda", "xdut.x", "xdut.vcasn", "xdut.xcore.xtrim.unit4", "xdut.xcore.xtrim.casc4", "xdut.xcore.xtrim.mag"]


def solution(vdd, temp, code=0):
    """Node voltages that are exactly linear in supply and temperature, with a trim state of their own."""
    unit = 0.70 if code else 0.0
    return {"vdda": vdd, "xdut.x": vdd - 1.0 - 0.002 * temp, "xdut.vcasn": 1.4 + 0.001 * temp,
            "xdut.xcore.xtrim.unit4": unit, "xdut.xcore.xtrim.casc4": 0.70 if code else 1.04,
            "xdut.xcore.xtrim.mag": 2.15 if code > 0 else (2.5 if code < 0 else 2.27)}


def table():
    solutions = {(0, vdd, temp): solution(vdd, temp) for vdd in (3.0, 3.3, 3.6) for temp in (0.0, 27.0, 70.0)}
    solutions[(31, 3.3, 27.0)] = solution(3.3, 27.0, 31)
    solutions[(-31, 3.3, 27.0)] = solution(3.3, 27.0, -31)
    return solutions


@pytest.fixture
def typical():
    return nodeset.Typical(nodeset.read_table(nodeset.write_table(table(), "test table")))


def test_the_table_reads_back_what_was_written():
    written = table()
    read = nodeset.read_table(nodeset.write_table(written, "a\nb"))
    assert read.keys() == written.keys()
    for column, nodes in written.items():
        assert read[column] == pytest.approx(nodes, rel=1e-5)


def test_interpolation_is_exact_on_linear_nodes_inside_and_beyond_the_grid(typical):
    for vdd, temp in [(3.3, 27.0), (3.15, 10.0), (3.45, 50.0), (2.7, 27.0), (3.6, 85.0)]:
        at = typical.at(vdd, temp)
        assert at["vdda"] == pytest.approx(vdd)
        assert at["xdut.x"] == pytest.approx(vdd - 1.0 - 0.002 * temp)
        assert at["xdut.vcasn"] == pytest.approx(1.4 + 0.001 * temp)


def test_a_move_adds_the_typical_change_to_a_sample():
    sample = {node: volts + 0.05 for node, volts in solution(3.3, 27.0).items()}
    moved = nodeset.Typical(table()).move(sample, (3.3, 27.0), (3.0, 0.0))
    assert moved["xdut.x"] == pytest.approx(3.0 - 1.0 + 0.05)
    assert moved["xdut.vcasn"] == pytest.approx(1.4 + 0.05)


def test_logic_levels_of_a_negative_trim_code():
    nodes = nodeset.logic({}, nodeset.trim_inputs(-5), 3.3, 1.2)
    # -5: sign set, magnitude 00101
    assert nodes["xdut.t5"] == 3.3 and nodes["xdut.t5b"] == 0
    assert [nodes[f"xdut.t{bit}"] for bit in range(5)] == [3.3, 0, 3.3, 0, 0]
    assert nodes["xdut.xlt2.set"] == 3.3 and nodes["xdut.xlt2.setb"] == 0 and nodes["xdut.xlt2.inb"] == 0
    assert nodes["trim2"] == 1.2 and nodes["s_trim1"] == 0 and nodes["xdut.xlt1.inb"] == 1.2


def test_a_code_change_takes_the_switched_units_from_the_typical_state(typical):
    sample = {node: volts + 0.01 for node, volts in solution(3.3, 27.0).items()}
    positive = typical.recode(sample, 0, 16, 3.3, 27.0, 1.2)
    assert positive["xdut.xcore.xtrim.unit4"] == pytest.approx(0.70)
    assert positive["xdut.xcore.xtrim.mag"] == pytest.approx(2.15)
    assert positive["xdut.x"] == sample["xdut.x"]
    negative = typical.recode(sample, 0, -16, 3.3, 27.0, 1.2)
    assert negative["xdut.xcore.xtrim.mag"] == pytest.approx(2.5)
    # a unit that stays off keeps the sample's own value
    assert typical.recode(sample, 0, 5, 3.3, 27.0, 1.2)["xdut.xcore.xtrim.unit4"] == sample["xdut.xcore.xtrim.unit4"]


def test_nodeset_lines():
    assert nodeset.deck_lines({"xdut.x": 2.25, "ecap": 1.65}) == ".nodeset v(ecap)=1.65\n.nodeset v(xdut.x)=2.25\n"


@pytest.mark.parametrize("text", [
    "",
    "node\n",
    "name,code=0 vdd=3.3 temp=27\nx,1\n",
    "node,code=0 vdd=3.3\nx,1\n",
    "node,code=0 vdd=3.3 temp=27\nx,1,2\n",
    "node,code=0 vdd=3.3 temp=27\nx,nan\n",
    "node,code=0 vdd=3.3 temp=27\nx,one\n",
])
def test_a_garbled_table_fails(text):
    with pytest.raises(ValueError):
        nodeset.read_table(text)


def test_a_table_without_the_grid_or_the_trim_states_fails():
    solutions = table()
    del solutions[(-31, 3.3, 27.0)]
    with pytest.raises(nodeset.TableError):
        nodeset.Typical(solutions)
    solutions = table()
    del solutions[(0, 3.6, 70.0)]
    with pytest.raises(nodeset.TableError):
        nodeset.Typical(solutions)
    solutions = table()
    del solutions[(0, 3.0, 0.0)]["xdut.x"]
    with pytest.raises(nodeset.TableError):
        nodeset.Typical(solutions)


def test_the_committed_table_is_complete():
    from pathlib import Path
    path = Path(__file__).resolve().parent.parent / "benches" / "typical_op.csv"
    typical = nodeset.Typical(nodeset.read_table(path.read_text()))
    assert {"vdda", "xdut.x", "xdut.d", "xdut.vcasn"} <= typical.nodes
    assert sum(nodeset.trim_state(node, -31) is not None for node in typical.nodes) == 14
    assert typical.at(3.3, 27.0)["vdda"] == pytest.approx(3.3)


def test_a_node_the_table_lacks_keeps_the_sample_value(typical):
    sample = dict(solution(3.3, 27.0), **{"xdut.xcore.xtrim.unit3": 0.01})
    assert typical.recode(sample, 0, 8, 3.3, 27.0, 1.2)["xdut.xcore.xtrim.unit3"] == 0.01
    assert typical.move(sample, (3.3, 27.0), (3.0, 0.0))["xdut.xcore.xtrim.unit3"] == 0.01


def test_the_extracted_core_names_of_the_trim_array_have_their_states():
    assert nodeset.trim_state("xdut.xcore.xtrim_unit4", 16) == ("on", False)
    assert nodeset.trim_state("xdut.xcore.xtrim_casc2", -4) == ("on", True)
    assert nodeset.trim_state("xdut.xcore.xtrim_mag", -4) == (True, True)
    assert nodeset.trim_state("xdut.xcore.xtrim_unit0", 16) == ("off",)
    assert nodeset.trim_state("xdut.xcore.xamp_nno", 16) is None
