"""Net charge of the Verilog-A model against the transistors, on parameters from block runs of the same sample.

Every simulation here runs in one ngspice session on the run's header and netlist, so that all of them see one
mismatch sample.
"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hamstim import harmonics, model  # noqa: E402
from hamstim.ngspice import SimulationError, cpu_seconds, run_bench  # noqa: E402

import leakage  # noqa: E402

MODEL = ROOT / "build" / "model" / "hamstim.osdi"
PULSE = ROOT / "benches" / "pulse.sp"
HELD_NODESET = ROOT / "benches" / "compliance.nodeset"

# held-output run: (start, stop) of each averaging window, with the state it measures
SETTLE = 1.0e-6
HOLD = 1.5e-6
LEVELS = [0.0, 0.4, 0.7, 0.85, 0.95, 1.05]
CODES = [32, 16]

HEAD = """* {title}
.include {root}/cells/hamstim.sp
.include {netlist}
.include {root}/benches/fixture.sp
.include {header}
.include {nodeset}

VA VDDA 0 {{vdd}}
VD VDDD 0 {{vddd}}
"""

HELD = """VE ELEC 0 pwl({elec})
{amp}
VTRIM5 s_trim5 0 0
VTRIM4 s_trim4 0 0
VTRIM3 s_trim3 0 0
VTRIM2 s_trim2 0 0
VTRIM1 s_trim1 0 0
VTRIM0 s_trim0 0 0
VCATH s_cath 0 pwl({cath})
VANOD s_anod 0 pwl({anod})
VSHORT s_short 0 0

{pace}
.end
"""

TRANSFER = """VE ELEC 0 {{vdd/2}}
IIN 0 xdut.x 0
{controls}
.end
"""

# drive amplitudes of the transfer's harmonics: about a quarter of an lsb, 4 lsb and full scale at the input
DRIVES = [1e-6, 16e-6, 250e-6]
SWEEP = 260e-6

MODEL_FIXTURE = """* the model in the pulse bench's fixture
VRET retsrc 0 {vdd/2}
RRET retsrc RET 10
RAMP5 s_amp5 AMP5 1k
RAMP4 s_amp4 AMP4 1k
RAMP3 s_amp3 AMP3 1k
RAMP2 s_amp2 AMP2 1k
RAMP1 s_amp1 AMP1 1k
RAMP0 s_amp0 AMP0 1k
RTRIM5 s_trim5 TRIM5 1k
RTRIM4 s_trim4 TRIM4 1k
RTRIM3 s_trim3 TRIM3 1k
RTRIM2 s_trim2 TRIM2 1k
RTRIM1 s_trim1 TRIM1 1k
RTRIM0 s_trim0 TRIM0 1k
RCATH s_cath CATH 1k
RANOD s_anod ANOD 1k
RSHORT s_short SHORT 1k
VIR RETPIN RET 0
NDUT ELEC RETPIN VDDD AMP5 AMP4 AMP3 AMP2 AMP1 AMP0 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CATH ANOD SHORT hamstim_fit
.include {card}
.subckt pace t0=0
R1 p 0 1
.ends pace
"""

MEASURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)")


class Schedule:
    """Control edges and averaging windows of the held-output run, in time order."""

    def __init__(self, vdd, vddd):
        self.vdd, self.vddd = vdd, vddd
        self.time, self.windows, self.edges = 1e-6, [], []
        self.elec = [(0.0, vdd / 2)]
        self.code = [(0.0, 0)]
        self.cath, self.anod = [(0.0, 0)], [(0.0, 0)]
        self.marks, self.volts = {}, {}

    def edge(self, trace, value, mark=None):
        trace.append((self.time, trace[-1][1]))
        trace.append((self.time + 10e-9, value))
        self.edges.append(self.time)
        if mark:
            # the middle of the 10 ns ramp, where the model's input decode switches
            self.marks[mark] = self.time + 5e-9

    def hold(self, name, volts=0.0, settle=SETTLE):
        if volts != self.elec[-1][1] - self.vdd / 2:
            self.elec.append((self.time, self.elec[-1][1]))
            self.elec.append((self.time + 100e-9, self.vdd / 2 + volts))
        stop = self.time + settle + HOLD - SETTLE + 0.5e-6
        self.windows.append((name, stop - 0.5e-6, stop))
        self.volts[name] = volts
        self.time = stop

    def build(self):
        # full scale loaded 2 us ahead of the cathodic phase, as the sequencer does
        self.edge(self.code, 63)
        self.time += 2e-6
        for side, trace, sign in (("cath", self.cath, -1), ("anod", self.anod, 1)):
            self.edge(trace, 1, mark=f"{side}_start")
            self.hold(f"{side}_63_0", settle=2e-6)
            for volts in LEVELS[1:]:
                self.hold(f"{side}_63_{volts:g}", sign * volts)
            self.hold(f"{side}_back", 0.0)
            for code in CODES:
                self.edge(self.code, code)
                self.hold(f"{side}_{code}_0")
            self.edge(self.code, 63)
            self.hold(f"{side}_63_end")
            self.edge(trace, 0, mark=f"{side}_end")
            self.time += 1.2e-6
        self.stop = self.time
        return self

    def deck(self, netlist, header):
        pwl = lambda trace, scale: " ".join(f"{t:.9g} {v * scale:.9g}" for t, v in trace)
        amp = []
        for bit in range(5, -1, -1):
            trace = [(t, (code >> bit) & 1) for t, code in self.code]
            amp.append(f"VAMP{bit} s_amp{bit} 0 pwl({pwl(trace, self.vddd)})")
        pace = "\n".join(f"XPACE{index} pace t0={edge:.9g}" for index, edge in enumerate(self.edges, 1))
        head = HEAD.format(title="phase currents with ELEC held", root=ROOT, netlist=netlist, header=header,
                           nodeset=HELD_NODESET)
        return head + HELD.format(elec=pwl(self.elec, 1.0), amp="\n".join(amp), cath=pwl(self.cath, self.vddd),
                                  anod=pwl(self.anod, self.vddd), pace=pace)


def pulse_deck(includes):
    """The pulse bench's deck with its includes replaced: the electrode, sources, timing and charge measures stay."""
    lines = []
    for line in PULSE.read_text().splitlines():
        if line.startswith(".include"):
            continue
        if "xdut." in line:
            # the model has no inner nodes; the transistors' switch gates are the pulse bench's business
            continue
        lines.append(line)
    return "\n".join(lines[:1] + includes + lines[1:]) + "\n"


def measures(session, start):
    found = {}
    for line in session.lines[start:]:
        match = MEASURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    for name in ("net_charge_pct", "q_net", "i_cath", "i_anod"):
        if name not in found:
            raise SimulationError(f"the pulse printed no {name}")
    return found


def run_pulse(session, folder, name, includes):
    path = folder / f"{name}.sp"
    path.write_text(pulse_deck(includes))
    session.command(f"source {path}")
    start = len(session.lines)
    session.command("run")
    found = measures(session, start)
    session.command(f"wrdata {folder / name}.dat i(vie)")
    return found


def transfer(session, folder, netlist, header):
    """Electrode current against a current forced into X, ELEC held at RET, swept out from zero both ways."""
    controls = "\n".join(f"V{name.upper()} s_{name} 0 0" for name in leakage.INPUTS)
    path = folder / "transfer.sp"
    head = HEAD.format(title="push-pull transfer, current forced into X at zero amplitude", root=ROOT, netlist=netlist,
                       header=header, nodeset=HELD_NODESET)
    path.write_text(head + TRANSFER.format(controls=controls))
    session.command(f"source {path}")
    points = {}
    for stop, step in ((SWEEP, 0.5e-6), (-SWEEP, -0.5e-6)):
        session.command(f"dc iin 0 {stop:g} {step:g}")
        # the library session matches element names in lower case only; i(ve) flows into ELEC from the source,
        # so the electrode current is its negative
        for forced, current in zip(session.vector("i-sweep"), session.vector("i(ve)")):
            points[round(forced * 1e9)] = -current
    inputs = sorted(points)
    return [value * 1e-9 for value in inputs], [points[value] for value in inputs]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, temp, vddd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDDD"])
    netlist, header = os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_HEADER"]
    if not MODEL.is_file():
        raise SimulationError(f"no compiled model {MODEL} (make model)")
    bench = leakage.open_bench(folder, vddd)
    session = bench.session
    session.command(f"osdi '{MODEL}'")

    # offset against trim code, zero amplitude
    # the first operating point at the trim's own condition and code 0, as the leakage bench starts, because a
    # start from the typical table at another code or corner can fail at some samples
    bench.at_trim(0)
    currents = {code: bench.current(code, vdd, temp) for code in (0, model.TRIM_PROBE, -model.TRIM_PROBE)}
    parameters = model.offset(currents)
    print(f"* offsets: {cpu_seconds():.1f} s")

    # phase currents with ELEC held
    schedule = Schedule(vdd, vddd).build()
    path = folder / "held.sp"
    path.write_text(schedule.deck(netlist, header))
    session.command(f"source {path}")
    session.command("save i(ve)")
    session.command(f"tran 50n {schedule.stop:.9g} 0 200n")
    times, current = session.vector("time"), session.vector("i(ve)")
    # i(ve) is the current into ELEC from the source, the amplifier's output less the offset
    level = {name: model.window_mean(times, current, start, stop) for name, start, stop in schedule.windows}
    magnitude = {name: abs(value + parameters["offset"]) for name, value in level.items()}
    (folder / "held.csv").write_text("window,elec_minus_ret_v,phase_current_a\n" + "".join(
        f"{name},{schedule.volts[name]:.4f},{magnitude[name]:.9e}\n" for name, _, _ in schedule.windows))
    for side in ("cath", "anod"):
        settled = level[f"{side}_63_end"] + parameters["offset"]
        start, end = schedule.marks[f"{side}_start"], schedule.marks[f"{side}_end"]
        parameters[f"start_{side}"] = model.edge_lag(times, current, parameters["offset"], settled, start, 1.5e-6, rising=True)
        parameters[f"end_{side}"] = model.edge_lag(times, current, parameters["offset"], settled, end, 1.0e-6, rising=False)
    for side in ("cath", "anod"):
        volts = [(-v if side == "cath" else v) for v in LEVELS]
        ratios = [magnitude[f"{side}_63_{v:g}"] / magnitude[f"{side}_63_0"] for v in LEVELS]
        shape = model.compliance_shape(volts, ratios, side)
        codes = {63: magnitude[f"{side}_63_0"]}
        codes.update({code: magnitude[f"{side}_{code}_0"] for code in CODES})
        parameters.update(model.gain(codes, shape.pop(f"at_ret_{side}"), side))
        print(f"* {side}: compliance fit error {shape.pop(f'fit_error_{side}') * 100:.3f} % at worst; "
              f"return to RET {magnitude[f'{side}_back'] / magnitude[f'{side}_63_0'] - 1:+.2e}")
        parameters.update(shape)
    (folder / "model.params").write_text(model.card(parameters))
    print(f"* held-output run: {cpu_seconds():.1f} s")

    # push-pull transfer and its harmonics
    inputs, outputs = transfer(session, folder, netlist, header)
    shifts = {drive: harmonics.drive_table(inputs, outputs, drive) for drive in DRIVES}
    print(f"* transfer: {cpu_seconds():.1f} s")

    # transistors' pulse
    transistors = run_pulse(session, folder, "pulse_transistors",
                            [f".include {ROOT}/cells/hamstim.sp", f".include {netlist}",
                             f".include {ROOT}/benches/fixture.sp", f".include {header}",
                             f".include {ROOT}/benches/pulse.nodeset"])

    # model's pulse
    (folder / "model_fixture.sp").write_text(MODEL_FIXTURE.replace("{card}", str(folder / "model.params")))
    fitted = run_pulse(session, folder, "pulse_model", [f".include {folder / 'model_fixture.sp'}", f".include {header}"])

    for name, value in sorted(parameters.items()):
        print(f"model_{name} = {value:.6g}")
    print(f"model_trim_step_na = {parameters['trim_step'] * 1e9:.3f}")
    print(f"model_gain_asymmetry_pct = {(parameters['gain_anod'] / parameters['gain_cath'] - 1) * 100:.4f}")
    for drive, (shift, second) in shifts.items():
        print(f"transistor_transfer_shift_ua_{drive * 1e6:g}u = {shift * 1e6:.5f}")
        print(f"transistor_transfer_second_ua_{drive * 1e6:g}u = {second * 1e6:.5f}")
    print(f"transistor_i_cath_ma = {transistors['i_cath'] * 1e3:.5f}")
    print(f"transistor_i_anod_ma = {transistors['i_anod'] * 1e3:.5f}")
    print(f"model_i_cath_ma = {fitted['i_cath'] * 1e3:.5f}")
    print(f"model_i_anod_ma = {fitted['i_anod'] * 1e3:.5f}")
    transistor_net = 100 * transistors["q_net"] / (2e-3 * 50e-6)
    model_net = 100 * fitted["q_net"] / (2e-3 * 50e-6)
    print(f"transistor_net_charge_pct = {transistor_net:.4f}")
    print(f"model_net_charge_pct = {model_net:.4f}")
    print(f"imbalance_delta_pp = {abs(model_net - transistor_net):.4f}")


if __name__ == "__main__":
    run_bench("model", main)
