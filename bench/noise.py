#!/usr/bin/env python3
import math
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import detector  # noqa: E402
from hebe import isf, measure, sim  # noqa: E402

COUNT = 8
STEPS_PER_CYCLE = 200
SETTLE_CYCLES = 25
BIAS_POINTS = 16
KICK_PHASES = 32
CYCLES_PER_KICK = 4
KICK_SETTLE_CYCLES = 1.6
KICK_SIZES = (0.01, 0.02)
TAIL_KICK = 10e-15
KICK_RISE = 2e-12
KICK_FLAT = 6e-12
LINEARITY = 0.1

NOISE_SWEEP = "dec 5 1e4 1e10"
WHITE_BAND = (1e8, 3e9)
FLICKER_BAND = (1e5, 5e7)
ADMITTANCE_HZ = 1e9
JITTER_BAND = (1e5, 50e6)
DIVIDE = 8
# no dot after xmctl, since an extracted ring's control device comes as units xmctl0, xmctl1, ...
TAIL_DEVICES = ("xvco.xmctl", "xvco.xmfix.")
TAIL_KINDS = ("xvco.xmctl", "xvco.xmfix")
SOURCE_ON_TAIL = ("xvco.xmn", "xvco.xln")
BANK_PLATES = (r"xvco\.sb\d+n\d+",)

WORKERS = 2
EDGE_CYCLES = 5


def fail(text):
    raise sim.SimulationError(text)


# extracted ring under its schematic names

def ring_role(nets, gate, model):
    """The schematic name of one ring device from the nets it joins, without a unit number."""
    if model.endswith("cap_mim_m3_1"):
        top, bottom = nets
        match = re.fullmatch(r"sb(\d)(n\d)", bottom)
        if not match or top != match.group(2):
            return None
        return f"xcb{match.group(1)}{match.group(2)}"
    ends = set(nets)
    if model.endswith("nfet_01v8_lvt") and gate == "vctrl" and ends == {"vsn", "vssa"}:
        return "xmctl"
    if gate == "vdda" and ends == {"vsn", "vssa"}:
        return "xmfix"
    match = re.fullmatch(r"band(\d)", gate)
    if match:
        bit = match.group(1)
        if ends == {f"bandb{bit}", "vdda"}:
            return f"xbp{bit}"
        if ends == {f"bandb{bit}", "vssa"}:
            return f"xbn{bit}"
        plate = [net for net in ends if re.fullmatch(rf"sb{bit}n\d", net)]
        if plate and ends == {plate[0], plate[0][len(f"sb{bit}"):]}:
            return f"xmh{plate[0][2:]}"
    match = re.fullmatch(r"bandb(\d)", gate)
    if match:
        plate = [net for net in ends if re.fullmatch(rf"sb{match.group(1)}n\d", net)]
        if plate and ends == {plate[0], "vssa"}:
            return f"xms{plate[0][2:]}"
    match = re.fullmatch(r"n(\d)", gate)
    if match:
        driven = [net for net in ends if re.fullmatch(r"n\d", net)]
        rail = "vdda" if "pfet" in model else "vsn"
        if len(driven) != 1 or ends != {driven[0], rail}:
            return None
        node = int(driven[0][1:])
        step = (int(match.group(1)) - node) % COUNT
        kind = {3: "xm", COUNT // 2: "xl"}.get(step)
        if kind:
            return f"{kind}{'p' if 'pfet' in model else 'n'}{node}"
    return None


def schematic_names(netlist):
    """The netlist with the devices of an extracted pll_vco renamed to their schematic roles.

    Units of one role, such as the control device drawn as eight, are numbered from 0 after the role.
    """
    lines = netlist.splitlines()
    inside, found = False, []
    for index, line in enumerate(lines):
        words = line.split()
        if words[:2] == [".subckt", "pll_vco"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0][0] in "Xx":
            if not words[0][1:].isdigit():
                return netlist
            terminals = [word for word in words[1:] if "=" not in word]
            model = terminals[-1]
            if "cap_mim" in model:
                role = ring_role(terminals[:2], None, model)
            else:
                drain, gate, source = terminals[:3]
                role = ring_role((drain, source), gate, model)
            if role is None:
                fail(f"no schematic role for the extracted ring device: {line}")
            found.append((index, role))
    if not found:
        return netlist
    counts = {}
    for _, role in found:
        counts[role] = counts.get(role, 0) + 1
    taken = {}
    for index, role in found:
        name = role
        if counts[role] > 1:
            if role != "xmctl":
                fail(f"{counts[role]} extracted ring devices take the role {role}")
            name = f"{role}{taken.setdefault(role, 0)}"
            taken[role] += 1
        words = lines[index].split(" ", 1)
        lines[index] = f"{name} {words[1]}"
    return "\n".join(lines) + "\n"


def ring_includes():
    """Models, cells and loads, with an extracted ring's devices under their schematic names."""
    text = sim.includes("bench/loads.spice")
    netlist = Path(sim.environment("SIGNOFF_NETLIST"))
    named = sim.workdir() / "ring_named.spice"
    if not named.exists():
        partial = named.with_suffix(f".{threading.get_ident()}")
        partial.write_text(schematic_names(netlist.read_text()))
        partial.replace(named)
    return text.replace(f".include {netlist}\n", f".include {named}\n")


# ring with its buffers and loads

def ring_deck(corner, band, vctrl, period, stop, kicks=(), kick_node="n0", saves=None, title="ring"):
    vdd, step = corner["vdd"], period / STEPS_PER_CYCLE
    bits = [vdd if (band >> bit) & 1 else 0.0 for bit in range(4)]
    lines = [f"* {title}", ring_includes(),
             f".options temp={corner['temp']} method=trap klu", "",
             f"vvco vdd_vco 0 {vdd}", f"vbuf vdd_buf 0 {vdd}", f"vmux vdd_mux 0 {vdd}", "",
             "* control and band code through their source resistances",
             f"vset vset 0 {vctrl:.5f}", "rset vset vctrl 1k", "cset vctrl 0 2p"]
    lines += [f"vband{bit} bandsrc{bit} 0 {level}\nrband{bit} bandsrc{bit} band{bit} 1k"
              for bit, level in enumerate(bits)]
    lines += ["", "* oscillator, buffers, loads",
              "xvco vctrl band0 band1 band2 band3 " + " ".join(f"n{k}" for k in range(COUNT)) + " vdd_vco 0 pll_vco"]
    lines += [f"xbuf{k} n{k} ph{k} tap{k} vdd_buf 0 pll_buf\nxmux{k} ph{k} vdd_mux 0 mux_inputs\nctap{k} tap{k} 0 3f"
              for k in range(COUNT)]
    if len(kicks):
        points = [(0.0, 0.0)]
        for centre, amps in kicks:
            begin = centre - KICK_FLAT / 2 - KICK_RISE
            points += [(begin, 0.0), (begin + KICK_RISE, amps), (begin + KICK_RISE + KICK_FLAT, amps),
                       (begin + 2 * KICK_RISE + KICK_FLAT, 0.0)]
        pwl = " ".join(f"{t:.6e} {a:.5e}" for t, a in points)
        lines += ["", "* charge kicks", f"ikick 0 {kick_node} pwl({pwl})"]
    lines += ["", "* start from one differential wavefront",
              ".ic " + " ".join(f"v(n{k})={vdd if k < COUNT // 2 else 0.0}" for k in range(COUNT)),
              f".tran {step:.4g} {stop:.5e} 0 {step:.4g}"]
    if saves:
        lines += [".save " + " ".join(f"v({node})" for node in saves)]
    lines += [".end", ""]
    return "\n".join(lines)


# frozen decks

def circuit_node(name):
    """The node of a saved voltage, or None for a device's own internal node (m.x1.xm2.msky130...#body)."""
    match = re.fullmatch(r"v\(([^)]+)\)", name)
    if not match or re.match(r"[a-z]\.", match.group(1)):
        return None
    return match.group(1)


def node_voltages(vectors, when):
    """Every circuit node's voltage at one instant."""
    return {node: float(np.interp(when, vectors["time"], values))
            for node, values in ((circuit_node(name), values) for name, values in vectors.items()) if node}


def frozen_deck(deck, voltages, probes, name, free=()):
    """The deck held at one instant of its transient, with the noise current of each probe node read.

    Every node is held at its voltage by a source of its own, and every bench source is set to its
    value then, so each device sits at the operating point it had in the transient. The short-circuit
    current into a probe node's holding source is then the noise that node's devices inject.
    Nodes that match a pattern in free are left to the circuit, for a node reached only through a
    capacitor, where a holding source would short the loop that device noise runs round.
    """
    lines, held, driven = [], {}, {"0", "gnd"}
    for line in deck.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head.startswith((".tran", ".ic", ".save", ".end", ".control", ".endc")) or head.startswith("i"):
            continue
        if head == ".options":
            line = " ".join(word for word in words if word.lower() != "klu")
        elif head.startswith("v") and not head.startswith("vpin"):
            plus, minus = words[1].lower(), words[2].lower()
            for node in (plus, minus):
                if node not in driven and node not in voltages:
                    fail(f"{name}: source {words[0]} drives {node}, which the transient did not save")
            level = voltages.get(plus, 0.0) - voltages.get(minus, 0.0)
            line = f"{words[0]} {plus} {minus} dc {level:.6f}"
            driven.update((plus, minus))
        lines.append(line)
    for node, level in voltages.items():
        if node not in driven and not any(re.fullmatch(pattern, node) for pattern in free):
            held[node] = f"vpin{len(held)}"
            lines.append(f"{held[node]} {node} 0 dc {level:.6f}")
    missing = [node for node in probes if node not in held]
    if missing:
        fail(f"{name}: probe nodes {missing} are not held")

    # the first probe's source carries the ac stimulus, for its admittance and as the noise input
    first = held[probes[0]]
    lines = [line + " ac 1" if line.startswith(first + " ") else line for line in lines]
    control = [".control"]
    for index, node in enumerate(probes):
        lines.append(f"hprobe{index} probe{index} 0 {held[node]} 1")
        control += [f"noise v(probe{index}) {first} {NOISE_SWEEP} 1", f"setplot noise{2 * index + 1}",
                    f"write {name}_{index}.raw"]
    control += [f"ac lin 1 {ADMITTANCE_HZ:g} {ADMITTANCE_HZ:g}", f"write {name}.raw i({first})", ".endc"]
    return "\n".join(lines + control + [".end", ""])


def frozen_run(deck, voltages, probes, name, free=()):
    """Noise tables of the probes and the first probe's capacitance at one frozen instant."""
    _, admittance = sim.run(frozen_deck(deck, voltages, probes, name, free), name)
    current = [key for key in admittance if key.startswith("i(")]
    if len(current) != 1:
        fail(f"{name}: the admittance run wrote {current}")
    # the source's current flows out of the node it holds
    capacitance = -float(np.imag(admittance[current[0]][0])) / (2 * math.pi * ADMITTANCE_HZ)
    if not capacitance > 0:
        fail(f"{name}: the probe node shows no capacitance")
    tables = []
    for index in range(len(probes)):
        path = sim.workdir() / f"{name}_{index}.raw"
        if not path.exists():
            fail(f"{name}: no noise table for probe {probes[index]}")
        try:
            tables.append(isf.noise_table(sim.read_raw(path)))
        except isf.IsfError as error:
            fail(f"{name}: {error}")
    return tables, capacitance


def split(table, keep=None):
    """White level and flicker coefficient of every device in a table (or of those named in keep)."""
    names = [name for name in table.devices() if keep is None or any(part in name for part in keep)]
    if not names:
        fail("no device of the wanted kind in a noise table")
    white = {name: isf.white_level(table.frequency, table.thermal[name], WHITE_BAND) for name in names}
    flicker = {name: isf.flicker_coefficient(table.frequency, table.flicker[name], FLICKER_BAND) for name in names}
    return white, flicker


def device_kind(name):
    """m.xvco.xmh2n0.msky130... -> xvco.xmh: a device's place with its bit and node numbers dropped."""
    words = [word for word in name.split(".")[1:] if not word.startswith("msky130")]
    return ".".join(re.sub(r"\d+(n\d+)?$", "", word) for word in words)


# the ring

def ring_bias(corner, band, vctrl):
    """An undisturbed stretch of the ring: its period, node swing and the bias points of one cycle."""
    vdd, guess = corner["vdd"], 1.0 / (DIVIDE * 100e6)
    stop = (SETTLE_CYCLES + 6) * guess
    deck = ring_deck(corner, band, vctrl, guess, stop, title="ring bias points")
    _, wave = sim.run(deck, "ring_bias")
    if "v(ph0)" not in wave or "v(xvco.vsn)" not in wave:
        fail("the ring run saved no internal nodes")
    rises = measure.crossings(wave["time"], wave["v(n0)"], vdd / 2)
    rises = rises[rises > SETTLE_CYCLES * guess / 2]
    if rises.size < 8:
        fail(f"the ring makes only {rises.size} cycles at band {band}, vctrl {vctrl:.3f} V")
    period = float(np.mean(np.diff(rises[-6:])))
    start = rises[-3]
    phases = np.arange(BIAS_POINTS) / BIAS_POINTS
    points = [node_voltages(wave, start + phase * period) for phase in phases]
    return deck, wave, period, phases, points


def ring_sources(deck, phases, points, pool):
    """Noise of node n0 and of the tail at each bias point, and n0's capacitance there."""
    runs = [pool.submit(frozen_run, deck, point, ["n0", "xvco.vsn"], f"ring_frozen{k}", BANK_PLATES)
            for k, point in enumerate(points)]
    node_white, node_flicker, tail_white, tail_flicker, capacitance = [], [], [], [], []
    for run in runs:
        (node, tail), farads = run.result()
        for white, flicker, (white_part, flicker_part) in ((node_white, node_flicker, split(node)),
                                                           (tail_white, tail_flicker, split(tail, TAIL_DEVICES))):
            white.append(white_part)
            flicker.append(flicker_part)
        capacitance.append(farads)

    def by_device(rows):
        return {name: np.array([row[name] for row in rows]) for name in rows[0]}

    return {"node_white": by_device(node_white), "node_flicker": by_device(node_flicker),
            "tail_white": by_device(tail_white), "tail_flicker": by_device(tail_flicker),
            "capacitance": np.array(capacitance)}


def node_shares(phases, sensitivity, bias_phases, sources, node, names, scale):
    """White and flicker coefficients of some devices of a node, scaled for the nodes alike."""
    white = sum(sources[f"{node}_white"][name] for name in names)
    flicker = {name: sources[f"{node}_flicker"][name] for name in names}
    return (scale * isf.white_phase_coefficient(phases, sensitivity, bias_phases, white),
            scale * isf.flicker_phase_coefficient(phases, sensitivity, bias_phases, flicker))


def kick_run(corner, band, vctrl, period, node, charge, name):
    """Phase sensitivity (rad/C) of a node at KICK_PHASES points of the cycle, from one transient."""
    vdd = corner["vdd"]
    first = (SETTLE_CYCLES + 4) * period
    times = first + np.arange(KICK_PHASES) * CYCLES_PER_KICK * period \
        + np.arange(KICK_PHASES) / KICK_PHASES * period
    amps = charge / (KICK_FLAT + KICK_RISE)
    stop = times[-1] + (CYCLES_PER_KICK + 1) * period
    deck = ring_deck(corner, band, vctrl, period, stop, [(t, amps) for t in times], node,
                     ["n0"], f"ring kicks on {node}")
    _, wave = sim.run(deck, name)
    shifts, rises = [], None
    for edge in ("rise", "fall"):
        found = measure.crossings(wave["time"], wave["v(n0)"], vdd / 2, edge)
        found = found[found > SETTLE_CYCLES * period]
        if edge == "rise":
            rises = found
        base = found[found < first - period / 2]
        if base.size < 3:
            fail(f"{name}: no undisturbed cycles before the first kick")
        local = float(np.mean(np.diff(base)))
        try:
            shifts.append(isf.kick_shifts(found, local, times, KICK_SETTLE_CYCLES * period,
                                          (CYCLES_PER_KICK - KICK_SETTLE_CYCLES - 0.2) * period,
                                          KICK_FLAT))
        except isf.IsfError as error:
            fail(f"{name}: {error}")
    shift = np.mean(shifts, axis=0)
    phases = isf.kick_phases(times, rises, period)
    return phases, isf.sensitivity(shift, period, charge)


def ring_noise(corner, band, vctrl, pool):
    deck, wave, period, bias_phases, points = pool.submit(ring_bias, corner, band, vctrl).result()
    # the tail's kick has a fixed charge, so it runs beside the frozen decks that size the others
    tail_run = pool.submit(kick_run, corner, band, vctrl, period, "xvco.vsn", TAIL_KICK, "ring_kick_tail")
    sources = ring_sources(deck, bias_phases, points, pool)
    swing = np.array([point["n0"] for point in points])
    qmax = isf.charge_swing(swing, sources["capacitance"])

    runs = {size: pool.submit(kick_run, corner, band, vctrl, period, "n0", size * qmax, f"ring_kick{k}")
            for k, size in enumerate(KICK_SIZES)}
    kicks = {size: run.result() for size, run in runs.items()}
    tail_phases, tail_sensitivity = tail_run.result()

    # two kick sizes must give the same sensitivity
    (small_phases, small), (phases, sensitivity) = kicks[KICK_SIZES[0]], kicks[KICK_SIZES[-1]]
    gamma = sensitivity * qmax
    gamma_rms, gamma_dc = isf.gamma_figures(phases, gamma)
    other = isf.resample(small_phases, small * qmax, phases)
    linearity = math.sqrt(isf.cycle_mean(phases, (other - gamma) ** 2)) / gamma_rms
    if linearity > LINEARITY:
        fail(f"the ISF from kicks of {KICK_SIZES[0]:.0%} and {KICK_SIZES[-1]:.0%} of qmax differs by "
             f"{linearity:.1%} of its rms")

    # A ring nfet's noise leaves its node and enters the tail node, so it acts through the
    # difference of the two sensitivities.
    through_tail = sensitivity - isf.resample(tail_phases, tail_sensitivity, phases)
    kinds = {}
    for kind in sorted({device_kind(name) for name in sources["node_white"]}):
        names = [name for name in sources["node_white"] if device_kind(name) == kind]
        acting = through_tail if kind in SOURCE_ON_TAIL else sensitivity
        kinds[kind] = node_shares(phases, acting, bias_phases, sources, "node", names, COUNT)
    for kind in sorted({device_kind(name) for name in sources["tail_white"]}):
        names = [name for name in sources["tail_white"] if device_kind(name) == kind]
        kinds[kind] = node_shares(tail_phases, tail_sensitivity, bias_phases, sources, "tail", names, 1)
    node_psd = sum(sources["node_white"].values())
    effective_rms, effective_dc = isf.effective_gamma(phases, gamma, bias_phases, node_psd)

    # eight nodes alike, each with its own devices, so they add in power; the tail is shared
    white = sum(part[0] for part in kinds.values())
    flicker = sum(part[1] for part in kinds.values())
    tail_white = sum(kinds[kind][0] for kind in kinds if kind in TAIL_KINDS)
    tail_flicker = sum(kinds[kind][1] for kind in kinds if kind in TAIL_KINDS)
    return {
        "vco_white_rad2_hz": white, "vco_flicker_rad2_hz2": flicker, "vco_f0_hz": 1 / period,
        "vco_isf_rms": effective_rms, "vco_isf_dc": effective_dc, "vco_qmax_c": qmax,
        "details": {"gamma_rms": gamma_rms, "gamma_dc": gamma_dc, "linearity": linearity,
                    "tail_white": tail_white, "tail_flicker": tail_flicker, "through_tail": through_tail,
                    "phases": phases, "gamma": gamma, "small_gamma": other, "tail_phases": tail_phases,
                    "tail_sensitivity": tail_sensitivity, "bias_phases": bias_phases, "sources": sources,
                    "swing": swing, "deck": deck, "wave": wave, "kinds": kinds},
    }


# edges of the driven blocks

def crossing_slew(time, value, when):
    """|dv/dt| at one instant, from the two points around it."""
    index = int(np.searchsorted(time, when))
    if index < 1 or index >= time.size:
        fail(f"no waveform around {when:.4e} s")
    return abs(float((value[index] - value[index - 1]) / (time[index] - time[index - 1])))


def last_crossing(time, value, level, start, stop):
    found = [edge for kind in ("rise", "fall") for edge in measure.crossings(time, value, level, kind)
             if start < edge <= stop]
    return max(found) if found else None


def path_nodes(wave, level, start, stop, prefix):
    """Nodes under an instance that cross the level between an input edge and the output edge."""
    nodes = []
    for name in wave:
        node = circuit_node(name)
        if node and node.startswith(prefix):
            when = last_crossing(wave["time"], wave[name], level, start, stop)
            if when is not None:
                nodes.append((when, node))
    return [node for _, node in sorted(nodes)]


def edge_path(deck, wave, vdd, path, output_edge, edge_rate, name, pool, free=()):
    """White St and flicker coefficient of one output edge, every node of its path counted once.

    Each node's own noise current, read with the circuit frozen at the instant it crosses half
    the supply, moves that node's crossing, and the later stages pass the move on unchanged.
    """
    time, half = wave["time"], vdd / 2

    # each node's edge is its last crossing before the next node's
    moments, later = [], output_edge
    for node in reversed(path):
        when = output_edge if node == path[-1] else last_crossing(time, wave[f"v({node})"], half,
                                                                   later - 1e-9, later)
        if when is None:
            fail(f"{name}: node {node} does not switch within 1 ns before {later:.4e} s")
        moments.insert(0, (node, when, crossing_slew(time, wave[f"v({node})"], when)))
        later = when
    runs = [pool.submit(frozen_run, deck, node_voltages(wave, when), [node], f"{name}_{index}", free)
            for index, (node, when, _) in enumerate(moments)]
    white, flicker, parts = 0.0, 0.0, {}
    for (node, when, slew), run in zip(moments, runs):
        (table,), capacitance = run.result()
        currents, coefficients = split(table)
        node_white, node_flicker = isf.edge_time_psd(sum(currents.values()), sum(coefficients.values()),
                                                     capacitance, slew, half, edge_rate)
        white += node_white
        flicker += node_flicker
        parts[node] = (node_white, node_flicker, capacitance, slew)
    return white, flicker, parts


def buffer_noise(deck, wave, vdd, period, pool):
    rises = measure.crossings(wave["time"], wave["v(ph0)"], vdd / 2)
    if rises.size < 3:
        fail("buffer ph0 does not switch")
    return edge_path(deck, wave, vdd, ["ph0"], float(rises[-2]), 1 / period, "buffer_frozen", pool, BANK_PLATES)


def feedback_noise(corner, pool):
    """Receiver, divider and detector edges from one run of the detector bench's deck, every node saved."""
    vdd, half, period = corner["vdd"], corner["vdd"] / 2, detector.REFERENCE_PERIOD

    def output_edge(wave, node, stop):
        found = measure.crossings(wave["time"], wave[f"v({node})"], half, "rise")
        found = found[found > stop - 2 * period]
        return float(found[0]) if found.size else None

    # A reference edge that falls inside the detector's reset after an fdiv edge is lost, so a
    # second run moves the reference by half a period.
    for attempt, first in enumerate((2e-9, 2e-9 + period / 2)):
        rises = [first + k * period for k in range(EDGE_CYCLES)]
        stop = rises[-1] + period
        deck = "\n".join(line for line in detector.detector_deck(corner, rises, stop).splitlines()
                         if not line.lower().startswith(".save")) + "\n"
        _, wave = pool.submit(sim.run, deck, f"edges{attempt}").result()
        fref, fdiv, up, dn = (output_edge(wave, node, stop) for node in ("fref", "fdiv", "up", "dn"))
        if None not in (fref, fdiv, up, dn) and fref < up < fref + 2e-9 and fdiv < dn < fdiv + 2e-9:
            break
    else:
        fail("the detector's up and dn edges do not follow fref and fdiv in either run")
    rate = 1 / period
    receiver = edge_path(deck, wave, vdd, ["xrx.mid", "fref"], fref, rate, "refrx_frozen", pool)
    divider = edge_path(deck, wave, vdd, ["clk", "xdiv.ck", "xdiv.s4b", "fdiv"], fdiv, rate, "divider_frozen",
                        pool)
    up_path = path_nodes(wave, half, fref, up, "xpfd.") + ["up"]
    dn_path = path_nodes(wave, half, fdiv, dn, "xpfd.") + ["dn"]
    up_part = edge_path(deck, wave, vdd, up_path, up, rate, "detector_up_frozen", pool)
    dn_part = edge_path(deck, wave, vdd, dn_path, dn, rate, "detector_dn_frozen", pool)
    detector_part = (up_part[0] + dn_part[0], up_part[1] + dn_part[1], {**up_part[2], **dn_part[2]})
    return receiver, divider, detector_part


def edge_noise(corner, band, vctrl, pool, feedback=None):
    """Ring phase noise and the edge-time noise of buffer, divider, receiver and detector at one lock point.

    feedback is the run of feedback_noise where it was started already, since it needs no lock point.
    """
    ring = ring_noise(corner, band, vctrl, pool)
    details = ring.pop("details")
    buffer = buffer_noise(details["deck"], details["wave"], corner["vdd"], 1 / ring["vco_f0_hz"], pool)
    receiver, divider, detector_part = feedback.result() if feedback else feedback_noise(corner, pool)

    figures = {
        **ring,
        "buffer_white_s2_hz": buffer[0], "buffer_flicker_s2": buffer[1],
        "divider_white_s2_hz": divider[0], "divider_flicker_s2": divider[1],
        "refrx_white_s2_hz": receiver[0], "refrx_flicker_s2": receiver[1],
        "detector_white_s2_hz": detector_part[0], "detector_flicker_s2": detector_part[1],
    }
    # every figure is positive but the ISF's mean, which only has to be finite
    bad = [key for key, value in figures.items()
           if not math.isfinite(value) or (value <= 0 and key != "vco_isf_dc")]
    if bad:
        fail(f"noise figures not finite or not positive: {', '.join(bad)}")

    # an estimate from simulated sensitivities and device noise, never a noise transient
    white, flicker = figures["vco_white_rad2_hz"], figures["vco_flicker_rad2_hz2"]
    print(f"vco_f0_mhz = {figures['vco_f0_hz'] / 1e6:.3f}")
    print(f"vco_gamma_rms = {details['gamma_rms']:.4f}")
    print(f"vco_gamma_dc = {details['gamma_dc']:.4f}")
    print(f"vco_gamma_eff_rms = {figures['vco_isf_rms']:.4f}")
    print(f"vco_gamma_eff_dc = {figures['vco_isf_dc']:.4f}")
    print(f"vco_qmax_fc = {figures['vco_qmax_c'] * 1e15:.2f}")
    print(f"vco_kick_linearity_pct = {100 * details['linearity']:.2f}")
    print(f"vco_tail_white_pct = {100 * details['tail_white'] / white:.2f}")
    print(f"vco_tail_flicker_pct = {100 * details['tail_flicker'] / flicker:.2f}")
    print(f"vco_flicker_corner_mhz = {isf.flicker_corner(white, flicker) / 1e6:.3f}")
    print(f"vco_l1mhz_dbc = {float(isf.single_sideband_dbc(white, flicker, 1e6)):.2f}")
    free = isf.free_running_jitter(white, flicker, figures["vco_f0_hz"], *JITTER_BAND)
    print(f"vco_free_running_jitter_ps = {1e12 * free:.3f}")
    for kind, (kind_white, kind_flicker) in sorted(details["kinds"].items()):
        if kind_white > 1e-3 * white or kind_flicker > 1e-3 * flicker:
            label = re.sub(r"\W", "_", kind)
            print(f"vco_share_{label}_white_pct = {100 * kind_white / white:.2f}")
            print(f"vco_share_{label}_flicker_pct = {100 * kind_flicker / flicker:.2f}")
    for block, part in (("buffer", buffer), ("refrx", receiver), ("divider", divider), ("detector", detector_part)):
        for node, (node_white, node_flicker, capacitance, slew) in part[2].items():
            label = re.sub(r"\W", "_", node)
            print(f"{block}_node_{label}_sigma_fs = {1e15 * math.sqrt(node_white * edge_rate(block, figures) / 2):.2f}")
    return figures


def edge_rate(block, figures):
    return figures["vco_f0_hz"] if block == "buffer" else 1 / detector.REFERENCE_PERIOD


def seeded_check(corner, band, vctrl, pool, seeds=(1, 2, 3), sigma=50e-6, spacing=10e-12, cycles=400):
    """Phase diffusion of the ring under a seeded white current into n0, against the ISF's prediction.

    The current holds a new normal sample every spacing seconds, so its single-sided PSD is
    2 sigma^2 spacing below a few GHz, far above the devices' own. The crossing-time variance
    then grows as (T / 2 pi)^2 (dphi/dq)_rms^2 (PSD / 2) per second of lag.
    """
    ring = ring_noise(corner, band, vctrl, pool)
    details = ring["details"]
    period, vdd = 1 / ring["vco_f0_hz"], corner["vdd"]
    settle = SETTLE_CYCLES * period
    stop = settle + (cycles + 2) * period

    def run(seed):
        rng = np.random.default_rng(seed)
        times = np.arange(settle, stop, spacing)
        words = ["0", "0"] + [f"{value:.6e}" for pair in zip(times, rng.normal(0, sigma, times.size))
                              for value in pair]
        source = ["inoise 0 n0 pwl("] + ["+ " + " ".join(words[k:k + 16]) for k in range(0, len(words), 16)] + ["+ )"]
        deck = ring_deck(corner, band, vctrl, period, stop, saves=["n0"], title=f"seeded noise {seed}")
        deck = deck.replace(".ic ", "\n".join(source) + "\n.ic ", 1)
        _, wave = sim.run(deck, f"seeded{seed}")
        rises = measure.crossings(wave["time"], wave["v(n0)"], vdd / 2)
        rises = rises[rises > settle + 2 * period]
        count = np.arange(rises.size)
        return rises - np.polyval(np.polyfit(count, rises, 1), count)

    lags = np.arange(5, 41, 5)
    slopes = []
    for residual in pool.map(run, seeds):
        spread = [np.var(residual[lag:] - residual[:-lag]) for lag in lags]
        slopes.append(np.polyfit(lags * period, spread, 1)[0])
    sensitivity_rms = details["gamma_rms"] / ring["vco_qmax_c"]
    predicted = (period / (2 * math.pi)) ** 2 * sensitivity_rms ** 2 * (2 * sigma ** 2 * spacing) / 2
    for seed, slope in zip(seeds, slopes):
        print(f"seeded_{seed}_diffusion_s2_per_s = {slope:.4g}")
    print(f"seeded_predicted_s2_per_s = {predicted:.4g}")
    print(f"seeded_ratio = {np.mean(slopes) / predicted:.3f}")


def main():
    """Standalone run at the model's 800 MHz lock point, with the ring's share of the closed loop.

    With --seeded it checks the ISF against seeded white current in the transient instead.
    """
    from model import analysis, calibration, load_params
    from model import noise as loop_noise

    corner = sim.corner()
    params = load_params(Path(__file__).resolve().parent.parent / "model" / "params" / f"{corner['name']}.toml")
    result = calibration.calibrate_all(params)[DIVIDE]
    if result.failed:
        fail(f"the model calibrates no band for N = {DIVIDE} at {corner['name']}")
    vctrl = analysis.lock_control(params, result.band, DIVIDE)
    print(f"band = {result.band}")
    print(f"vctrl_v = {vctrl:.4f}")
    if "--seeded" in sys.argv[1:]:
        with ThreadPoolExecutor(max_workers=3) as pool:
            seeded_check(corner, result.band, vctrl, pool)
        return
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        figures = edge_noise(corner, result.band, vctrl, pool)
    for key, value in figures.items():
        print(f"{key} = {value:.4g}")

    grid = loop_noise.integration_grid()
    gain = loop_noise.loop_gain(params, result.band, result.trim, DIVIDE, grid)
    ring = loop_noise.oscillator_transfer(gain) * loop_noise.free_running(
        figures["vco_white_rad2_hz"], figures["vco_flicker_rad2_hz2"], grid)
    print(f"vco_closed_loop_rj_ps = {1e12 * loop_noise.rms_jitter(grid, ring, DIVIDE * params.ref_frequency):.3f}")


if __name__ == "__main__":
    main()
