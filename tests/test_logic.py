import pytest

from hamstim import logic

SLACK = """OpenROAD 26Q2
corner slow
worst slack max 76.7888
worst slack min 0.3579
Startpoint: rst_n (input port clocked by clk)
corner fast
worst slack max 78.5374
worst slack min 0.0921
"""

ROUTE = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 184.
[INFO DRT-0195] Start 3rd optimization iteration.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
"""


def test_worst_slack_takes_each_check_from_its_worse_corner():
    assert logic.worst_slacks(SLACK) == (76.7888, 0.0921)


def test_worst_slack_does_not_depend_on_the_corner_order():
    swapped = SLACK.replace("corner slow", "corner x").replace("corner fast", "corner slow").replace("corner x", "corner fast")
    assert logic.worst_slacks(swapped) == (76.7888, 0.0921)
    negative = SLACK.replace("max 78.5374", "max -1.5").replace("min 0.3579", "min -0.02")
    assert logic.worst_slacks(negative) == (-1.5, -0.02)


@pytest.mark.parametrize("broken", [
    SLACK.replace("corner fast\n", ""),
    SLACK.replace("worst slack min 0.0921\n", ""),
    SLACK.replace("0.0921", "INF?"),
    SLACK.replace("worst slack max 78.5374\nworst slack min 0.0921", "worst slack min 0.0921\nworst slack max 78.5374"),
    "",
])
def test_worst_slack_refuses_a_missing_or_garbled_report(broken):
    with pytest.raises(logic.LogError):
        logic.worst_slacks(broken)


def test_route_violations_are_the_last_iteration():
    assert logic.route_violations(ROUTE) == 0
    assert logic.route_violations(ROUTE.replace("= 0.", "= 3.")) == 3


@pytest.mark.parametrize("broken", [
    ROUTE.replace("[INFO DRT-0198] Complete detail routing.\n", ""),
    "[INFO DRT-0198] Complete detail routing.\n",
    "",
])
def test_route_violations_refuse_an_unfinished_route(broken):
    with pytest.raises(logic.LogError):
        logic.route_violations(broken)


def test_count_reads_one_whole_number():
    assert logic.count("x\nfailures = 12\n", "failures") == 12
    assert logic.count("reset_unknowns = 0\n", "reset_unknowns") == 0


@pytest.mark.parametrize("broken", [
    "failures = x\n",
    "failures = -1\n",
    "failures = 1\nfailures = 0\n",
    "failures =\n",
    "",
])
def test_count_refuses_a_missing_or_garbled_figure(broken):
    with pytest.raises(logic.LogError):
        logic.count(broken, "failures")


def test_require_needs_the_closing_line():
    logic.require("failures = 0\nsequencer bench complete\n", "sequencer bench complete")
    with pytest.raises(logic.LogError):
        logic.require("failures = 0\n", "sequencer bench complete")


BENCH = """`timescale 1ns/1ps
module tb;
    initial begin
        $display("failures = %0d", 2);
        $display("bench complete");
        $finish;
    end
endmodule
"""


def run_bench(tmp_path, text):
    source = tmp_path / "tb.sv"
    source.write_text(text)
    return logic.simulate(tmp_path, "tb", [source], "tb", "bench complete", ["failures"])


def test_simulate_returns_the_printed_count(tmp_path):
    assert run_bench(tmp_path, BENCH) == {"failures": 2}


@pytest.mark.parametrize("broken", [
    BENCH.replace("endmodule", ""),
    BENCH.replace('$display("bench complete");', ""),
    BENCH.replace('"failures = %0d", 2', '"failures = %0d", 1\'bx'),
    BENCH.replace("$finish;", "$fatal(1, \"stopped\");"),
])
def test_simulate_fails_on_a_broken_bench(tmp_path, broken):
    with pytest.raises(logic.LogError):
        run_bench(tmp_path, broken)
