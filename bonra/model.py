"""Fit of the bonra Verilog-A model at one corner."""

import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

from bonra import modelfit, noise, sparam, twotone
from bonra.modelfit import FitError

TOP_NETLIST = "build/xschem/bonra_lna.spice"
OSDI = "build/model/bonra.osdi"
BOARD = "benches/board.inc"
SPARAM_BENCH = "benches/sparam.sp"
TWOTONE_BENCH = "benches/twotone.sp"
NOISE_BENCH = "benches/noise.sp"
TOP_INCLUDE = ".include build/xschem/bonra_lna.spice"
DUT_LINE = "xdut rfin rfout vdd 0 iref 0 0 0 vdd 0 0 vdd bonra_lna"
TOP_PINS = ["rfin", "rfout", "vdd", "0", "iref", "0", "0", "0", "vdd", "0", "0", "vdd"]
MODEL_NAME = "bonra_fit"
MODEL_LINE = f"ndut rfin rfout 0 {MODEL_NAME}"

# Nets of the top level that the fit holds, forces or probes
X_NET = "xdut.x"
G_NET = "xdut.g"
VLOC_NET = "xdut.vloc"
SOURCE_NET = "xdut.xgain.s"
GATE_NET = "xdut.xgain.gb"

MIXER_LOAD = ("cmixer", "rmixer", "cmixer_dc")

RF_HZ = 2.4e9
INPUT_SPAN_V = 0.03
X_SPAN_V = 0.06
SWEEP_STEPS = 25
NOISE_SOURCES_OHM = (50.0, 400.0)
RETURN_BAND = (1e5, 1e10)
STAGE_BAND = (0.3e9, 6e9)
GATE_BAND = (1e6, 6e9)


# Newton iterations allowed before the operating point falls back to gmin stepping
NEWTON = ".options itl1=400"


class ModelError(Exception):
    pass


def top_cell(path):
    """The bonra_lna subcircuit alone, without the copies of its children."""
    with open(path) as handle:
        text = handle.read()
    found = re.search(r"^\.subckt bonra_lna\b.*?^\.ends\b", text, re.S | re.M | re.I)
    if not found:
        raise ModelError(f"{path}: no bonra_lna subcircuit")
    return found.group(0)


def joined_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def subcircuits(text):
    cells, current = {}, None
    for line in joined_lines(text):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1]
            cells[current] = {"ports": fields[2:], "lines": []}
        elif keyword == ".ends":
            current = None
        elif current:
            cells[current]["lines"].append(fields)
    return cells


def capacitors(cells, cell, path, nets, found=None, owners=None):
    """Every cap_cmim below cell, with its two nodes and the nets they belong to, named as the
    top level sees them.

    A resistive extraction names the pieces of a net NET__..., so a piece of a port's net
    belongs to the net that the port is joined to.
    """
    found = [] if found is None else found
    owners = nets if owners is None else owners
    for fields in cells[cell]["lines"]:
        if fields[0][0].lower() != "x":
            continue
        nodes = [field for field in fields[1:] if "=" not in field]
        model, nodes = nodes[-1], nodes[:-1]
        mapped = [nets.get(node, f"{path}.{node}") for node in nodes]
        bases = [node.split("__")[0] for node in nodes]
        belong = [owners.get(base, f"{path}.{base}") for base in bases]
        name = f"{path}.{fields[0].lower()}"
        if model in cells:
            ports = cells[model]["ports"]
            capacitors(cells, model, name, dict(zip(ports, mapped)), found,
                       dict(zip(ports, belong)))
        elif model == "cap_cmim":
            found.append((name, mapped[0], mapped[1], belong[0], belong[1]))
    return found


class Runner:
    """Writes decks into the run folder and runs ngspice on each, one thread."""

    def __init__(self, folder, header, netlist, top):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.top = top
        with open(BOARD) as handle:
            self.board = handle.read()

    def transistors(self):
        return f".include {self.header}\n.include {self.netlist}\n{self.top}\n"

    def run(self, name, text, outputs):
        # Direct Newton converges on the extracted netlists in about 120 iterations; at ngspice's
        # default limit of 100 it falls back to gmin stepping, ten times as long for the same point.
        text = text.replace("\n.control\n", f"\n{NEWTON}\n.control\n", 1)
        deck = os.path.join(self.folder, f"{name}.sp")
        with open(deck, "w") as handle:
            handle.write(text)
        for output in outputs:
            path = os.path.join(self.folder, output)
            if os.path.exists(path):
                os.remove(path)
        print(f"model: simulating {name}", flush=True)
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder,
                                capture_output=True, text=True)
        log = result.stdout + result.stderr
        with open(os.path.join(self.folder, f"{name}.log"), "w") as handle:
            handle.write(log)
        problems = [line for line in log.splitlines()
                    if re.search(r"\berror\b|aborted|too small|no convergence", line, re.I)]
        if result.returncode != 0 or problems:
            detail = problems[0] if problems else f"exit {result.returncode}"
            raise ModelError(f"{name}: ngspice failed ({detail}), see {name}.log")
        for output in outputs:
            if not os.path.isfile(os.path.join(self.folder, output)):
                raise ModelError(f"{name}: ngspice wrote no {output}, see {name}.log")
        return log

    def unloaded_board(self):
        """The board without the mixer load, so that the Z matrix is the LNA's own."""
        kept = [line for line in self.board.splitlines()
                if not line.split() or line.split()[0] not in MIXER_LOAD]
        if len(kept) != len(self.board.splitlines()) - len(MIXER_LOAD):
            raise ModelError(f"{BOARD}: the mixer load is not {' '.join(MIXER_LOAD)}")
        return "\n".join(kept) + "\n"

    def bench(self, name, body, control, outputs, board=None):
        """A deck of the whole LNA on the board, with body added and control run."""
        board = self.board if board is None else board
        text = (f"* bonra model fit, {name}\n{self.transistors()}\n{board}\n{DUT_LINE}\n"
                f"vsup vsup 0 dc {{vdd}}\n{body}\n"
                f".control\nset num_threads=1\n{control}\n.endc\n.end\n")
        return self.run(name, text, outputs)

    def path(self, name):
        return os.path.join(self.folder, name)


def read_columns(path, count, complex_values=False):
    """Read wrdata output: the sweep and count vectors, each (sweep, value) or (sweep, re, im)."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no such file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ModelError(f"{path}: {error}") from None
    width = 3 if complex_values else 2
    if table.shape[1] != width * count:
        raise ModelError(f"{path}: {table.shape[1]} columns, expected {width * count}")
    if len(table) < 2:
        raise ModelError(f"{path}: a single row")
    if not np.all(np.isfinite(table)):
        raise ModelError(f"{path}: NaN or inf in the data")
    sweep = table[:, 0]
    if complex_values:
        vectors = [table[:, width * k + 1] + 1j * table[:, width * k + 2] for k in range(count)]
    else:
        vectors = [table[:, width * k + 1] for k in range(count)]
    return sweep, vectors


def operating_point(runner):
    log = runner.bench("op", "rsource port1 0 50\ncblock1 port1 rfin 100p", "op\nprint all",
                       [])
    values = {}
    for line in log.splitlines():
        found = re.match(r"\s*(\S+)\s+=\s+([-+0-9.eE]+)\s*$", line)
        if found:
            values[found.group(1).lower()] = float(found.group(2))
    for net in ("rfin", "rfout", X_NET, G_NET, VLOC_NET, SOURCE_NET):
        if net not in values:
            raise ModelError(f"op: no operating point for {net}")
    return values


def degeneration(runner):
    """Resistance that, beside the gain stage's source resistor, gives its 2.4 GHz real part."""
    text = (f"* bonra model fit, degeneration\n{runner.transistors()}\n"
            "xgain 0 0 0 0 0 lna_gain\nidegen 0 xgain.s dc 0 ac 1\n"
            f".control\nset num_threads=1\nac lin 3 1k {RF_HZ:g}\n"
            "wrdata degeneration.txt v(xgain.s)\n.endc\n.end\n")
    runner.run("degeneration", text, ["degeneration.txt"])
    _, (z,) = read_columns(runner.path("degeneration.txt"), 1, complex_values=True)
    r_dc, r_rf = z[0].real, z[-1].real
    if not 0 < r_rf < r_dc:
        raise ModelError(f"degeneration: real part {r_rf:.4g} ohm at 2.4 GHz against "
                         f"{r_dc:.4g} ohm at DC")
    return r_dc, 1 / (1 / r_rf - 1 / r_dc)


def rf_state(op, cells, top, r_added):
    """Sources that hold every capacitor at its operating voltage, as it acts at 2.4 GHz."""
    top_cells = subcircuits(top)
    cells = dict(cells, **top_cells)
    found = capacitors(cells, "bonra_lna", "xdut", dict(zip(cells["bonra_lna"]["ports"], TOP_PINS)))
    # Find the degeneration capacitor by its nets, because extraction renames devices
    bypass = {SOURCE_NET, "0"}
    if not any({first, second} == bypass for *_, first, second in found):
        raise ModelError(f"no capacitor between {SOURCE_NET} and ground among the capacitors")
    lines, held, holds_vloc = [], set(), []
    for name, first, second, first_net, second_net in found:
        if {first_net, second_net} == bypass:
            continue
        pair = tuple(sorted((first, second)))
        if pair in held:
            continue
        held.add(pair)
        level = [0.0 if node == "0" else op.get(node.lower()) for node in (first, second)]
        if None in level:
            raise ModelError(f"no operating point for the nodes of {name}")
        source = f"vhold{len(lines)}"
        lines.append(f"{source} {first} {second} dc {level[0] - level[1]:.9g}")
        if {first_net, second_net} == {VLOC_NET, "0"}:
            holds_vloc.append(source)
    if not holds_vloc:
        raise ModelError("vloc has no bypass capacitor to hold")
    # Hold the added resistors' far ends at the operating point, so the bias does not move
    lines.append(f"rdegen {SOURCE_NET} source_level {r_added:.6g}\n"
                 f"vsource_level source_level 0 dc {op[SOURCE_NET]:.9g}")
    return "\n".join(lines), holds_vloc


def drain_load(runner, op, state):
    """Conductance that brings the DC load of the gain stage's drain to its size at 2.4 GHz.

    Both loads are taken with x held, the RF one with x grounded for AC through a large
    capacitor, so that neither includes the gain stage's own response through x.
    """
    board = "rsource port1 0 50\ncblock1 port1 rfin 100p\ncpad rfin 0 150f"
    runner.bench("load_rf", f"{board}\ncxhold {X_NET} 0 1\niload {G_NET} 0 dc 0 ac 1",
                 f"ac lin 3 1k {RF_HZ:g}\nwrdata load_rf.txt v({G_NET})", ["load_rf.txt"])
    freq, (z,) = read_columns(runner.path("load_rf.txt"), 1, complex_values=True)
    if not math.isclose(freq[-1], RF_HZ, rel_tol=1e-6):
        raise ModelError(f"load_rf: last frequency {freq[-1]:g} Hz, expected {RF_HZ:g}")
    z_rf = abs(z[-1])

    # Slope of the drain voltage against a drawn current, in the RF state
    step = 20e-6
    runner.bench("load_dc", f"{state}\nvin rfin 0 dc {op['rfin']:.9g}\n"
                 f"vx {X_NET} 0 dc {op[X_NET]:.9g}\niload {G_NET} 0 dc 0",
                 f"dc {sweep_words('iload', 0.0, step, 3)}\nwrdata load_dc.txt v({G_NET})",
                 ["load_dc.txt"])
    current, (drain,) = read_columns(runner.path("load_dc.txt"), 1)
    if len(current) != 3:
        raise ModelError(f"load_dc: {len(current)} points, expected 3")
    z_dc = abs((drain[-1] - drain[0]) / (current[-1] - current[0]))
    if not 0 < z_rf < z_dc:
        raise ModelError(f"drain load of {z_rf:.4g} ohm at 2.4 GHz against {z_dc:.4g} ohm "
                         "in the RF state, a smaller DC load cannot be raised by a resistor")
    return 1 / (1 / z_rf - 1 / z_dc)


def sweep_words(source, centre, span, points):
    """ngspice DC sweep words for points evenly spaced from centre - span to centre + span.

    ngspice steps while the value stays at most the stop, so a stop written at the last
    point can round a few nV short and drop it. The stop is put half a step past it.
    """
    if points < 2 or not span > 0:
        raise ModelError(f"sweep of {source}: {points} points over {span:g} V")
    step = 2 * span / (points - 1)
    start = centre - span
    return f"{source} {start:.9g} {start + (points - 0.5) * step:.9g} {step:.9g}"


def static_sweep(runner, op, state, holds_vloc, r_source):
    """DC sweep of the input and x together in the RF state, and the currents that it moves."""
    rfin, x = op["rfin"], op[X_NET]
    runner.bench("sweep", f"{state}\n.option reltol=1e-6 vntol=1e-9\n"
                 f"vin rfin 0 dc {rfin:.9g}\nvx {X_NET} 0 dc {x:.9g}",
                 f"dc {sweep_words('vin', rfin, INPUT_SPAN_V, SWEEP_STEPS)} "
                 f"{sweep_words('vx', x, X_SPAN_V, SWEEP_STEPS)}\n"
                 f"wrdata sweep.txt i(vx) v(rfout) v({SOURCE_NET}) "
                 + " ".join(f"i({name})" for name in holds_vloc), ["sweep.txt"])
    vin, (into_x, out, source, *holds) = read_columns(runner.path("sweep.txt"),
                                                      3 + len(holds_vloc))
    hold = np.sum(holds, axis=0)

    # The outer sweep of x repeats the inner sweep of the input
    if len(vin) != SWEEP_STEPS * SWEEP_STEPS:
        raise ModelError(f"sweep: {len(vin)} points, expected {SWEEP_STEPS * SWEEP_STEPS}")
    u = vin - rfin
    x_levels = np.linspace(-X_SPAN_V, X_SPAN_V, SWEEP_STEPS)
    dx = np.repeat(x_levels, SWEEP_STEPS)
    if not np.allclose(u.reshape(SWEEP_STEPS, SWEEP_STEPS), u[:SWEEP_STEPS], atol=1e-9):
        raise ModelError("sweep: the input does not repeat at every level of x")

    # Currents into x, drawn by the gain stage and drawn from vloc by the rest
    i_gain = source / r_source
    fits = {
        "inverter": (into_x, "current into x"),
        "gain": (i_gain, "gain stage current"),
        "loc": (-hold - i_gain, "vloc current less the gain stage's"),
        "out": (out, "output"),
    }
    return {key: modelfit.polynomial2d(label, u, dx, values, INPUT_SPAN_V, X_SPAN_V)
            for key, (values, label) in fits.items()}


def small_signal(runner):
    """Z matrix of the LNA alone, and the gain to x, by AC current at each port."""
    sweep = "ac dec 40 1meg 20g"
    runner.bench("zmatrix", "iz1 0 rfin dc 0 ac 1\niz2 0 rfout dc 0 ac 0",
                 f"{sweep}\nwrdata zmatrix1.txt v(rfin) v(rfout) v({X_NET}) v({GATE_NET})\n"
                 f"alter iz1 ac = 0\nalter iz2 ac = 1\n{sweep}\n"
                 "wrdata zmatrix2.txt v(rfin) v(rfout)", ["zmatrix1.txt", "zmatrix2.txt"],
                 board=runner.unloaded_board())
    freq, (z11, z21, x1, gate1) = read_columns(runner.path("zmatrix1.txt"), 4,
                                               complex_values=True)
    freq2, (_, z22) = read_columns(runner.path("zmatrix2.txt"), 2, complex_values=True)
    if len(freq) != len(freq2) or not np.allclose(freq, freq2):
        raise ModelError("zmatrix: the two sweeps differ in frequency")
    return freq, z11, z21, z22, x1 / z11, gate1 / x1


def return_paths(runner):
    """Transimpedance to x from current into x, drawn at the gain stage's drain and drawn at vloc."""
    board = "rsource port1 0 50\ncblock1 port1 rfin 100p\ncpad rfin 0 150f"
    sweep = f"ac dec 40 {RETURN_BAND[0]:g} {RETURN_BAND[1]:g}"
    sources = [("iinv", f"0 {X_NET}"), ("igain", f"{G_NET} 0"), ("iloc", f"{VLOC_NET} 0")]
    body = "\n".join(f"{name} {nodes} dc 0 ac 0" for name, nodes in sources)
    control = []
    for name, _ in sources:
        control += [f"alter {name} ac = 1", sweep, f"wrdata return_{name[1:]}.txt v({X_NET})",
                    f"alter {name} ac = 0"]
    outputs = [f"return_{name[1:]}.txt" for name, _ in sources]
    runner.bench("return", f"{board}\n{body}", "\n".join(control), outputs)
    paths = {}
    for output in outputs:
        freq, (z,) = read_columns(runner.path(output), 1, complex_values=True)
        paths[output[7:-4]] = (freq, z)
    return paths


def noise_spectra(runner, header, body_line, name):
    """Source-referred noise of the circuit alone, at each source resistance, 2.4 GHz.

    The source resistor is noiseless, so the input-referred spectrum holds no noise of its own.
    """
    spectra = []
    for index, ohms in enumerate(NOISE_SOURCES_OHM):
        deck = f"{name}_noise{index}"
        body = (f"vsource source 0 dc 0 ac 1\nrsource source port1 {ohms:g} noisy=0\n"
                "cblock1 port1 rfin 1\n")
        text = (f"* bonra model fit, {deck}\n{header}\n{runner.board}\n{body_line}\n"
                f"vsup vsup 0 dc {{vdd}}\n{body}"
                f".control\nset num_threads=1\nnoise v(rfout) vsource lin 1 {RF_HZ:g} {RF_HZ:g} 1\n"
                "setplot noise1\nlet input = inoise_spectrum^2\necho \"input = $&input\"\n"
                ".endc\n.end\n")
        log = runner.run(deck, text, [])
        match = re.search(r"^input = ([-+0-9.eE]+)\s*$", log, re.M)
        if not match:
            raise ModelError(f"{deck}: no input in the noise output")
        value = float(match.group(1))
        if not math.isfinite(value) or value <= 0:
            raise ModelError(f"{deck}: input-referred noise of {value} V^2/Hz is not usable")
        spectra.append(value)
    return spectra


def fit(runner, cells):
    """Every model parameter at this corner, with the relative RMS error of each fit."""
    op = operating_point(runner)
    r_source, r_added = degeneration(runner)
    state, holds_vloc = rf_state(op, cells, runner.top, r_added)
    r_drain = drain_load(runner, op, state)
    state += f"\nrdrain {G_NET} drain_level {r_drain:.6g}\nvdrain drain_level 0 dc {op[G_NET]:.9g}"
    static = static_sweep(runner, op, state, holds_vloc, 1 / (1 / r_source + 1 / r_added))
    freq, z11, z21, z22, gain_x, gate_x = small_signal(runner)
    parameters, costs = {"vin_dc": op["rfin"], "vout_dc": op["rfout"]}, {}

    # Input and output impedance
    found, costs["input"] = modelfit.fit_input(freq, z11)
    parameters.update(found)
    found, costs["output"] = modelfit.fit_output(freq, z22)
    parameters.update(found)

    # Coupling from x to the gain stage's gate
    (parameters["a_gate"], parameters["tau_gate"], parameters["a_gate2"],
     parameters["tau_gate2"], costs["gate"]) = modelfit.fit_highpass(
        "gate coupling", freq, gate_x, GATE_BAND)

    # Gain to x and from x to the output
    for prefix, transfer in (("x", gain_x), ("out", (z21 / z11) / gain_x)):
        found, costs[f"gain_{prefix}"] = modelfit.fit_stage(f"gain {prefix}", freq, transfer,
                                                            STAGE_BAND)
        names = (f"a_{prefix}", f"tau_{prefix}_hp", f"b1_{prefix}", f"b2_{prefix}",
                 f"tau_{prefix}_zero")
        parameters.update(zip(names, found))

    # Nonlinear currents and the output's nonlinearity in the RF state
    inverter, gain, loc, out = (static[key] for key in ("inverter", "gain", "loc", "out"))
    for term in ((2, 0), (1, 1), (0, 2), (3, 0), (2, 1), (1, 2), (0, 3)):
        parameters[f"m{term[0]}{term[1]}"] = inverter[term]
    for term in ((2, 0), (1, 1), (0, 2)):
        parameters[f"n{term[0]}{term[1]}"] = loc[term]
    parameters["k2_gain"], parameters["k3_gain"] = gain[(0, 2)], gain[(0, 3)]
    parameters["c2_gain"], parameters["c3_gain"] = modelfit.normalized(
        "gain stage", (out[(0, 1)], out[(0, 2)], out[(0, 3)]))

    # Paths by which the nonlinear currents return to x
    poles = modelfit.pole_frequencies()
    parameters["f_res"], parameters["q_res"], fits = modelfit.fit_returns(
        return_paths(runner), RETURN_BAND, poles)
    for key, (residues, direct, pair, cost) in fits.items():
        parameters.update({f"r_{key}_{index}": value for index, value in enumerate(residues)})
        parameters[f"d_{key}"] = direct
        parameters[f"ra_{key}"], parameters[f"rb_{key}"] = pair
        costs[f"return_{key}"] = cost

    # Input noise from two source resistances
    spectra = noise_spectra(runner, runner.transistors(), DUT_LINE, "transistors")
    z_in = np.interp(RF_HZ, freq, z11.real) + 1j * np.interp(RF_HZ, freq, z11.imag)
    parameters["noise_v"], parameters["noise_i"] = modelfit.noise_sources(
        NOISE_SOURCES_OHM, spectra, z_in)
    return parameters, costs


def model_card(parameters, name=MODEL_NAME):
    lines = [f".model {name} bonra"]
    lines += [f"+ {key} = {value:.9g}" for key, value in sorted(parameters.items())]
    return "\n".join(lines) + "\n"


def bench_text(path, top_text, board_text, replacements):
    """A bench deck with the top level, the board and any other lines replaced, each exactly once."""
    with open(path) as handle:
        text = handle.read()
    for old, new in [(TOP_INCLUDE, top_text), (f".include {BOARD}", board_text)] + replacements:
        if text.count(old) != 1:
            raise ModelError(f"{path}: '{old}' occurs {text.count(old)} times, expected once")
        text = text.replace(old, new)
    return text


def model_top(runner, card):
    osdi = os.path.abspath(OSDI)
    if not os.path.isfile(osdi):
        raise ModelError(f"{OSDI}: no compiled model, run make first")
    with open(runner.path("bonra_fit.mod"), "w") as handle:
        handle.write(card)
    return (f".include {runner.header}\n.include bonra_fit.mod\n"
            f".control\npre_osdi {osdi}\n.endc\n")


def gain_at_rf(runner, name, deck):
    runner.run(name, deck, ["sparam.s2p"])
    network = sparam.read(runner.path("sparam.s2p"))

    # Gain into the mixer load as the sparam bench defines it, without K, which a unilateral model lacks
    z11, z21 = network.z[:, 0, 0], network.z[:, 1, 0]
    gain = sparam.db(2 * z21 / (z11 + sparam.REFERENCE_OHM))
    return float(np.interp(RF_HZ, network.f, gain))


def compare(runner, parameters):
    """S21 at 2.4 GHz of the model and the transistors, and the model's intercept."""
    top = model_top(runner, model_card(parameters))
    model_line = [(DUT_LINE, MODEL_LINE)]
    figures = {}

    # S21 of the transistors and of the model, on the sparam bench
    figures["s21_transistors_db"] = gain_at_rf(
        runner, "sparam_transistors",
        bench_text(SPARAM_BENCH, runner.transistors(), runner.board, []))
    figures["s21_model_db"] = gain_at_rf(
        runner, "sparam_model", bench_text(SPARAM_BENCH, top, runner.board, model_line))
    figures["s21_error_db"] = abs(figures["s21_model_db"] - figures["s21_transistors_db"])

    # Two tones on the model, as on the twotone bench
    record = "wrdata twotone.txt v(rfout) v(rfin) v(xdut.x) v(xdut.g) v(xdut.vloc)"
    runner.run("twotone_model", bench_text(
        TWOTONE_BENCH, top, runner.board,
        model_line + [(record, "wrdata twotone.txt v(rfout) v(rfin)")]), ["twotone.txt"])
    names, table = twotone.read(runner.path("twotone.txt"))
    main_figures, _ = twotone.figures(names, table)
    figures["iip3_dbm"] = main_figures["iip3_dbm"]
    figures["tone_gain_db"] = main_figures["tone_gain_db"]

    # NF of the model, on the noise bench
    runner.run("noise_model", bench_text(NOISE_BENCH, top, runner.board, model_line), [])
    figures["nf_db"], _, _ = noise.read(runner.path("noise_model.log"))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bonra.model",
                                     description="Fit the Verilog-A model at one corner.")
    parser.parse_args(argv)
    try:
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise ModelError(f"{' '.join(missing)} not set, run it as a signoff command bench")
        folder, header, netlist = (os.environ[name] for name in names)
        with open(netlist) as handle:
            cells = subcircuits(handle.read())
        runner = Runner(folder, header, netlist, top_cell(TOP_NETLIST))
        parameters, costs = fit(runner, cells)
        for name, cost in costs.items():
            print(f"model: {name} fit, relative error {cost:.4f}")
        figures = compare(runner, parameters)
        figures["fit_error"] = max(costs.values())
    except (ModelError, FitError, noise.NoiseError, twotone.TwotoneError, sparam.SparamError,
            OSError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
