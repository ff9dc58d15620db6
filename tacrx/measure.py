# ---------------------------------------------------------------------------
# measure.py  bench post-processing for the tacrx decks
# ---------------------------------------------------------------------------
"""Figures of the rx, supply and op benches, from the raw files they write."""

import math
import os
import re
import sys

import numpy as np


class MeasureError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# ngspice raw files
# ---------------------------------------------------------------------------

def read_raw(path, complex_data=False):
    """Return {vector name: array} of the first plot of an ngspice raw file.

    A complex (AC or noise) file is read only when complex_data is set, and
    its vectors are then complex.
    """
    if not os.path.exists(path):
        raise MeasureError(f"{path}: no such raw file")
    with open(path, "rb") as handle:
        data = handle.read()

    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise MeasureError(f"{path}: header ends before the data")
        line = data[position:end].decode("ascii", "replace").rstrip("\r")
        position = end + 1
        if line.startswith("Binary:") or line.startswith("Values:"):
            mode = line.split(":")[0]
            break
        if line.startswith("Variables:"):
            count = int(header.get("no. variables", "0"))
            for _ in range(count):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("ascii", "replace").split()
                position = end + 1
                if len(fields) < 3:
                    raise MeasureError(f"{path}: garbled variable line")
                names.append(fields[1].lower())
            continue
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip().lower()] = value.strip()

    is_complex = "complex" in header.get("flags", "").lower()
    if is_complex and not complex_data:
        raise MeasureError(f"{path}: complex data, a transient raw file was expected")
    width = 2 if is_complex else 1
    try:
        variables = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: header lacks its variable or point count")
    if variables != len(names) or variables == 0:
        raise MeasureError(f"{path}: {len(names)} variables listed, {variables} declared")

    if mode == "Binary":
        needed = 8 * width * variables * points
        body = data[position:position + needed]
        if len(body) < needed:
            raise MeasureError(f"{path}: {len(body)} bytes of data, {needed} expected")
        table = np.frombuffer(body, dtype="<f8").reshape(points, width * variables)
    else:
        numbers = []
        for token in data[position:].decode("ascii", "replace").split():
            if re.fullmatch(r"\d+", token) and len(numbers) % (width * variables) == 0:
                continue
            try:
                numbers.extend(float(part) for part in token.split(",") if part)
            except ValueError:
                raise MeasureError(f"{path}: unreadable value {token!r}")
        if len(numbers) != width * variables * points:
            raise MeasureError(f"{path}: {len(numbers)} values, {width * variables * points} expected")
        table = np.array(numbers).reshape(points, width * variables)

    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: data holds NaN or infinity")
    if is_complex:
        table = table[:, 0::2] + 1j * table[:, 1::2]
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def vector(vectors, name):
    key = name.lower()
    if key not in vectors:
        raise MeasureError(f"vector {name} is missing from the raw file")
    return vectors[key]


# ---------------------------------------------------------------------------
# Tone projection
# ---------------------------------------------------------------------------

def project(time, signal, frequency):
    """Amplitude, phase in degrees and DC of the tone at exactly this frequency.

    A least-squares fit of cosine, sine and a DC term, weighted by each
    sample's share of the window, so the window need not hold whole periods
    and the time steps need not be equal.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 8:
        raise MeasureError("projection needs two equal vectors of at least 8 samples")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise strictly")
    if frequency <= 0:
        raise MeasureError("projection frequency must be positive")

    step = np.diff(time)
    weight = np.zeros_like(time)
    weight[:-1] += step / 2
    weight[1:] += step / 2
    root = np.sqrt(weight)

    omega = 2 * math.pi * frequency
    basis = np.column_stack([np.cos(omega * time), np.sin(omega * time), np.ones_like(time)])
    solution, *_ = np.linalg.lstsq(basis * root[:, None], signal * root, rcond=None)
    cosine, sine, dc = solution
    amplitude = math.hypot(cosine, sine)
    phase = math.degrees(math.atan2(-sine, cosine))
    return amplitude, phase, dc


def window(time, length):
    """Mask of the last `length` seconds of a record that must span it."""
    span = time[-1] - time[0]
    if span < length * (1 - 1e-6):
        raise MeasureError(f"record spans {span:.4g} s, the window needs {length:.4g} s")
    return time >= time[-1] - length * (1 + 1e-9)


def window_ending(time, end, length):
    """Mask of the `length` seconds of a record that end at `end`."""
    if end > time[-1] + length * 1e-6:
        raise MeasureError(f"record ends at {time[-1]:.4g} s, the window at {end:.4g} s")
    if end - length < time[0] - length * 1e-6:
        raise MeasureError(f"record starts at {time[0]:.4g} s, the window at {end - length:.4g} s")
    return (time >= end - length * (1 + 1e-9)) & (time <= end + length * 1e-9)


def mean(values, time):
    """Time average over the span of the samples."""
    return float(np.trapezoid(values, time) / (time[-1] - time[0]))


def wrap_degrees(angle):
    return (angle + 180.0) % 360.0 - 180.0


# ---------------------------------------------------------------------------
# I/Q figures
# ---------------------------------------------------------------------------

# The I quad is switched by the master latch and the Q quad by the slave,
# which follows the master half an LO period later. With the tone above
# LO/2 the Q output then leads I by a quarter period of the baseband tone.
Q_LEAD_ABOVE_DEG = 90.0


# The rx tone lies 20 MHz inside the band of its row: above LO/2 for an LO
# below the centre of the row's LO range, below LO/2 above it.
TONE_OFFSET_HZ = 20e6
LO_CENTRE_HZ   = {"high": 11.55e9, "low": 10.50e9}


def rx_tone(lo_frequency, lo_centre):
    """RF frequency of the rx tone at this LO, for an LO range centred on lo_centre."""
    if lo_frequency <= 0 or lo_centre <= 0:
        raise MeasureError("LO frequencies must be positive")
    offset = TONE_OFFSET_HZ if lo_frequency < lo_centre else -TONE_OFFSET_HZ
    return lo_frequency / 2 + offset


def baseband_frequency(rf_frequency, lo_frequency):
    return abs(rf_frequency - lo_frequency / 2)


def expected_q_phase(rf_frequency, lo_frequency):
    """Phase of Q relative to I expected for a tone on this side of LO/2."""
    offset = rf_frequency - lo_frequency / 2
    if offset == 0:
        raise MeasureError("tone sits at LO/2, so the I/Q sign is undefined")
    return Q_LEAD_ABOVE_DEG if offset > 0 else -Q_LEAD_ABOVE_DEG


def iq_error(phase_i, phase_q, rf_frequency, lo_frequency):
    """Magnitude of the I/Q phase error from the expected quadrature, degrees."""
    measured = wrap_degrees(phase_q - phase_i)
    return abs(wrap_degrees(measured - expected_q_phase(rf_frequency, lo_frequency)))


def gain_db(output_amplitude, input_amplitude):
    if input_amplitude <= 0 or output_amplitude <= 0:
        raise MeasureError("gain needs positive amplitudes")
    return 20 * math.log10(output_amplitude / input_amplitude)


def worst_gain(gain_i, gain_q):
    return min(gain_i, gain_q)


def iq_gain_imbalance(gain_i, gain_q):
    return abs(gain_i - gain_q)


# ---------------------------------------------------------------------------
# Netlist walk for the HBT list
# ---------------------------------------------------------------------------

HBT_MODELS = ("npn13g2",)


def read_netlist(path, seen=None):
    """Logical lines of a SPICE file with its .include files spliced in."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: no such netlist")
    seen = set() if seen is None else seen
    folder = os.path.dirname(os.path.abspath(path))
    lines = []
    with open(path) as handle:
        for raw in handle:
            text = raw.rstrip("\n")
            stripped = text.strip()
            if not stripped or stripped.startswith("*"):
                continue
            if stripped.startswith("+") and lines:
                lines[-1] += " " + stripped[1:]
                continue
            lines.append(stripped)

    result = []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".include" and len(words) > 1:
            target = os.path.join(folder, words[1].strip("'\""))
            # Kit model files hold no instance of the design
            if target.endswith(".lib"):
                continue
            if target in seen:
                continue
            seen.add(target)
            result.extend(read_netlist(target, seen))
        else:
            result.append(line)
    return result


def _positional(words):
    return [word for word in words if "=" not in word]


def hbt_list(lines):
    """Every npn13G2 in the flattened netlist as (path, collector, base, emitter).

    Names follow ngspice's flattening: an instance x2 inside x1 is x1.x2 and
    its inner net n is x1.x2.n, all in lower case.
    """
    subcircuits = {}
    top = []
    current = None
    in_control = False
    for line in lines:
        lowered = line.lower()
        words = lowered.split()
        if words[0] == ".control":
            in_control = True
            continue
        if words[0] == ".endc":
            in_control = False
            continue
        if in_control:
            continue
        if words[0] == ".subckt":
            current = words[1]
            ports = _positional(words[2:])
            subcircuits[current] = (ports, [])
            continue
        if words[0] == ".ends":
            current = None
            continue
        if words[0].startswith("x"):
            (subcircuits[current][1] if current else top).append(_positional(words))

    found = []

    def walk(instances, prefix, mapping):
        for fields in instances:
            name, nodes, model = fields[0], fields[1:-1], fields[-1]
            path = prefix + name

            def net(node):
                if node in ("0", "gnd"):
                    return "0"
                return mapping.get(node, (prefix + node) if prefix else node)

            if model in HBT_MODELS:
                if len(nodes) < 3:
                    raise MeasureError(f"{path}: HBT with {len(nodes)} terminals")
                found.append((path, net(nodes[0]), net(nodes[1]), net(nodes[2])))
            elif model in subcircuits:
                ports, body = subcircuits[model]
                if len(ports) != len(nodes):
                    raise MeasureError(f"{path}: {len(nodes)} nodes for {len(ports)} ports of {model}")
                inner = {port: net(node) for port, node in zip(ports, nodes)}
                walk(body, path + ".", inner)

    walk(top, "", {})
    return found


def node_voltage(vectors, node):
    if node == "0":
        return 0.0
    return vector(vectors, f"v({node})")


def vce_table(vectors, devices, start, stop):
    """Mean and least Vce of each HBT between start and stop."""
    time = vector(vectors, "time")
    mask = (time >= start) & (time <= stop)
    if mask.sum() < 2:
        raise MeasureError("no samples between the averaging bounds")
    span = time[mask]
    table = []
    for path, collector, _base, emitter in devices:
        vce = node_voltage(vectors, collector) - node_voltage(vectors, emitter)
        vce = np.broadcast_to(vce, time.shape)[mask]
        table.append((path, mean(vce, span), float(vce.min())))
    if not table:
        raise MeasureError("the netlist holds no HBT")
    return table


def whole_periods(stop, frequency, length):
    """Start time of the whole periods of this frequency that fit before stop."""
    periods = math.floor(length * frequency)
    if periods < 1:
        raise MeasureError("the record holds no whole LO period")
    return stop - periods / frequency


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

RX_WINDOW = 50e-9
OP_WINDOW = 1e-9
LNA_CURRENT = "i(@q.xrx.xlna.xq1.qnpn13g2[ic])"
SHUNTS = {"vbm": "i(@q.xrx.xbias.xqm.qnpn13g2[ic])",
          "vclk": "i(@q.xrx.xbias.xqc.qnpn13g2[ic])",
          "vq": "i(@q.xrx.xbias.xqq.qnpn13g2[ic])"}


def marker(vectors, name):
    values = vector(vectors, f"v({name})")
    return float(values[-1])


def rx_figures(vectors, mask=None):
    """Figures of the rx bench from its raw file, over the last RX_WINDOW or a mask."""
    time = vector(vectors, "time")
    lo_frequency = marker(vectors, "mark_flo")
    rf_frequency = marker(vectors, "mark_frf")
    supply = marker(vectors, "mark_vdd")
    if mask is None:
        mask = window(time, RX_WINDOW)
    span = time[mask]

    tone = baseband_frequency(rf_frequency, lo_frequency)
    rf_amplitude, _, _ = project(span, vector(vectors, "v(rfin)")[mask], rf_frequency)
    path_i = vector(vectors, "v(bbip)")[mask] - vector(vectors, "v(bbin)")[mask]
    path_q = vector(vectors, "v(bbqp)")[mask] - vector(vectors, "v(bbqn)")[mask]
    amplitude_i, phase_i, offset_i = project(span, path_i, tone)
    amplitude_q, phase_q, offset_q = project(span, path_q, tone)

    gain_i = gain_db(amplitude_i, rf_amplitude)
    gain_q = gain_db(amplitude_q, rf_amplitude)
    current = -vector(vectors, "i(vsupply)")[mask]
    power = supply * mean(current, span)
    lna_current = mean(vector(vectors, LNA_CURRENT)[mask], span)

    return {
        "gain_db": worst_gain(gain_i, gain_q),
        "gain_i_db": gain_i,
        "gain_q_db": gain_q,
        "iq_gain_db": iq_gain_imbalance(gain_i, gain_q),
        "iq_phase_deg": iq_error(phase_i, phase_q, rf_frequency, lo_frequency),
        "power_mw": power * 1e3,
        "offset_i_mv": offset_i * 1e3,
        "offset_q_mv": offset_q * 1e3,
        "rf_mv": rf_amplitude * 1e3,
        "lna_ic_ma": lna_current * 1e3,
    }


def bias_switch_figures(vectors):
    """Drop of the bias switch and the shunt regulators' currents, last RX_WINDOW."""
    time = vector(vectors, "time")
    mask = window(time, RX_WINDOW)
    span = time[mask]
    switch_drop = mean(vector(vectors, "v(vdd)")[mask] - vector(vectors, "v(xrx.vsw)")[mask], span)
    shunts = {name: mean(vector(vectors, key)[mask], span) for name, key in SHUNTS.items()}
    return {
        "switch_drop_mv": switch_drop * 1e3,
        "shunt_min_ua": min(shunts.values()) * 1e6,
        **{f"shunt_{name}_ua": value * 1e6 for name, value in shunts.items()},
    }


def supply_figures(vectors):
    """Rejection of the supply ripple at the differential outputs, worse path."""
    time = vector(vectors, "time")
    ripple_frequency = marker(vectors, "mark_fripple")
    mask = window(time, RX_WINDOW)
    span = time[mask]
    ripple, _, _ = project(span, vector(vectors, "v(vdd)")[mask], ripple_frequency)
    rejection = []
    for positive, negative in (("bbip", "bbin"), ("bbqp", "bbqn")):
        output = vector(vectors, f"v({positive})")[mask] - vector(vectors, f"v({negative})")[mask]
        amplitude, _, _ = project(span, output, ripple_frequency)
        if amplitude <= 0:
            raise MeasureError("zero ripple at an output")
        rejection.append(20 * math.log10(ripple / amplitude))
    return {"psrr_db": min(rejection), "psrr_i_db": rejection[0], "psrr_q_db": rejection[1]}


def op_figures(vectors, devices, report=None):
    """Largest mean Vce over whole LO periods at the end of the run."""
    time = vector(vectors, "time")
    lo_frequency = marker(vectors, "mark_flo")
    stop = float(time[-1])
    start = whole_periods(stop, lo_frequency, OP_WINDOW)
    table = vce_table(vectors, devices, start, stop)
    if report:
        with open(report, "w") as handle:
            handle.write("device,vce_mean_v,vce_min_v\n")
            for path, mean, least in sorted(table, key=lambda row: -row[1]):
                handle.write(f"{path},{mean:.4f},{least:.4f}\n")
    worst = max(table, key=lambda row: row[1])
    return {"vce_max_v": worst[1], "hbt_count": len(table)}


# Power-down: a device whose forward Vbe stays under HELD_VBE over the judged
# span carries no collector current to multiply, so it stands at BVCES
# and its Vce is not held to the 1.5 V of a conducting device. A floating
# base drifts forward under avalanche (the kit's card has weak avalanche)
# and then counts as not held.
OFF_WINDOW = 1e-9
HELD_VBE = 0.4


def stress_table(vectors, devices, start):
    """Largest Vce, largest and least Vbe of each HBT from start to the end."""
    time = vector(vectors, "time")
    mask = time >= start
    if mask.sum() < 2:
        raise MeasureError("no samples after the start of the judged span")
    table = []
    for path, collector, base, emitter in devices:
        vce = np.broadcast_to(node_voltage(vectors, collector) - node_voltage(vectors, emitter), time.shape)[mask]
        vbe = np.broadcast_to(node_voltage(vectors, base) - node_voltage(vectors, emitter), time.shape)[mask]
        table.append((path, float(vce.max()), float(vbe.max()), float(vbe.min())))
    if not table:
        raise MeasureError("the netlist holds no HBT")
    return table


def off_figures(vectors, devices, report=None):
    """Supply current over whole LO periods, and HBT stress, in power-down."""
    time = vector(vectors, "time")
    lo_frequency = marker(vectors, "mark_flo")
    stop = float(time[-1])
    start = whole_periods(stop, lo_frequency, OFF_WINDOW)
    mask = time >= start
    # The LO couplers and the lines behind them settle for nanoseconds after
    # the LO starts, and the mean carries tens of nanoamps of either sign
    # from them, so the figure is its magnitude.
    current = abs(mean(-vector(vectors, "i(vsupply)")[mask], time[mask]))

    # The deck marks where the off state is judged (0 for a run that starts
    # in power-down).
    judged = marker(vectors, "mark_tjudge")
    if judged >= start:
        raise MeasureError("the judged span starts inside the current window")
    table = stress_table(vectors, devices, judged)
    if report:
        with open(report, "w") as handle:
            handle.write("device,vce_max_v,vbe_max_v,vbe_min_v,held\n")
            for path, vce, vbe_high, vbe_low in sorted(table, key=lambda row: -row[1]):
                handle.write(f"{path},{vce:.4f},{vbe_high:.4f},{vbe_low:.4f},{int(vbe_high < HELD_VBE)}\n")
    unheld = [row for row in table if row[2] >= HELD_VBE]
    held = [row for row in table if row[2] < HELD_VBE]
    # With the reference held as well, no device need conduct at all; the
    # count beside the figure says so.
    return {
        "off_current_ua": current * 1e6,
        "vce_unheld_max_v": max((row[1] for row in unheld), default=0.0),
        "vce_held_max_v": max((row[1] for row in held), default=0.0),
        "vbe_reverse_max_v": max(0.0, -min(row[3] for row in table)),
        "unheld_count": float(len(unheld)),
    }


# Wake-up: each signal must enter and stay within 1 % of its final value,
# the mean over the last WAKE_FINAL of the record.
WAKE_FINAL = 50e-9
WAKE_BAND = 0.01
WAKE_SIGNALS = {
    "lna": LNA_CURRENT,
    "vblna": "v(xrx.vblna)",
    "vcas": "v(xrx.vcas)",
    "vbm": "v(xrx.vbm)",
    "vbn": "v(xrx.vbn)",
    "vq": "v(xrx.vq)",
    "vclk": "v(xrx.vclk)",
}


def rising_crossing(time, signal, level):
    """First time the signal rises through level, interpolated."""
    above = signal >= level
    index = np.flatnonzero(above[1:] & ~above[:-1])
    if index.size == 0:
        raise MeasureError(f"the signal never rises through {level:g}")
    k = int(index[0])
    fraction = (level - signal[k]) / (signal[k + 1] - signal[k])
    return float(time[k] + fraction * (time[k + 1] - time[k]))


def settle_time(time, signal, band=WAKE_BAND, final_length=WAKE_FINAL):
    """Time after which the signal stays within band of its final value."""
    final_start = time[-1] - final_length
    if final_start <= time[0]:
        raise MeasureError("the record is shorter than its final window")
    final = mean(signal[time >= final_start], time[time >= final_start])
    if final == 0:
        raise MeasureError("a final value of zero has no relative band")
    outside = np.flatnonzero(np.abs(signal - final) > band * abs(final))
    if outside.size == 0:
        return float(time[0])
    last = int(outside[-1])
    if time[last] >= final_start:
        raise MeasureError("a signal is still outside its band in the final window")
    return float(time[last + 1])


def wake_figures(vectors):
    """Time from en crossing half the supply until every signal has settled."""
    time = vector(vectors, "time")
    supply = marker(vectors, "mark_vdd")
    start = rising_crossing(time, vector(vectors, "v(en)"), 0.5 * supply)
    signals = {name: vector(vectors, key) for name, key in WAKE_SIGNALS.items()}
    for side in ("i", "q"):
        signals[f"cm_{side}"] = 0.5 * (vector(vectors, f"v(bb{side}p)") + vector(vectors, f"v(bb{side}n)"))
    figures = {f"wake_{name}_ns": (settle_time(time, signal) - start) * 1e9
               for name, signal in signals.items()}
    figures = {"wake_ns": max(figures.values()), **figures}
    return figures


# Chain wake-up: the rx figures over the RX_WINDOW that ends a set time
# (the deck's mark_tgain) after en crosses half the supply.
RX_WAKE_FIGURES = ("gain_db", "gain_i_db", "gain_q_db", "iq_gain_db", "iq_phase_deg", "power_mw", "lna_ic_ma")


def rx_wake_figures(vectors):
    """Conversion gain of the chain a set time after en rises."""
    time = vector(vectors, "time")
    supply = marker(vectors, "mark_vdd")
    delay = marker(vectors, "mark_tgain")
    if delay <= RX_WINDOW:
        raise MeasureError(f"the gain delay of {delay:.4g} s is no longer than its window")
    enable = rising_crossing(time, vector(vectors, "v(en)"), 0.5 * supply)
    mask = window_ending(time, enable + delay, RX_WINDOW)
    figures = rx_figures(vectors, mask)
    return {
        "enable_ns": enable * 1e9,
        "window_end_ns": (enable + delay) * 1e9,
        **{name: figures[name] for name in RX_WAKE_FIGURES},
    }


def terminal_nets(devices):
    """Collector and emitter nets of these HBTs, ground left out."""
    return sorted({net for _path, collector, _base, emitter in devices
                   for net in (collector, emitter) if net != "0"})


def switching_vce_min(vectors, devices, groups=("xmixi", "xmixq", "xcore")):
    """Least Vce of the mixer and core devices over the window."""
    time = vector(vectors, "time")
    mask = window(time, RX_WINDOW)
    chosen = [d for d in devices if any(f".{g}." in f".{d[0]}" for g in groups)]
    if not chosen:
        raise MeasureError("no mixer or core HBT found in the netlist")

    # The deck saves these nets by name, so a renamed or unsaved net must stop the run
    missing = [net for net in terminal_nets(chosen) if f"v({net})" not in vectors]
    if missing:
        raise MeasureError(f"{len(missing)} terminal nets of the mixer and core HBTs "
                           f"are not saved: {' '.join(missing)}")
    table = vce_table(vectors, chosen, float(time[mask][0]), float(time[-1]))
    return min(row[2] for row in table)


def emit(figures, stream=sys.stdout):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        stream.write(f"{name} = {value:.6g}\n")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in ("rx", "supply", "op", "off", "wake", "rx_wake"):
        sys.stderr.write("usage: python3 -m tacrx.measure rx|supply|op|off|wake|rx_wake\n")
        return 2
    bench = argv[0]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vectors = read_raw(os.path.join(folder, f"{bench}.raw"))
        if bench == "rx":
            figures = rx_figures(vectors)
            figures.update(bias_switch_figures(vectors))
            devices = hbt_list(read_netlist(os.path.join(folder, "run.sp")))
            figures["vce_min_v"] = switching_vce_min(vectors, devices)
        elif bench == "supply":
            figures = supply_figures(vectors)
        elif bench == "wake":
            figures = wake_figures(vectors)
        elif bench == "rx_wake":
            figures = rx_wake_figures(vectors)
        elif bench == "off":
            devices = hbt_list(read_netlist(os.path.join(folder, "run.sp")))
            figures = off_figures(vectors, devices, os.path.join(folder, "off_stress.csv"))
        else:
            devices = hbt_list(read_netlist(os.path.join(folder, "run.sp")))
            figures = op_figures(vectors, devices, os.path.join(folder, "op_vce.csv"))
        emit(figures)
    except MeasureError as error:
        sys.stderr.write(f"measure {bench}: {error}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
