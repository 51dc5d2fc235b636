import pytest

from hamstim import linearity


def test_each_half_visits_every_code_once():
    assert sorted(linearity.code(step) for step in range(64)) == list(range(64))
    assert sorted(linearity.code(step) for step in range(64, 128)) == list(range(64))


def test_one_bit_changes_a_step():
    for step in range(1, 128):
        change = linearity.code(step) ^ linearity.code(step - 1)
        assert change in (0, 1, 2, 4, 8, 16, 32)


def test_a_step_outside_the_walk_fails():
    with pytest.raises(ValueError):
        linearity.code(128)


def test_sources_start_at_the_code_of_the_first_step():
    lines = linearity.sources(5, 1.2)
    levels = {line.split()[0]: float(line.split("pwl(")[1].split()[1]) for line in lines if "pwl(" in line}
    code = linearity.code(5)
    for bit in range(6):
        assert levels[f"VAMP{bit}"] == pytest.approx(1.2 * ((code >> bit) & 1))
    assert levels["VCATH"] == pytest.approx(1.2)
    assert levels["VANOD"] == 0


def test_an_anodic_start_holds_cathodic_off():
    lines = linearity.sources(70, 1.2)
    assert "VCATH s_cath 0 0" in lines
    assert "VANOD s_anod 0 1.2" in lines


def test_window_mean_of_a_ramp():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 2.0, 4.0, 6.0]
    assert linearity.window_mean(times, values, 0.5, 2.5) == pytest.approx(3.0)


def test_window_mean_outside_the_waveform_fails():
    with pytest.raises(ValueError):
        linearity.window_mean([0.0, 1.0], [0.0, 1.0], 0.5, 1.5)
    with pytest.raises(ValueError):
        linearity.window_mean([], [], 0.0, 1.0)


def test_measured_steps_stop_at_the_end_of_the_waveform():
    step = linearity.STEP
    times = [index * step / 10 for index in range(36)]
    values = [1e-3] * len(times)
    found = linearity.measured_steps(10, times, values)
    assert list(found) == [10, 11, 12]
    assert found[11] == pytest.approx(1e-3)


def test_dnl_of_an_ideal_transfer_is_zero():
    worst, lsb = linearity.dnl([code * 32e-6 for code in range(64)])
    assert worst == pytest.approx(0, abs=1e-9)
    assert lsb == pytest.approx(32e-6)


@pytest.mark.parametrize("code, error", [(31, 0.3), (32, -0.3), (5, 0.2)])
def test_dnl_finds_a_single_code_error(code, error):
    currents = [index * 32e-6 for index in range(64)]
    currents[code] += error * 32e-6
    worst, _ = linearity.dnl(currents)
    assert worst == pytest.approx(abs(error), rel=0.05)


def test_dnl_keeps_the_worse_of_two_errors_in_either_order():
    ideal = [index * 32e-6 for index in range(64)]
    first = list(ideal)
    first[10] += 0.1 * 32e-6
    first[40] += 0.4 * 32e-6
    second = list(ideal)
    second[10] += 0.4 * 32e-6
    second[40] += 0.1 * 32e-6
    assert linearity.dnl(first)[0] == pytest.approx(linearity.dnl(second)[0], rel=0.02)
    assert linearity.dnl(first)[0] == pytest.approx(0.4, rel=0.05)


def test_a_garbled_transfer_fails():
    with pytest.raises(ValueError):
        linearity.dnl([0.0] * 63)
    with pytest.raises(ValueError):
        linearity.dnl([float("nan")] * 64)
    with pytest.raises(ValueError):
        linearity.dnl([-index * 1e-6 for index in range(64)])


def test_transfers_need_every_step():
    steps = {step: 1e-6 for step in range(127)}
    with pytest.raises(ValueError):
        linearity.transfers(steps)


def test_transfers_give_cathodic_current_its_sign():
    steps = {step: (-1 if step < 64 else 1) * linearity.code(step) * 1e-6 for step in range(128)}
    cathodic, anodic = linearity.transfers(steps)
    assert cathodic[7] == pytest.approx(7e-6)
    assert anodic[7] == pytest.approx(7e-6)


def test_read_waveform():
    times, values = linearity.read_waveform(" 0.0 1e-3\n 1e-6 2e-3\n")
    assert times == [0.0, 1e-6]
    assert values == [1e-3, 2e-3]


@pytest.mark.parametrize("text", ["", "0.0\n", "0.0 1e-3 5\n", "0.0 nan\n", "1e-6 1\n0.0 1\n", "time i(ve)\n"])
def test_a_garbled_waveform_fails(text):
    with pytest.raises(ValueError):
        linearity.read_waveform(text)


def test_a_lead_holds_code_0_then_shifts_every_edge():
    plain = linearity.sources(70, 1.2)
    led = linearity.sources(70, 1.2, lead=linearity.STEP)
    amp0 = next(line for line in led if line.startswith("VAMP0"))
    # code(70) = 69 has bit 0 set: 0 V until the lead ends, then high
    assert amp0.startswith("VAMP0 s_amp0 0 pwl(0 0 2e-06 0 2.01e-06 1.2")
    # the first edge of bit 1 comes one step later, after the three points of the lead
    first_edge = next(line for line in plain if line.startswith("VAMP1")).split()[5]
    assert float(next(line for line in led if line.startswith("VAMP1")).split()[9]) == pytest.approx(
        float(first_edge) + linearity.STEP)


def test_measured_steps_after_a_lead_skip_it():
    times = [i * 1e-8 for i in range(0, 1001)]
    values = [1.0 if t < linearity.STEP else 2.0 for t in times]
    found = linearity.measured_steps(10, times, values, lead=linearity.STEP)
    assert found[10] == pytest.approx(2.0)
    assert found[10] != pytest.approx(linearity.measured_steps(10, times, values)[10])


def test_every_edge_of_a_walk_is_paced():
    lines = linearity.sources(0, 1.2)
    paces = [float(line.split("t0=")[1]) for line in lines if line.startswith("XPACE")]
    # 127 code edges less the one at step 64, where only the phase changes, and the two phase edges
    assert len(paces) == 128
    assert paces == sorted(paces)
    assert linearity.STEP in paces
    t64 = 64 * linearity.STEP
    assert t64 not in paces
    assert t64 - linearity.CATH_OFF in paces and t64 - linearity.DEAD in paces


def test_an_anodic_restart_changes_phase_within_its_lead():
    paces = linearity.edges(70, lead=linearity.STEP)
    lead = linearity.STEP
    assert paces[:3] == pytest.approx([lead - linearity.CATH_OFF, lead - linearity.DEAD, lead])
    assert len(paces) == 128 - 70 + 2
    assert len(linearity.edges(70)) == 128 - 71
    lines = linearity.sources(70, 1.2, lead=lead)
    cath = next(line for line in lines if line.startswith("VCATH"))
    anod = next(line for line in lines if line.startswith("VANOD"))
    # cathodic at code 0 first, then anodic before step 70 begins
    assert cath == "VCATH s_cath 0 pwl(0 1.2 1.9e-06 1.2 1.91e-06 0)"
    assert anod == "VANOD s_anod 0 pwl(0 0 1.95e-06 0 1.96e-06 1.2)"
    kinds = {float(line.split("t0=")[1]): line.split()[1] for line in lines if line.startswith("XPACE")}
    assert kinds[lead - linearity.CATH_OFF] == kinds[lead - linearity.DEAD] == "walkpacephase"
    assert "VANOD s_anod 0 1.2" in linearity.sources(70, 1.2)


def test_cleared_bits_get_the_long_pace_and_phase_edges_the_longest():
    lines = linearity.sources(0, 1.2)
    paces = {float(line.split("t0=")[1]): line.split()[1] for line in lines if line.startswith("XPACE")}
    # gray(2) = 3 and gray(3) = 2: bit 0 rises into step 1, falls into step 3
    assert paces[linearity.STEP] == "walkpace"
    assert paces[3 * linearity.STEP] == "walkpacelong"
    t64 = 64 * linearity.STEP
    assert paces[t64 - linearity.CATH_OFF] == "walkpacephase"
    assert paces[t64 - linearity.DEAD] == "walkpacephase"
    # the cathodic half clears 31 bits and the anodic half 32
    assert list(paces.values()).count("walkpacelong") == 63
    assert list(paces.values()).count("walkpacephase") == 2


def test_a_restart_lead_is_paced_short():
    late = linearity.late_edges(70, lead=linearity.STEP)
    assert linearity.STEP not in late
    assert late <= set(linearity.edges(70, lead=linearity.STEP))
    phase = set(linearity.phase_edges(70, lead=linearity.STEP))
    assert phase <= late
    assert sorted(linearity.late_edges(70)) == pytest.approx(sorted(t - linearity.STEP for t in late - phase))
