#!/usr/bin/env python3
"""Model bench: block simulations at one corner, the model on their results, and the channel to compare."""

import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import flip  # noqa: E402
import wrdata  # noqa: E402
from cromag_model import COMPARE_HZ, DAC_INJECTION, Channel, Mismatch, ParameterError, interpolate  # noqa: E402

DECKS = ROOT / "model" / "decks"

# Two runs of one block must land on the same state: currents within a part in
# a thousand (and 1 pA, for a share that is cut off), node voltages within 1 mV.
SAME_CURRENT_REL = 1e-3
SAME_CURRENT_A = 1e-12
SAME_VOLTAGE = 1e-3

# The channel's shares must be the core block's, whose outputs are held at
# 0.75 V, within 2% (and 1 nA).
CHANNEL_SHARE_REL = 0.02
CHANNEL_SHARE_A = 1e-9

# The comparator block runs the offset bench's flip search (benches/flip.inc)
# from 10 us, 10 mV at the comparator for each uA of its state. A search is
# valid within twice its first step, and its last decision is at the rising
# edge 5 us after the start of its last period.
COMPARATOR_FLIP_START = 10e-6
COMPARATOR_SEARCH_SPAN = 2 * flip.FIRST * 10e3
COMPARATOR_LAST_DECISION = COMPARATOR_FLIP_START + 5e-6 + (flip.DECISIONS - 1) * flip.PERIOD

# seeded instances of each mismatch contributor, when a record asks for them
MISMATCH_SEED = 1


class BenchError(Exception):
    pass


# ngspice runs

class Runner:
    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.cpu = {}
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"missing {path}")

    def deck(self, template, params=None, header=None):
        """Write a run deck: the template's title, the corner and cells, parameters, the rest."""
        lines = Path(template).read_text().splitlines()
        if not lines or not lines[0].startswith("*"):
            raise BenchError(f"{template} has no title line")
        body = [lines[0], f".include {header or self.header}", f".include {self.netlist}"]
        body += [f".param {key}={value!r}" for key, value in (params or {}).items()]
        body += lines[1:]
        path = self.folder / Path(template).name
        path.write_text("\n".join(body) + "\n")
        return path

    def run(self, deck):
        log = deck.with_suffix(".log")
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=handle,
                                    stderr=subprocess.STDOUT)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu[deck.stem] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        (self.folder / "cpu.txt").write_text("".join(f"{name} {seconds:.2f}\n" for name, seconds in self.cpu.items()))
        text = log.read_text()
        if result.returncode != 0:
            raise BenchError(f"ngspice stopped with exit {result.returncode} on {deck.name} (see {log})")
        failure = check_log(text)
        if failure:
            raise BenchError(f"{deck.name}: {failure} (see {log})")
        return text


def check_log(text):
    """The first sign of a failed run in an ngspice log, or None."""
    for line in text.splitlines():
        lower = line.lower()
        if re.search(r"\berror\b", lower) or "timestep too small" in lower or "aborted" in lower:
            return line.strip()
        if "transient op failed" in lower or "no convergence" in lower:
            return line.strip()
    return None


# block results

def read(folder, name, *vectors, complex_names=(), rows=None):
    data = wrdata.read(Path(folder) / name, complex_names=complex_names)
    values = wrdata.need(data, *vectors)
    if rows is not None and any(len(value) != rows for value in values):
        raise BenchError(f"{name}: expected {rows} rows")
    return values


def single(folder, name, *vectors):
    values = read(folder, name, *vectors, rows=1)
    return [float(value[0].real) for value in values]


def nodeset(ic_path, out_path):
    """Turn wrnodev's .ic lines into .nodeset lines."""
    try:
        lines = Path(ic_path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {ic_path}: {error}") from error
    sets = [".nodeset" + line[3:] for line in lines if line.startswith(".ic ")]
    if len(sets) < 10:
        raise BenchError(f"{ic_path} holds {len(sets)} node voltages")
    Path(out_path).write_text("\n".join(sets) + "\n")


def same_state(names, first, second, what):
    """Fail unless two runs' values agree; names starting with i( are currents."""
    for name, a, b in zip(names, first, second, strict=True):
        tolerance = SAME_CURRENT_REL * abs(a) + SAME_CURRENT_A if name.startswith("i(") else SAME_VOLTAGE
        if not abs(a - b) <= tolerance:
            raise BenchError(f"{what}: the second run left the first one's state ({name} {a:g} against {b:g})")


def same_sweep(reference, frequency, what):
    if len(frequency) != len(reference) or not np.allclose(frequency, reference, rtol=1e-9):
        raise BenchError(f"{what} does not share the AC sweep")


CORE_OP = ("i(vsharen)", "i(vsharep)", "v(d1)", "v(d2)", "v(tail)", "v(vgsen)", "v(vbdac)", "v(vcn)", "v(vbsf)",
           "v(vbea)", "v(xcore.vbp)", "v(xcore.ibp_mid)", "v(xcore.ibn_mid)")
METERS = ("i(vsharen)", "i(vsharep)")


def core_block(runner):
    runner.run(runner.deck(DECKS / "core_op.sp"))
    nodeset(runner.folder / "core_nodes.ic", runner.folder / "core_nodeset.inc")
    runner.run(runner.deck(DECKS / "core_small_signal.sp"))
    return parse_core(runner.folder)


def parse_core(folder):
    op = dict(zip(CORE_OP, single(folder, "core_op.txt", *CORE_OP)))
    check = single(folder, "core_check.txt", *CORE_OP[:4])
    same_state(CORE_OP[:4], [op[name] for name in CORE_OP[:4]], check, "core block")

    frequency, meter_n, meter_p = read(folder, "core_gain.txt", "frequency", *METERS, complex_names=METERS)
    frequency = frequency.real
    # Iin/2 goes into d1 and comes out of d2
    gain1 = meter_n / 0.5
    gain2 = -meter_p / 0.5

    admittance_f, into_n, into_p = read(folder, "core_admittance.txt", "frequency", *METERS, complex_names=METERS)
    same_sweep(frequency, admittance_f.real, "the buffer admittance")
    # outp is driven at +1 V, outn at -1 V
    buffer_admittance = (into_p - into_n) / 2

    noise_f, core_noise, core_input_noise = read(folder, "core_noise.txt", "frequency", "onoise_spectrum",
                                                 "inoise_spectrum")
    return {
        "op": op,
        "frequency": frequency,
        "gain1": gain1,
        "gain2": gain2,
        "buffer_admittance": buffer_admittance,
        "noise_frequency": noise_f.real,
        "core_noise": core_noise.real,
        "core_input_noise": core_input_noise.real,
    }


def dac_hold(core):
    """Where the DACs' outputs sit: the output common mode, or d1 once they sink from the drains."""
    return 0.75 if DAC_INJECTION == "outputs" else core["op"]["v(d1)"]


def dac_block(runner, core):
    runner.run(runner.deck(DECKS / "dac_block.sp", {"vbdac": core["op"]["v(vbdac)"], "dac_hold": dac_hold(core)}))
    return parse_dac(runner.folder)


def parse_dac(folder):
    (leakage,) = single(folder, "dac_leakage.txt", "leakage")
    bits = [single(folder, f"dac_bit{bit}.txt", "current")[0] for bit in range(7)]
    weights = np.array(bits) - leakage
    if np.any(weights <= 0):
        raise BenchError(f"a DAC bit gives no current: {weights}")
    return {"weights": weights, "leakage": leakage}


def outputs_block(runner, core):
    op = core["op"]
    params = {"share_n": op["i(vsharen)"], "share_p": op["i(vsharep)"], "vcn": op["v(vcn)"],
              "vbsf": op["v(vbsf)"], "vbea": op["v(vbea)"]}
    runner.run(runner.deck(DECKS / "outputs_op.sp", params))
    nodeset(runner.folder / "outputs_nodes.ic", runner.folder / "outputs_nodeset.inc")
    runner.run(runner.deck(DECKS / "outputs_small_signal.sp", params))
    return parse_outputs(runner.folder, core)


def parse_outputs(folder, core):
    names = ("v(outp)", "v(outn)", "v(vcmfb)")
    state = single(folder, "outputs_op.txt", *names)
    same_state(names, state, single(folder, "outputs_check.txt", *names), "output-node block")

    frequency, zdiff = read(folder, "outputs_ac.txt", "frequency", "zdiff", complex_names=("zdiff",))
    same_sweep(core["frequency"], frequency.real, "the output impedance")
    noise_f, load_noise = read(folder, "outputs_noise.txt", "frequency", "onoise_spectrum")
    same_sweep(core["noise_frequency"], noise_f.real, "the load noise")
    return {
        "output_impedance": zdiff / 2,
        "load_noise": load_noise.real,
        "common_mode": (state[0] + state[1]) / 2,
        "vcmfb": state[2],
    }


def comparator_block(runner):
    runner.run(runner.deck(DECKS / "comparator_block.sp"))
    return parse_comparator(runner.folder)


def parse_comparator(folder):
    (pair_current,) = single(folder, "comparator_stage.txt", "pair_current")
    time, offset, clock, drain_a, drain_b = read(folder, "comparator_tran.txt", "time", "offset", "v(clk)",
                                                 "v(xcomp.xa)", "v(xcomp.xb)")
    time = time.real
    if time[-1] < COMPARATOR_LAST_DECISION + 9e-6:
        raise BenchError(f"the comparator transient stopped at {time[-1]:g} s")
    found = float(offset.real[-1])
    if not abs(found) < COMPARATOR_SEARCH_SPAN * 0.99:
        raise BenchError(f"the comparator's flip search ran to its end ({found:g} V)")

    supply = float(np.max(clock.real))
    decision = decision_time(time, clock.real, drain_a.real, drain_b.real, COMPARATOR_LAST_DECISION, supply / 2)

    # the preamplifier's own output pole sets the band that the latch sees
    noise_f, input_density, output_density = read(folder, "comparator_noise.txt", "frequency", "inoise_spectrum",
                                                  "onoise_spectrum")
    gain = float(output_density.real[0] / input_density.real[0])
    output_rms = float(np.sqrt(np.trapezoid(output_density.real**2, noise_f.real)))
    return {
        "offset": found,
        "decision_time": decision,
        "noise_estimate": output_rms / gain,
        "pair_current": abs(pair_current),
    }


def decision_time(time, clock, drain_a, drain_b, edge, threshold):
    """Time from the clock's rise through threshold until the first of the pair's drains falls through it."""
    window = (time > edge - 1e-6) & (time < edge + 2e-6)
    t, c = time[window], clock[window]
    rise = np.nonzero((c[:-1] < threshold) & (c[1:] >= threshold))[0]
    if len(rise) == 0:
        raise BenchError("no clock edge at the last decision")
    k = rise[0]
    t_clock = t[k] + (threshold - c[k]) * (t[k + 1] - t[k]) / (c[k + 1] - c[k])

    falls = []
    for drain in (drain_a[window], drain_b[window]):
        fall = np.nonzero((drain[:-1] >= threshold) & (drain[1:] < threshold) & (t[1:] > t_clock))[0]
        if len(fall):
            k = fall[0]
            falls.append(t[k] + (threshold - drain[k]) * (t[k + 1] - t[k]) / (drain[k + 1] - drain[k]))
    if not falls:
        raise BenchError("the comparator did not decide at the last clock edge")
    return float(min(falls) - t_clock)


def channel_block(runner, core):
    runner.run(runner.deck(DECKS / "channel_op.sp"))
    nodeset(runner.folder / "channel_nodes.ic", runner.folder / "channel_nodeset.inc")
    runner.run(runner.deck(DECKS / "channel_small_signal.sp"))
    return parse_channel(runner.folder, core)


def parse_channel(folder, core):
    names = (*METERS, "v(outp)", "v(outn)")
    state = single(folder, "channel_op.txt", *names)
    same_state(names, state, single(folder, "channel_check.txt", *names), "channel")
    shares = state[:2]
    for name, share in zip(METERS, shares, strict=True):
        expected = core["op"][name]
        if not abs(share - expected) <= CHANNEL_SHARE_REL * abs(expected) + CHANNEL_SHARE_A:
            raise BenchError(f"the channel's {name} is {share:g} A against the core block's {expected:g} A")

    frequency, vdm = read(folder, "channel_ac.txt", "frequency", "vdm", complex_names=("vdm",), rows=1)
    if abs(frequency[0].real - COMPARE_HZ) > 1e-6 * COMPARE_HZ:
        raise BenchError("the channel's ac point is not at 1 kHz")
    value = complex(vdm[0])
    return abs(value) * np.sign(value.real)


# mismatch instances, for the records only

def mismatch_header(header_text, seed):
    """The corner's header with the kit's mismatch sections and a fixed seed."""
    lines = []
    switched = 0
    for line in header_text.splitlines():
        match = re.match(r"^(\.lib\s+\S+/corner(MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\S+)$", line)
        if match:
            section = match.group(3)
            if not section.endswith("_mismatch"):
                section += "_mismatch"
            line = match.group(1) + section
            switched += 1
        elif line.startswith(".option"):
            if "seed=" not in line:
                raise BenchError("the header's .option line has no seed")
            line = re.sub(r"seed=\d+", f"seed={seed}", line)
        lines.append(line)
    if switched < 3:
        raise BenchError("the header's MOS, resistor and capacitor libraries were not found")
    return "\n".join(lines) + "\n"


# one wrdata file for each chunk of a contributor's instances, to keep lines short
MISMATCH_CHUNK = 50
MISMATCH_GROUPS = {
    "sensor": ("i", ("vsa", "vsb")),
    "load": ("i", ("vlp", "vln")),
    "unit": ("i", ("vud",)),
    "dac": ("i", ("vdac",)),
    "pair": ("v", ("cpa", "cpb")),
}


def mismatch_files(count):
    """(file, vectors) of each chunk; each vector list runs instance by instance, prefix by prefix."""
    files = []
    for group, (kind, prefixes) in MISMATCH_GROUPS.items():
        for chunk, index in enumerate(range(0, count, MISMATCH_CHUNK)):
            vectors = [f"{kind}({prefix}{k})" for k in range(index, min(index + MISMATCH_CHUNK, count))
                       for prefix in prefixes]
            files.append((group, f"mismatch_{group}_{chunk}.txt", vectors))
    return files


def mismatch_deck(count, op):
    """Separate instances of each contributor on copies of their terminal voltages."""
    lines = [
        "* cromag model: mismatch instances on the blocks' operating points",
        ".include cells/magfet.spice",
        f"vdd vdd 0 {op['vdd']!r}",
        f"vgate sensor_gate 0 {op['vgsen']!r}",
        f"vsource sensor_source 0 {op['tail']!r}",
        f"vdrain sensor_drain 0 {op['d1']!r}",
        f"vvcn vcn 0 {op['vcn']!r}",
        f"vvcmfb vcmfb 0 {op['vcmfb']!r}",
        f"voutput output 0 {op['common_mode']!r}",
        f"vdac_hold dac_hold 0 {op['dac_hold']!r}",
        f"vvbp vbp 0 {op['vbp']!r}",
        f"vunit_drain unit_drain 0 {op['ibp_mid']!r}",
        f"vvbdac vbdac 0 {op['vbdac']!r}",
        "",
    ]
    for k in range(count):
        # sensor model, both halves held at d1
        lines += [f"xsensor{k} sd1_{k} sd2_{k} sensor_gate sensor_source fin{k} 0 magfet",
                  f"vsa{k} sensor_drain sd1_{k} 0", f"vsb{k} sensor_drain sd2_{k} 0"]
        # cromag_load, both sides held at the output common mode
        lines += [f"xload{k} vdd 0 vcn lp{k} ln{k} vcmfb cromag_load",
                  f"vlp{k} lp{k} output 0", f"vln{k} ln{k} output 0"]
        # Ibp unit of cromag_core with its degeneration, drain held at ibp_mid
        lines += [f"xrunit{k} vdd us{k} 0 rppd w=0.5e-6 l=20e-6 m=1 b=10",
                  f"xunit{k} ud{k} vbp us{k} vdd sg13_lv_pmos w=6u l=6u ng=1 m=1",
                  f"vud{k} ud{k} unit_drain 0"]
        # unit of cromag_caldac with its switch on, drain held where the DAC injects
        lines += [f"xdacunit{k} dac{k} vbdac 0 0 sg13_lv_nmos w=2u l=32u ng=1 m=1",
                  f"vdac{k} dac{k} dac_hold 0"]
        # preamplifier pair of cromag_comp, each device a diode at half the tail current
        lines += [f"icpa{k} vdd cpa{k} {op['pair_current']!r}", f"icpb{k} vdd cpb{k} {op['pair_current']!r}",
                  f"xcpa{k} cpa{k} cpa{k} 0 0 sg13_lv_nmos w=16u l=4u ng=1 m=1",
                  f"xcpb{k} cpb{k} cpb{k} 0 0 sg13_lv_nmos w=16u l=4u ng=1 m=1"]
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op"]
    lines += [f"wrdata {name} " + " ".join(vectors) for _, name, vectors in mismatch_files(count)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def mismatch_block(runner, count, op):
    header = runner.folder / "mismatch_header.spice"
    header.write_text(mismatch_header(runner.header.read_text(), MISMATCH_SEED))
    template = runner.folder / "mismatch_block.sp"
    template.write_text(mismatch_deck(count, op))
    runner.run(runner.deck(template, header=header))
    return parse_mismatch(runner.folder, count)


def parse_mismatch(folder, count):
    """Each contributor's instances as deviations, and their sigmas."""
    values = {}
    for group, name, vectors in mismatch_files(count):
        prefixes = MISMATCH_GROUPS[group][1]
        chunk = np.array(single(folder, name, *vectors)).reshape(-1, len(prefixes))
        values[group] = np.vstack([values[group], chunk]) if group in values else chunk
    loads = values["load"].ravel()
    instances = {
        "sensor": values["sensor"][:, 0] - values["sensor"][:, 1],
        "load": loads - np.mean(loads),
        "cancellation": values["unit"][:, 0] - np.mean(values["unit"][:, 0]),
        "dac_unit": values["dac"][:, 0] / np.mean(values["dac"][:, 0]) - 1,
        "comparator": values["pair"][:, 0] - values["pair"][:, 1],
    }
    spread = {name: float(np.std(deviation, ddof=1)) for name, deviation in instances.items()}
    return spread, {name: deviation.tolist() for name, deviation in instances.items()}


# the bench

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
    return {name: os.environ[name] for name in names}


def measure(env):
    runner = Runner(env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
    vdd = float(env["SIGNOFF_VDD"])

    core = core_block(runner)
    dac = dac_block(runner, core)
    outputs = outputs_block(runner, core)
    comparator = comparator_block(runner)
    channel_rt = channel_block(runner, core)

    op = core["op"]
    channel = Channel(
        frequency=core["frequency"],
        share=(op["i(vsharen)"], op["i(vsharep)"]),
        gain1=core["gain1"],
        gain2=core["gain2"],
        buffer_admittance=core["buffer_admittance"],
        output_impedance=outputs["output_impedance"],
        dac_weights=dac["weights"],
        dac_leakage=dac["leakage"],
        comparator_offset=comparator["offset"],
        comparator_noise=comparator["noise_estimate"],
        noise_frequency=core["noise_frequency"],
        core_noise=core["core_noise"],
        load_noise=outputs["load_noise"],
        vdd=vdd,
        output_common_mode=outputs["common_mode"],
        info={"corner": env["SIGNOFF_CORNER"], "temp": float(env["SIGNOFF_TEMP"]),
              "decision_time": comparator["decision_time"], "vcmfb": outputs["vcmfb"]},
    )

    instances = None
    count = os.environ.get("SIGNOFF_MISMATCH_INSTANCES")
    if count:
        count = int(float(count))
        if count < 10:
            raise BenchError("the mismatch run needs 10 instances or more")
        spread, instances = mismatch_block(runner, count, {
            "vdd": vdd, "vgsen": op["v(vgsen)"], "tail": op["v(tail)"], "d1": op["v(d1)"], "vcn": op["v(vcn)"],
            "vcmfb": outputs["vcmfb"], "common_mode": outputs["common_mode"], "vbp": op["v(xcore.vbp)"],
            "ibp_mid": op["v(xcore.ibp_mid)"], "vbdac": op["v(vbdac)"], "dac_hold": dac_hold(core),
            "pair_current": comparator["pair_current"]})
        channel.mismatch = Mismatch(instances=count, **spread)
    return channel, channel_rt, instances


def figures(channel, channel_rt):
    rt = channel.transimpedance_at()
    if channel_rt == 0 or not np.isfinite(channel_rt):
        raise BenchError("the channel's transimpedance is zero or not a number")
    values = {
        "transimpedance_kohm": rt / 1e3,
        "transimpedance_error_pct": abs(rt - channel_rt) / abs(channel_rt) * 100,
        "channel_transimpedance_kohm": channel_rt / 1e3,
        "bandwidth_khz": channel.bandwidth / 1e3,
        "share_d1_ua": channel.share[0] * 1e6,
        "share_d2_ua": channel.share[1] * 1e6,
        "gain_d1": abs(interpolate(channel.frequency, channel.gain1, COMPARE_HZ)),
        "gain_d2": abs(interpolate(channel.frequency, channel.gain2, COMPARE_HZ)),
        "output_resistance_kohm": channel.output_resistance / 1e3,
        "output_capacitance_pf": channel.output_capacitance * 1e12,
        "dac_unit_na": channel.dac_unit * 1e9,
        "calibration_range_ua": channel.calibration_range * 1e6,
        "comparator_offset_mv": channel.comparator_offset * 1e3,
        "comparator_noise_estimate_uv": channel.comparator_noise * 1e6,
        "noise_rms_na": channel.noise_rms() * 1e9,
        "output_common_mode_v": channel.output_common_mode,
    }
    for name, value in values.items():
        if not np.isfinite(value):
            raise BenchError(f"{name} is not a number")
    return values


def as_json(channel, channel_rt, values, instances):
    def pairs(array):
        return [[float(value.real), float(value.imag)] for value in np.asarray(array, dtype=complex)]

    data = {
        "corner": channel.info,
        "vdd": channel.vdd,
        "frequency": channel.frequency.tolist(),
        "share": list(channel.share),
        "gain1": pairs(channel.gain1),
        "gain2": pairs(channel.gain2),
        "buffer_admittance": pairs(channel.buffer_admittance),
        "output_impedance": pairs(channel.output_impedance),
        "dac_weights": channel.dac_weights.tolist(),
        "dac_leakage": channel.dac_leakage,
        "comparator_offset": channel.comparator_offset,
        "comparator_noise": channel.comparator_noise,
        "noise_frequency": channel.noise_frequency.tolist(),
        "core_noise": channel.core_noise.tolist(),
        "load_noise": channel.load_noise.tolist(),
        "output_common_mode": channel.output_common_mode,
        "dac_injection": channel.dac_injection,
        "channel_transimpedance": channel_rt,
        "figures": values,
    }
    if channel.mismatch is not None:
        data["mismatch"] = vars(channel.mismatch)
        data["mismatch_instances"] = instances
    return data


def main():
    try:
        env = environment()
        channel, channel_rt, instances = measure(env)
        values = figures(channel, channel_rt)
        data = as_json(channel, channel_rt, values, instances)
        Path(env["SIGNOFF_DIR"], "params.json").write_text(json.dumps(data, indent=1) + "\n")
    except (BenchError, ParameterError, wrdata.WrdataError, OSError, KeyError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
