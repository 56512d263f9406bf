"""Model bench: block runs at one corner, the settling model against the transistor step, and noise."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.integrate import cumulative_trapezoid

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import channel_bench as bench  # noqa: E402
import post  # noqa: E402
import post_loop  # noqa: E402
import settling as model  # noqa: E402

STEP_CODES = (100, 920)
CU_NOMINAL = 139.8e-15                # MDAC unit as drawn
C_AZ_NOMINAL = 1.0e-12                # offset store on R, the same MIM as the MDAC
C_OUT = 200e-15 + 160e-15             # OUT's wire load and the open S1
A1_SPAN = 0.5                         # X swept this far either side of R
X_STEP = 0.8                          # about X's excursion in the 2 V step
X_STEP_TIME = 10.5e-9
# A1's own saturation current is read after the X step and before As1 acts
SATURATION_WINDOW = (2.5e-9, 6e-9)
Y_SWEEP = (0.7, 2.3, 0.02)            # beyond both clamps at every corner
OUT_STEP = 0.1
BETA_FREQUENCY = 1e6                  # far below the bus pole, so the bus is AC ground
COUPLING_FREQUENCY = 10e6             # far above the gates' 1 Gohm DC paths
# noise slower than a line is an offset that the reset removes
NOISE_LOW = 1 / (bench.LINE_CLOCKS * bench.CLOCK_PERIOD)
NOISE_HIGH = 1e9
SIMULATION_MINUTES = 15


class Corner:
    """Run folder, decks' includes, supply and temperature that signoff sets for one corner."""

    def __init__(self, environment):
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
        missing = [name for name in names if not environment.get(name)]
        if missing:
            raise SystemExit(f"model bench: {', '.join(missing)} not set; run it through signoff")
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not Path(environment[name]).is_file():
                raise SystemExit(f"model bench: {name} names no file: {environment[name]}")
        try:
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.temperature = float(environment["SIGNOFF_TEMP"])
        except ValueError as error:
            raise SystemExit(f"model bench: unreadable supply or temperature ({error})")
        self.run = Path(environment["SIGNOFF_DIR"])
        self.header = environment["SIGNOFF_HEADER"]
        self.netlist = environment["SIGNOFF_NETLIST"]


corner = None


# decks

def preamble(title):
    return f"* {title}\n.include {corner.header}\n.include {corner.netlist}\n"


def replace_once(text, old, new):
    if text.count(old) != 1:
        raise SystemExit(f"model bench: expected one '{old}' in a bench file, found {text.count(old)}")
    return text.replace(old, new)


def fixture():
    return (ROOT / "benches/channel_fixture.sp").read_text().replace("$ROOT", str(ROOT))


def amplifier_net(path):
    """An inner net of the amplifier as the netlist spells it: xamp.xa2.gn, or xamp.xa2_gn when extracted."""
    block, net = path.split(".")
    found = re.search(r"(?ms)^\.subckt amplifier\b(.*?)^\.ends", Path(corner.netlist).read_text().lower())
    if not found:
        raise SystemExit("model bench: no amplifier subcircuit in the netlist")
    if re.search(rf"(?m)^{block}\s", found.group(1)):
        return f"xamp.{block}.{net}"
    flat = f"{block}_{net}"
    if not re.search(rf"\b{flat}\b", found.group(1)):
        raise SystemExit(f"model bench: the extracted amplifier has no net {flat}")
    return f"xamp.{flat}"


def loop_body(code=512):
    """benches/loop.sp's analog path without its control section."""
    body = (ROOT / "benches/loop.sp").read_text().split("\n", 1)[1].split(".control")[0]
    for path in ("xa2.gn", "xa2.gp", "xa2.vbp"):
        body = body.replace(f"xamp.{path}", amplifier_net(path))
    return replace_once(body, ".param code=512 sample=1", f".param code={code} sample=1")


def amplifier_alone():
    """The amplifier and its bias in the sample phase, R at its reset level, A2's gates on their stored shift."""
    return f"""vdd_source vdd 0 {{vdd}}
vddo_source vddo 0 {{vdd}}
vss_source vss 0 0
vsso_source vsso 0 0
vcom vcom 0 1.5
vsy sy 0 0
vsyb syb 0 {{vdd}}
vrf rf 0 0
vrfb rfb 0 {{vdd}}
xbias ib1 ib2 ib3 ib4 vdd vss bias
xamp x out vcom sy syb rf rfb ib1 ib2 ib3 ib4 vdd vss vddo vsso amplifier
vr xamp.r 0 1.5
egate_n gate_n_hold 0 vol='v(xamp.y) + v(ib4) - v(xamp.r)'
rdc_gate_n {amplifier_net('xa2.gn')} gate_n_hold 1g
egate_p gate_p_hold 0 vol='v(xamp.y) + v({amplifier_net('xa2.vbp')}) - v(xamp.r)'
rdc_gate_p {amplifier_net('xa2.gp')} gate_p_hold 1g
"""


def run(name, deck):
    path = corner.run / f"{name}.sp"
    path.write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=corner.run, capture_output=True, text=True,
                                timeout=SIMULATION_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise SystemExit(f"model bench: {name} ran past {SIMULATION_MINUTES} minutes")
    log = result.stdout + result.stderr
    (corner.run / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"(?im)^\s*error|simulation interrupted|doAnalyses: TRAN|"
                                           r"timestep too small", log):
        raise SystemExit(f"model bench: ngspice failed on {name}.sp, see {name}.log")


def table(name):
    path = corner.run / name
    if not path.is_file():
        raise SystemExit(f"model bench: {name} was not written")
    try:
        return bench.read_table(path)
    except ValueError as error:
        raise SystemExit(f"model bench: {error}")


# transistor step

def worst_by_edge(results):
    """The worst rising and the worst falling settling time of (rising, time) pairs."""
    times = {True: [], False: []}
    for rising, value in results:
        if value is None:
            raise SystemExit("model bench: a transistor step did not settle within its column")
        times[bool(rising)].append(float(value))
    if not times[True] or not times[False]:
        raise SystemExit("model bench: the steps lack a rising or a falling edge")
    return max(times[True]), max(times[False])


def transistor_settling():
    """Rise and fall settling of benches/settle.sp, with the fixture built in as benches/dc.py does."""
    text = (ROOT / "benches/settle.sp").read_text()
    body = text.split("\n", 1)[1].split(".control")[0]
    body = replace_once(body, ".include ../circuits/channel.sp", f".include {ROOT / 'circuits/channel.sp'}")
    body = replace_once(body, ".include channel_fixture.sp", fixture()).replace("$ROOT", str(ROOT))
    # the model needs the output and the supply currents only, not the device voltages' saves
    body = replace_once(body, ".include codes/settle_saves.sp", "")
    transient = re.search(r"(?m)^tran .*$", text)
    if not transient:
        raise SystemExit("model bench: no tran line in benches/settle.sp")
    vectors = "v(vc) v(vcom) v(vrt) v(vrb) i(vddo_source) i(vsso_source)"
    run("model_settle", preamble("transistor settling of the 2 V steps") + body + f""".control
set num_threads=1
save {vectors}
{transient.group(0)}
set wr_singlescale
set wr_vecnames
wrdata model_settle.dat {vectors}
.endc
.end
""")
    return transistor_steps(table("model_settle.dat"), bench.SCHEDULES["settle"]()[0])


def transistor_steps(data, line):
    """Worst rise and fall settling in ns and A2's peak currents of a settle-deck table."""
    rise, fall = worst_by_edge(post.step_times(data, line, range(1, len(line.codes))))

    # A2's largest currents over the steps, as the slew bench reads them
    time = data[bench.table_scale(data)]
    window = (time >= line.load_time(1)) & (time <= line.end_time(len(line.codes) - 1))
    peaks = {"transistor_source_ma": float(np.max(-data["i(vddo_source)"][window])) * 1e3,
             "transistor_sink_ma": float(np.max(data["i(vsso_source)"][window])) * 1e3}
    return rise, fall, peaks


# block runs

def front_end():
    """DAC charge into X after each code's clock edge, with X and OUT held at COM.

    The channel runs without its amplifier and bias, so the string, the MDAC, the level shifters
    and the sequencer are those of the settle deck.
    """
    channel = (ROOT / "circuits/channel.sp").read_text()
    for instance in ("xamp", "xbias"):
        channel, count = re.subn(rf"(?m)^{instance} .*\n", "", channel)
        if count != 1:
            raise SystemExit(f"model bench: circuits/channel.sp has {count} lines for {instance}")
    (corner.run / "channel_front.sp").write_text(channel)
    line = bench.SCHEDULES["settle"]()[0]
    stop = line.end_time(2) + 2e-9
    vectors = "i(vhold_x) v(vcom) v(vrt) v(vrb)"
    run("model_front", preamble("DAC charge into X after each code's clock edge") + f"""vprofile profile 0 1
vrst_source rst_s 0 pwl(0 0 30n 0 31n {{vddc}})
vcom_source vcom_s 0 1.5
.model vector_source d_source(input_file="{ROOT / 'benches/codes/settle.txt'}")
.include channel_front.sp
{fixture()}
vhold_x xchan.x vcom 0
vhold_out out vcom 0
.control
set num_threads=1
save {vectors}
tran 0.5n {stop * 1e6:.4f}u 0 1n
set wr_singlescale
set wr_vecnames
wrdata model_front.dat {vectors}
.endc
.end
""")
    data = table("model_front.dat")
    time = data[bench.table_scale(data)]
    charge = cumulative_trapezoid(data["i(vhold_x)"], time, initial=0.0)
    pins = {name: bench.value_at(data, f"v({name})", line.end_time(2)) for name in ("vrt", "vrb", "vcom")}

    fronts, capacitances, figures = {}, [], {}
    for column in (1, 2):
        start, end = line.load_time(column), line.end_time(column)
        before, after = np.interp(start, time, charge), np.interp(end, time, charge)
        tap_step = (line.codes[column] - line.codes[column - 1]) * (pins["vrt"] - pins["vrb"]) / model.CODES
        capacitances.append(abs(after - before) / abs(tap_step))
        edge = "rise" if bench.output_rises(line.codes[column - 1], line.codes[column]) else "fall"
        try:
            fronts[edge], misfit = model.fit_front_end(time, (charge - before) / (after - before), start)
        except ValueError as error:
            raise SystemExit(f"model bench: {edge} step of the front end: {error}")
        figures[f"{edge}_delay_ns"] = fronts[edge].delay * 1e9
        figures[f"{edge}_bus_tau_ns"] = fronts[edge].tau * 1e9
        figures[f"{edge}_bus_misfit_pct"] = misfit * 100
    return fronts, float(np.mean(capacitances)), pins, figures


def loop_gains():
    """Sample-phase loop gain at the two step codes, and the feedback factor."""
    control = ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    for code in STEP_CODES:
        control += f"""alterparam code = {code}
reset
ac dec 40 1k 1g
let loop_gain = -v(xf) / v(xa)
let re = real(loop_gain)
let im = imag(loop_gain)
let beta = mag(v(xf) / v(out))
wrdata model_loop_{code}.dat re im beta
"""
    run("model_loop", preamble("sample-phase loop gain at the step codes") + loop_body() + control + ".endc\n.end\n")

    results = {}
    for code in STEP_CODES:
        data = table(f"model_loop_{code}.dat")
        frequency = data[bench.table_scale(data)]
        gain = data["re"] + 1j * data["im"]
        try:
            crossing, margin = post_loop.phase_margin(frequency, gain)
        except ValueError as error:
            raise SystemExit(f"model bench: loop gain at code {code}: {error}")

        def at(name, where):
            return float(np.interp(np.log(where), np.log(frequency), data[name]))

        results[code] = {"frequency": frequency, "gain": gain, "crossover": crossing, "margin": margin,
                         "beta": at("beta", BETA_FREQUENCY)}
    return results


def gate_coupling():
    """How much of Y's and of OUT's swing reaches A2's gates, and the capacitance from OUT into Y.

    Y and OUT are driven in turn with the other held. The gates float above a few hertz, so each
    ratio is that of the capacitors around the gate, Cgd included.
    """
    gate_p, gate_n = amplifier_net("xa2.gp"), amplifier_net("xa2.gn")
    run("model_gates", preamble("A2's gates against Y and OUT") + amplifier_alone() + f"""vx x 0 1.5
.param from_y=1
vy xamp.y 0 1.5 ac {{from_y}}
vout out 0 1.5 ac {{1 - from_y}}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 10 {COUPLING_FREQUENCY:.6g} {2 * COUPLING_FREQUENCY:.6g}
let p = real(v({gate_p}))
let n = real(v({gate_n}))
wrdata model_gates_y.dat p n
alterparam from_y=0
reset
ac dec 10 {COUPLING_FREQUENCY:.6g} {2 * COUPLING_FREQUENCY:.6g}
let p = real(v({gate_p}))
let n = real(v({gate_n}))
let miller = imag(i(vy)) / (2 * pi * real(frequency))
wrdata model_gates_out.dat p n miller
.endc
.end
""")
    from_y, from_out = table("model_gates_y.dat"), table("model_gates_out.dat")
    # the held Y's source takes the current that OUT pushes through A2's gates
    return {"shift_p": float(from_y["p"][0]), "shift_n": float(from_y["n"][0]),
            "miller_p": float(from_out["p"][0]), "miller_n": float(from_out["n"][0]),
            "c_miller": abs(float(from_out["miller"][0]))}


def amplifier_curves():
    """A1's current into a held Y against X, and A2's two currents and Y's clamp against Y and OUT."""
    low, high, step = Y_SWEEP
    run("model_curves", preamble("A1 and A2 large-signal curves") + amplifier_alone() + f"""vx x 0 1.5
vy xamp.y 0 1.5
vout out 0 1.5
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vx {1.5 - A1_SPAN} {1.5 + A1_SPAN} 0.005
let a1 = i(vy)
wrdata model_a1.dat a1
dc vy {low} {high} {step} vout 0 {corner.vdd:.4f} {OUT_STEP}
let source = -i(vddo_source)
let sink = i(vsso_source)
let clamp = i(vy)
wrdata model_a2.dat source sink clamp
.endc
.end
""")
    a1 = table("model_a1.dat")
    a1_curve = model.Curve("A1 current", a1[bench.table_scale(a1)] - 1.5, a1["a1"])

    # the sweep runs Y fastest, then OUT from 0 V to the supply
    a2 = table("model_a2.dat")
    levels = np.round(np.arange(low, high + step / 2, step), 6)
    outputs = np.round(np.arange(0.0, corner.vdd + OUT_STEP / 2, OUT_STEP), 6)
    outputs = outputs[outputs <= corner.vdd + 1e-9]
    swept = a2[bench.table_scale(a2)]
    if swept.size != levels.size * outputs.size or not np.allclose(swept[:levels.size], levels, atol=1e-6):
        raise SystemExit(f"model bench: the A2 table has {swept.size} rows for {levels.size} x {outputs.size}")
    shape = (outputs.size, levels.size)
    source = model.Surface("A2 source", levels, outputs, a2["source"].reshape(shape).T)
    sink = model.Surface("A2 sink", levels, outputs, a2["sink"].reshape(shape).T)
    # the clamp does not see OUT; A1's current at X = R is taken out of it
    clamp = model.Curve("Y clamp", levels, a2["clamp"].reshape(shape)[0] - a1_curve(0.0))
    return a1_curve, clamp, source, sink


def boost_runs():
    """A1's current into a held Y after X steps from rest by X_STEP each way, with As1 free."""
    run("model_boost", preamble("A1 and As1 after steps of X") + amplifier_alone() + f""".param direction=1
vx x 0 pwl(0 1.5 {X_STEP_TIME - 0.5e-9:.4g} 1.5 {X_STEP_TIME:.4g} {{1.5 + {X_STEP}*direction}})
vy xamp.y 0 1.5
vout out 0 1.5
.option method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 160n 0 0.2n
wrdata model_boost_up.dat i(vy) v(x)
alterparam direction=-1
reset
tran 0.1n 160n 0 0.2n
wrdata model_boost_down.dat i(vy) v(x)
.endc
.end
""")
    runs, plateaus = [], []
    for name in ("model_boost_up.dat", "model_boost_down.dat"):
        data = table(name)
        time = data[bench.table_scale(data)]
        early = (time > X_STEP_TIME + SATURATION_WINDOW[0]) & (time < X_STEP_TIME + SATURATION_WINDOW[1])
        if early.sum() < 5:
            raise SystemExit(f"model bench: {name} has too few points after the step")
        plateaus.append(float(np.median(np.abs(data["i(vy)"][early]))))
        runs.append((time, data["v(x)"] - 1.5, data["i(vy)"]))
    return runs, float(np.mean(plateaus))


# noise

def read_raw(path):
    """Vectors of an ASCII ngspice raw file."""
    lines = Path(path).read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split("\t")[2] for index in range(count)]
        values = " ".join(lines[lines.index("Values:") + 1:]).split()
    except (StopIteration, ValueError, IndexError) as error:
        raise SystemExit(f"model bench: {path} is not an ASCII raw file ({error})")
    if len(values) != points * (count + 1):
        raise SystemExit(f"model bench: {path} holds {len(values)} numbers for {points} x {count}")
    try:
        data = np.array(values, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError as error:
        raise SystemExit(f"model bench: {path} holds a value that is not a number ({error})")
    return {name: data[:, index] for index, name in enumerate(names)}


def noise():
    """Output noise at the load capacitor over the loop's bandwidth, code 512, and the rppd share of it.

    The run is the loop bench's path closed, so the string, the MDAC switches and the bias are in
    it with the amplifier.
    """
    # the bench's 1 Gohm DC paths would put their own noise on X and R
    body, count = re.subn(r"(?m)^(rdc_\S+ .*)$", r"\1 noisy=0", loop_body(512))
    if count == 0:
        raise SystemExit("model bench: no DC-path resistors found in benches/loop.sp")
    # No KLU here: it breaks .noise.
    deck = preamble("output noise of the sample-phase path") + body + f""".control
set num_threads=1
noise v(vc) vcom_source dec 10 {NOISE_LOW / 2:.6g} {NOISE_HIGH * 2:.6g} 1
setplot noise1
set filetype=ascii
write model_noise.raw
.endc
.end
"""
    if re.search(r"(?i)\bklu\b", deck):
        raise SystemExit("model bench: the noise deck must not use KLU")
    run("model_noise", deck)
    raw = read_raw(corner.run / "model_noise.raw")
    if "frequency" not in raw or "onoise_spectrum" not in raw:
        raise SystemExit("model bench: the noise run wrote no output spectrum")
    frequency = raw["frequency"]
    total = model.integrated_noise(frequency, raw["onoise_spectrum"], NOISE_LOW, NOISE_HIGH)

    # every rppd is a subcircuit around one r3_cmc device named nr1
    resistors = [name for name in raw if re.fullmatch(r"onoise_n\..+\.nr1", name)]
    if not resistors:
        raise SystemExit("model bench: the noise run lists no rppd resistor")
    density = np.sqrt(sum(raw[name] ** 2 for name in resistors))
    poly = model.integrated_noise(frequency, density, NOISE_LOW, NOISE_HIGH)
    if not poly > 0:
        raise SystemExit("model bench: the rppd resistors make no noise in .noise")
    return total, poly, len(resistors)


# model

def measure():
    """The model's parameters at this corner, and the figures that show how they were found."""
    fronts, c_dac, pins, figures = front_end()
    loops = loop_gains()
    coupling = gate_coupling()
    a1_curve, clamp, source, sink = amplifier_curves()
    runs, saturation = boost_runs()

    # Cfb has the 16 units of Cdac, and the loop bench's feedback factor gives the rest of X
    c_fb = c_dac
    beta = float(np.mean([loops[code]["beta"] for code in STEP_CODES]))
    c_x = c_fb / beta - c_fb - c_dac
    if c_x < -0.02 * c_dac:
        raise SystemExit(f"model bench: the feedback factor {beta:.4f} leaves X a negative capacitance")

    start = model.Parameters(
        vrt=pins["vrt"], vrb=pins["vrb"], vcom=pins["vcom"], c_dac=c_dac, c_fb=c_fb, c_x=max(c_x, 0.0),
        c_out=C_OUT, rise=fronts["rise"], fall=fronts["fall"], a1=a1_curve, a1_saturation=saturation,
        boost_delay=10e-9, boost_ramp=30e-9, clamp=clamp, c_y=1.2e-12, a2_source=source, a2_sink=sink,
        tau_second=1e-9, **coupling)
    levels = {code: model.ideal_output(code, pins["vrt"], pins["vrb"], pins["vcom"]) for code in STEP_CODES}
    try:
        boosted, boost_misfit = model.fit_boost(start, runs)
        parameters, loop_misfit = model.fit_loop(
            boosted, {levels[code]: (loops[code]["frequency"], loops[code]["gain"]) for code in STEP_CODES})
    except (ValueError, RuntimeError) as error:
        raise SystemExit(f"model bench: {error}")

    for code in STEP_CODES:
        fitted = model.crossover(loops[code]["frequency"],
                                 model.loop_gain(parameters, levels[code], loops[code]["frequency"]))
        figures[f"crossover_{code}_mhz"] = loops[code]["crossover"] / 1e6
        figures[f"model_crossover_{code}_mhz"] = fitted / 1e6
        figures[f"phase_margin_{code}_deg"] = loops[code]["margin"]
        figures[f"zeta_{code}"] = 0.5 * math.sqrt(loops[code]["crossover"] / parameters.load_zero)
    figures |= {
        "second_pole_mhz": 1 / (2 * math.pi * parameters.tau_second) / 1e6, "c_y_pf": parameters.c_y * 1e12,
        "loop_misfit_db": loop_misfit["db"], "loop_misfit_deg": loop_misfit["deg"],
        "c_dac_pf": c_dac * 1e12, "c_x_pf": parameters.c_x * 1e12, "feedback": parameters.feedback,
        "a1_gm_us": parameters.gm1 * 1e6, "a1_saturation_ua": saturation * 1e6,
        "boost_trip_mv": model.trip_voltage(parameters) * 1e3, "boost_delay_ns": parameters.boost_delay * 1e9,
        "boost_ramp_ns": parameters.boost_ramp * 1e9, "boost_misfit_ua": boost_misfit * 1e6,
        "shift_p": parameters.shift_p, "shift_n": parameters.shift_n, "miller_p": parameters.miller_p,
        "miller_n": parameters.miller_n, "c_miller_ff": parameters.c_miller * 1e15}
    return parameters, figures


def main():
    global corner
    corner = Corner(os.environ)
    corner.run.mkdir(parents=True, exist_ok=True)
    parameters, figures = measure()

    try:
        rise, rising = model.step_settling(parameters, model.Step(920, 100))
        fall, falling = model.step_settling(parameters, model.Step(100, 920))
    except (ValueError, RuntimeError) as error:
        raise SystemExit(f"model bench: the model's step: {error}")
    figures["model_source_ma"] = float(np.max(rising.current)) * 1e3
    figures["model_sink_ma"] = float(np.max(-falling.current)) * 1e3
    transistor_rise, transistor_fall, peaks = transistor_settling()
    figures |= peaks

    total, poly, resistors = noise()
    c_az = C_AZ_NOMINAL * parameters.c_dac / (16 * CU_NOMINAL)
    ktc = model.ktc_output_noise(parameters.c_dac + parameters.c_fb + parameters.c_x, parameters.c_fb, c_az,
                                 parameters.c_dac, corner.temperature + 273.15)

    rise, fall = rise * 1e9, fall * 1e9
    figures |= {
        "rise_ns": rise, "fall_ns": fall, "transistor_rise_ns": transistor_rise, "transistor_fall_ns": transistor_fall,
        "rise_error_pct": model.error_pct(rise, transistor_rise),
        "fall_error_pct": model.error_pct(fall, transistor_fall),
        "settle_time_ns": model.worse(rise, fall)[0],
        "transistor_settle_ns": model.worse(transistor_rise, transistor_fall)[0],
        "settle_error_pct": model.worst_error_pct(rise, fall, transistor_rise, transistor_fall),
        "ktc_noise_uv_rms": ktc * 1e6, "amplifier_noise_uv_rms": total * 1e6, "rppd_noise_uv_rms": poly * 1e6,
        "rppd_count": resistors, "noise_uv_rms": math.hypot(ktc, total) * 1e6}
    for name, value in figures.items():
        if not math.isfinite(value):
            raise SystemExit(f"model bench: {name} is not a number")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
