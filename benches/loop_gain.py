"""Mode bias loop gain"""

import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SPICE = ROOT / "spice"

AC_SWEEP = "dec 20 1 10g"
DC_STEP = {"voltage": 1e-3, "current": 1e-6}
MODES = {"full": "0", "low": "{vdd}"}
LABELS = {"full": "full", "low": "low-power"}

# Each loop is broken by a 0 V source from its input (y) to the node that drives it (x),
# and a current source feeds x. Names are those inside the bench copy of mode_bias.
HELPER = {"name": "helper", "probe": "vhelper", "inject": "ihelper", "x": "r", "y": "hb"}
PTAT = {"name": "ptat", "probe": "vptat", "inject": "iptat", "x": "pb", "y": "pg"}

# nets compared between the operating point and the end of a supply ramp
STATE_NETS = ["xmacro.xcore.xbias.pe", "xmacro.xcore.xbias.pb", "xmacro.xcore.xbias.r", "xmacro.xcore.xbias.vb",
              "xmacro.xcore.vbf"]
COPIES = {"varline_core": "mode_bias", "varline_macro": "varline_core"}   # copied block: its broken child
STATE_TOLERANCE = 2e-3


class BenchError(Exception):
    pass


def progress(message):
    print(f"loop_gain: {message}", file=sys.stderr, flush=True)


# bench copies of the blocks

def replace_node(lines, instance, position, old, new):
    hits = [k for k, line in enumerate(lines) if line.split()[:1] == [instance]]
    if len(hits) != 1:
        raise BenchError(f"expected one instance {instance} in the mode bias, found {len(hits)}")
    tokens = lines[hits[0]].split()
    if tokens[position] != old:
        raise BenchError(f"{instance} has {tokens[position]} where the break expects {old}")
    tokens[position] = new
    lines[hits[0]] = " ".join(tokens)


def rename_subckt(lines, old, new):
    found = False
    for k, line in enumerate(lines):
        tokens = line.split()
        if tokens[:2] in ([".subckt", old], [".ends", old]):
            lines[k] = " ".join([tokens[0], new, *tokens[2:]])
            found = found or tokens[0] == ".subckt"
    if not found:
        raise BenchError(f"no subcircuit {old}")


def broken_mode_bias():
    lines = (SPICE / "mode_bias.spice").read_text().splitlines()
    rename_subckt(lines, "mode_bias", "mode_bias_loop")

    # break the helper at its base and the PTAT core at the gate of xmpa
    replace_node(lines, "xqh", 2, HELPER["x"], HELPER["y"])
    replace_node(lines, "xmpa", 2, PTAT["x"], PTAT["y"])

    # add both probes ahead of the end line
    probes = []
    for loop in (HELPER, PTAT):
        probes.append(f"{loop['probe']} {loop['y']} {loop['x']} dc 0 ac 0")
        probes.append(f"{loop['inject']} 0 {loop['x']} dc 0 ac 0")
    end = next(k for k, line in enumerate(lines) if line.split()[:2] == [".ends", "mode_bias_loop"])
    return "\n".join(lines[:end] + probes + lines[end:]) + "\n"


def copy_above(block):
    """A bench copy of a block whose instance of the broken child is the child's bench copy."""
    child = COPIES[block]
    lines = (SPICE / f"{block}.spice").read_text().splitlines()
    rename_subckt(lines, block, f"{block}_loop")
    hits = [k for k, line in enumerate(lines) if line.split()[-1:] == [child]]
    if len(hits) != 1:
        raise BenchError(f"expected one {child} instance in {block}, found {len(hits)}")
    lines[hits[0]] = lines[hits[0]].rsplit(None, 1)[0] + f" {child}_loop"
    return "\n".join(lines) + "\n"


def amplifier_files(netlist):
    """List the files of spice/varline.spice that the cell netlist does not already hold."""
    cells = set(re.findall(r"^\.subckt\s+(\S+)", netlist.read_text(), re.MULTILINE | re.IGNORECASE))
    files = []
    for name in re.findall(r"^\.include\s+(\S+)", (SPICE / "varline.spice").read_text(), re.MULTILINE):
        path = SPICE / name
        if path.stem not in ("mode_bias", *COPIES) and path.stem not in cells:
            files.append(path)
    return files


def isothermal(text):
    """Turn off the self-heating of every HBT instance, and count the instances."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    count = 0
    for k, line in enumerate(lines):
        tokens = line.split()
        if tokens[:1] and tokens[0][0] in "xX" and any(re.fullmatch(r"npn13g2\w*", token, re.IGNORECASE) for token in tokens):
            lines[k] = line + " selft=0"
            count += 1
    return "\n".join(lines) + "\n", count


# control sections, shared with the known-answer decks

def ac_commands(loops):
    """Inject a voltage and then a current into each loop, and write each sweep to a file."""
    commands = []
    for loop in loops:
        for injection, source in (("voltage", loop["probe"]), ("current", loop["inject"])):
            commands += [
                f"alter @{source}[acmag] = 1",
                f"ac {AC_SWEEP}",
                f"let xr = real(v({loop['x']}))",
                f"let xi = imag(v({loop['x']}))",
                f"let yr = real(v({loop['y']}))",
                f"let yi = imag(v({loop['y']}))",
                f"let ir = real(i({loop['probe']}))",
                f"let ii = imag(i({loop['probe']}))",
                f"wrdata {loop['name']}_{injection}.txt xr xi yr yi ir ii",
                f"alter @{source}[acmag] = 0",
            ]
    return commands


def dc_commands(loops):
    """Make the same two injections as small DC steps either side of the operating point."""
    commands = []
    for loop in loops:
        for injection, source in (("voltage", loop["probe"]), ("current", loop["inject"])):
            step = DC_STEP[injection]
            commands += [
                f"dc {source} {-step:g} {step:g} {step:g}",
                f"wrdata {loop['name']}_{injection}_dc.txt v({loop['x']}) v({loop['y']}) i({loop['probe']})",
            ]
    return commands


def control(commands):
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *commands, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def qualified(loop, prefix):
    """Name the loop's elements and nets as seen from the top level of the deck."""
    return {
        "name": loop["name"],
        "probe": f"v.{prefix}.{loop['probe']}",
        "inject": f"i.{prefix}.{loop['inject']}",
        "x": f"{prefix}.{loop['x']}",
        "y": f"{prefix}.{loop['y']}",
    }


def simulate(deck):
    """Run ngspice in batch mode next to the deck, and fail on any sign of a failed run."""
    log = deck.with_suffix(".log")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {deck}")
    for line in (result.stdout + result.stderr).splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "aborted" in lowered or "timestep too small" in lowered:
            raise BenchError(f"{deck.name}: {line.strip()}")


# loop gain from the two injections

def read_table(path, scale=None):
    """Read the column names and rows of a wrdata file."""
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    lines = path.read_text().splitlines()
    names = lines[0].split() if lines else []
    if len(lines) < 2 or (scale and names[:1] != [scale]):
        raise BenchError(f"{path.name} holds no {scale or 'data'}")
    return names, [[float(value) for value in line.split()] for line in lines[1:]]


def return_ratio(x1, y1, i1, x2, y2, i2):
    """Combine both injections into the loop gain T, whose 1 + T is the loop's characteristic.

    Run 1 puts 1 V in series between x and y, run 2 feeds 1 A into x, and i is the probe's
    current from y to x. The runs give the admittance matrix of the circuit seen from the break
    (I = Y V, currents into the circuit at x and y), and the combination of Middlebrook and Tian
    is T = (y_xy - y_yx) / (y_xx + y_yy + 2 y_yx), right for any impedance on either side.
    """
    ix1, iy1 = i1, -i1
    ix2, iy2 = i2 + 1, -i2
    determinant = x1 * y2 - x2 * y1
    if determinant == 0:
        raise BenchError("the two injections are not independent")
    yxx = (ix1 * y2 - ix2 * y1) / determinant
    yxy = (ix2 * x1 - ix1 * x2) / determinant
    yyx = (iy1 * y2 - iy2 * y1) / determinant
    yyy = (iy2 * x1 - iy1 * x2) / determinant
    return (yxy - yyx) / (yxx + yyy + 2 * yyx)


def loop_gain(folder, name):
    """Return (frequency, T) over the AC sweep."""
    _, voltage = read_table(folder / f"{name}_voltage.txt", "frequency")
    _, current = read_table(folder / f"{name}_current.txt", "frequency")
    if [row[0] for row in voltage] != [row[0] for row in current]:
        raise BenchError(f"{name}: the two injections have different sweeps")
    points = []
    for row1, row2 in zip(voltage, current):
        runs = [complex(*row1[k:k + 2]) for k in (1, 3, 5)] + [complex(*row2[k:k + 2]) for k in (1, 3, 5)]
        points.append((row1[0], return_ratio(*runs)))
    return points


def dc_loop_gain(folder, name):
    """Return T at DC, from the central differences of the two DC steps."""
    slopes = []
    for injection, step in DC_STEP.items():
        _, rows = read_table(folder / f"{name}_{injection}_dc.txt")
        if len(rows) != 3:
            raise BenchError(f"{name}: the {injection} step has {len(rows)} points, not 3")
        slopes += [(rows[2][k] - rows[0][k]) / (2 * step) for k in (1, 2, 3)]
    return return_ratio(*slopes)


def decibels(gain):
    # floor at -600 dB, where ngspice's printed digits run out
    return 20 * math.log10(max(abs(gain), 1e-30))


def unwrapped_phase(points):
    """Return the phase in degrees, continuous from the first point, which lies within +-180."""
    phases = []
    for _, gain in points:
        phase = math.degrees(cmath.phase(gain))
        if phases:
            phase += 360 * round((phases[-1] - phase) / 360)
        phases.append(phase)
    return phases


def share(v1, v2, target):
    """Find where between two sweep points a quantity reaches target, from 0 to 1."""
    return (target - v1) / (v2 - v1)


def at_share(f1, f2, fraction):
    """Return the frequency a fraction of the way from f1 to f2 on a log scale."""
    return f1 * (f2 / f1) ** fraction


def phase_margin(points):
    """Return the worst phase margin over every 0 dB crossing, and that crossing's frequency."""
    magnitudes = [decibels(gain) for _, gain in points]
    phases = unwrapped_phase(points)
    if abs(phases[0]) > 90:
        raise BenchError(f"the loop is positive at {points[0][0]:g} Hz (phase {phases[0]:.1f} deg)")
    crossings = []
    for k in range(len(points) - 1):
        if (magnitudes[k] >= 0) != (magnitudes[k + 1] >= 0):
            fraction = share(magnitudes[k], magnitudes[k + 1], 0)
            phase = phases[k] + fraction * (phases[k + 1] - phases[k])
            crossings.append((180 + phase, at_share(points[k][0], points[k + 1][0], fraction)))
    if not crossings:
        raise BenchError("the loop gain never crosses 0 dB in the sweep")
    margin, frequency = min(crossings)
    return margin, frequency


def crossings_180(points):
    """List (frequency, dB) wherever T lies on the negative real axis.

    A positive-feedback loop starts there, so the first point counts when it lies within
    5 deg of 180. Every later pass of the phase through 180 deg (modulo 360) counts too.
    """
    magnitudes = [decibels(gain) for _, gain in points]
    phases = unwrapped_phase(points)
    crossings = []
    if abs(abs(phases[0]) - 180) < 5:
        crossings.append((points[0][0], magnitudes[0]))
    for k in range(len(points) - 1):
        start, stop = phases[k], phases[k + 1]
        low, high = sorted((start, stop))
        for turn in range(math.ceil((low - 180) / 360), math.floor((high - 180) / 360) + 1):
            target = 180 + 360 * turn
            if target == start:
                continue
            fraction = share(start, stop, target)
            gain = magnitudes[k] + fraction * (magnitudes[k + 1] - magnitudes[k])
            crossings.append((at_share(points[k][0], points[k + 1][0], fraction), gain))
    return crossings


# amplifier decks

def amplifier_deck(mode, folder, header, netlist, heated):
    """Write a deck of the whole amplifier in one mode, forward, with both loops broken."""
    blocks = folder / "loop_blocks.spice"
    blocks.write_text("* Bench copies of mode_bias, varline_core and varline_macro\n\n" + broken_mode_bias() + "\n"
                      + "\n".join(copy_above(block) for block in COPIES))
    includes = [header, netlist, *amplifier_files(netlist), ROOT / "benches" / "iref_source.spice", blocks]
    if not heated:
        text, count = isothermal("\n".join(path.read_text() for path in includes[1:]))
        if count == 0:
            raise BenchError("no HBT instance found to make isothermal")
        (folder / "isothermal.spice").write_text(text)
        includes = [header, folder / "isothermal.spice"]

    # operating point, both loops, then the state that a supply ramp reaches.
    # The ramp comes last because a DC analysis run after a transient one in ngspice-45 can start
    # from the transient's state and land elsewhere.
    saves = " ".join(f"v({net})" for net in STATE_NETS)
    loops = [qualified(loop, "xmacro.xcore.xbias") for loop in (HELPER, PTAT)]
    commands = ["op", f"wrdata state_op.txt {saves}"]
    if heated:
        commands += dc_commands(loops)
    else:
        commands += ac_commands(loops)
    commands += ["tran 20n 6u", f"wrdata state_ramp.txt {saves}"]

    lines = "\n".join(f".include {path}" for path in includes)
    circuit = f"""Varline mode bias loop gain, {LABELS[mode]} mode
{lines}

vsup vsup 0 dc {{vdd}} pwl(0 0 1u {{vdd}})
lsup vsup vcc 1n
xiref iref vsup 0 iref_source
vdir dirs 0 0
vmode modes 0 dc {MODES[mode]} pwl(0 0 1u {MODES[mode]})
rdir dirs dir 1k
rmode modes mode 1k
rp1 p1 0 50
rp2 p2 0 50
xmacro p1 p2 vcc 0 iref dir mode pa a1 a2 a3 a4 ta tb b1 b2 b3 b4 pb varline_macro_loop
xlines pa pb a1 a2 a3 a4 b1 b2 b3 b4 ta tb vcc lines

"""
    deck = folder / "loop.sp"
    deck.write_text(circuit + control(commands))
    return deck


def check_state(folder, label):
    """Fail unless the operating point is the state that a supply ramp reaches."""
    names, operating = read_table(folder / "state_op.txt")
    ramp_names, ramp = read_table(folder / "state_ramp.txt", "time")
    for net in STATE_NETS:
        value = operating[0][names.index(f"v({net})")]
        settled = ramp[-1][ramp_names.index(f"v({net})")]
        if abs(value - settled) > STATE_TOLERANCE:
            raise BenchError(f"{label}: {net} is {value:.4f} V at the operating point "
                             f"and {settled:.4f} V after the supply ramp")


def measure_mode(mode, folder, header, netlist):
    label = LABELS[mode]

    # measure the DC loop gains with self-heating, from small steps about the operating point
    heated = folder / mode / "heated"
    heated.mkdir(parents=True, exist_ok=True)
    progress(f"{label} mode: operating point, supply ramp and DC steps with self-heating")
    simulate(amplifier_deck(mode, heated, header, netlist, heated=True))
    check_state(heated, f"{label} mode with self-heating")
    helper_dc = dc_loop_gain(heated, "helper")
    ptat_dc = dc_loop_gain(heated, "ptat")
    if helper_dc <= 0:
        raise BenchError(f"{label} mode: the helper loop is positive at DC (T is {helper_dc:.4g})")

    # sweep both loops with the HBTs isothermal
    # ngspice-45 stamps the VBIC self-heating terms wrongly in AC: a lone npn13G2's output
    # conductance at 1 Hz comes out with the opposite sign to its DC and transient slopes.
    # The sweeps therefore run with selft=0, and DC is taken from the heated steps above.
    sweep = folder / mode / "isothermal"
    sweep.mkdir(parents=True, exist_ok=True)
    progress(f"{label} mode: operating point, supply ramp and four AC sweeps, isothermal")
    simulate(amplifier_deck(mode, sweep, header, netlist, heated=False))
    check_state(sweep, f"{label} mode, isothermal")
    margin, crossover = phase_margin(loop_gain(sweep, "helper"))

    # count the heated DC gain of the PTAT loop with its AC crossings, since it sits at 180 deg at DC
    crossings = crossings_180(loop_gain(sweep, "ptat"))
    if ptat_dc < 0:
        crossings.append((0.0, 20 * math.log10(-ptat_dc)))
    if not crossings:
        raise BenchError(f"{label} mode: the PTAT loop never reaches 180 deg")
    frequency, gain = max(crossings, key=lambda crossing: crossing[1])

    progress(f"{label} mode: helper {20 * math.log10(helper_dc):.1f} dB at DC, 0 dB at "
             f"{crossover / 1e6:.1f} MHz with {margin:.1f} deg; PTAT {gain:.2f} dB at 180 deg "
             f"({'DC' if frequency == 0 else f'{frequency:.3g} Hz'})")
    return {
        f"helper_dc_{mode}_db": 20 * math.log10(helper_dc),
        f"helper_ugf_{mode}_mhz": crossover / 1e6,
        f"helper_pm_{mode}_deg": margin,
        f"ptat_gain_180_{mode}_db": gain,
    }


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"loop_gain: {missing} is not set, so run this bench through signoff", file=sys.stderr)
        return 2

    figures = {}
    try:
        for mode in MODES:
            figures.update(measure_mode(mode, folder, header, netlist))
    except BenchError as error:
        print(f"loop_gain: {error}", file=sys.stderr)
        return 1

    figures["helper_pm_deg"] = min(figures[f"helper_pm_{mode}_deg"] for mode in MODES)
    figures["ptat_gain_180_db"] = max(figures[f"ptat_gain_180_{mode}_db"] for mode in MODES)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
