# ---------------------------------------------------------------------------
# hbt.py  npn13G2 fT, gm, Cpi, rb and NFmin tables
# ---------------------------------------------------------------------------
"""Device tables of npn13G2 against collector current, extracted from ngspice.

    python3 -m tacrx.hbt [--out doc/hbt_tables.csv] [--plot doc/plots/hbt_ft.png]
"""

import argparse
import math
import os
import subprocess
import sys
import tempfile

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0
NOISE_FREQUENCY = 5.8e9
FT_FREQUENCY = 20e9

CORNERS = {
    "tt":      {"process": "tt", "passive": "typ", "temp": 27},
    "ss_cold": {"process": "ss", "passive": "wcs", "temp": -40},
    "ff_hot":  {"process": "ff", "passive": "bcs", "temp": 85},
}
SIZES = (1, 4, 10)
VCE = 1.0
# Base current per Nx unit, about 0.03 to 3 mA of collector current
BASE_CURRENTS = np.geomspace(0.04e-6, 3e-6, 12)

# Source impedances for the noise-parameter fit
SOURCES = ((50.0, 0.0), (20.0, 0.0), (120.0, 0.0), (50.0, 60.0), (50.0, -60.0), (30.0, 40.0))

# Planned current of the Vce sweep, per Nx unit
VCE_SWEEP_CURRENT = 1.0e-3
VCE_POINTS = np.round(np.arange(0.2, 1.61, 0.05), 3)
SWEEP_START = 0.1e-6
SWEEP_STOP = 20e-6
SWEEP_STEP = 0.05e-6


class TableError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def header(corner):
    models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "models")
    setting = CORNERS[corner]
    return "\n".join([
        f"* {corner}",
        f".lib {models}/cornerRES.lib res_{setting['passive']}",
        f".lib {models}/cornerCAP.lib cap_{setting['passive']}",
        f".lib {models}/cornerHBT.lib hbt_{setting['passive']}",
        f".temp {setting['temp']}",
    ])


def spiceinit():
    osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", f"osdi {osdi}/r3_cmc.osdi", ""])


def source_elements(resistance, reactance):
    omega = 2 * math.pi * NOISE_FREQUENCY
    lines = [f"RS in sx {resistance}"]
    # The fit's first source is real, so its 0 V meter gives the base current of the fT run
    if reactance > 0:
        lines.append(f"LS sx sb {reactance / omega:.6e}")
    elif reactance < 0:
        lines.append(f"CS sx sb {-1 / (omega * reactance):.6e}")
        # A noiseless DC path, because sb sits between two capacitors
        lines.append("RSB sb 0 1e9 noisy=0")
    else:
        lines.append("VSX sx sb 0")
    return lines


def device_deck(corner, size, base_currents, resistance, reactance):
    """One device, one source impedance, a loop over base current."""
    currents = " ".join(f"{value:.6e}" for value in base_currents)
    lines = [
        "npn13G2 table point",
        header(corner),
        "IB 0 b 1u",
        "XQ c b 0 0 npn13G2 Nx=" + str(size),
        "* noise: source impedance into the base through a DC block, output in a noiseless load",
        "VS in 0 dc 0 ac 1",
        *source_elements(resistance, reactance),
        "CB sb b 1n",
        "LC vcc c 1u",
        "VCC vcc 0 " + str(VCE),
        "CC c out 1n",
        "RL out 0 1 noisy=0",
        ".control",
        f"let currents = vector({len(base_currents)})",
        f"compose currents values {currents}",
        "let index = 0",
        f"while index < {len(base_currents)}",
        "  let value = currents[index]",
        "  alter IB dc = $&value",
        "  op",
        "  let ic = -i(vcc)",
        "  let gm = @q.xq.qnpn13g2[gm]",
        "  let gx = @q.xq.qnpn13g2[gx]",
        "  let cbe = @q.xq.qnpn13g2[cbe]",
        "  let cbc = @q.xq.qnpn13g2[cbc]",
        "  echo point $&index $&ic $&gm $&gx $&cbe $&cbc",
        f"  ac lin 1 {FT_FREQUENCY} {FT_FREQUENCY}",
        "  let h21 = mag(v(out) / i(vsx))",
        "  echo gain $&index $&h21",
        f"  noise v(out) VS lin 1 {NOISE_FREQUENCY} {NOISE_FREQUENCY}",
        "  let density = inoise_spectrum",
        "  echo noise $&index $&density",
        "  destroy all",
        "  let index = index + 1",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def common_emitter(title, corner, size, base_current, control):
    """Grounded-emitter device at Vce = VCE, driven by a base current source."""
    lines = [
        title,
        header(corner),
        f"VC c 0 {VCE}",
        f"IB 0 b {base_current}",
        "XQ c b 0 0 npn13G2 Nx=" + str(size),
        ".control",
        *control,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def base_current_deck(corner, size):
    """Collector current against base current at the table's Vce."""
    return common_emitter("npn13G2 base current sweep", corner, size, "1u", [
        f"dc IB {SWEEP_START:.3e} {SWEEP_STOP:.3e} {SWEEP_STEP:.3e}",
        "let ic = -i(vc)",
        "let index = 0",
        "while index < length(ic)",
        "  let collector = ic[index]",
        "  echo sweep $&index $&collector",
        "  let index = index + 1",
        "end",
    ])


def vce_deck(corner, size, base_current):
    """fT against Vce with the base current of the planned collector current."""
    points = " ".join(f"{value}" for value in VCE_POINTS)
    return common_emitter("npn13G2 fT against Vce", corner, size, f"dc {base_current:.6e} ac 1", [
        f"let points = vector({len(VCE_POINTS)})",
        f"compose points values {points}",
        "let index = 0",
        f"while index < {len(VCE_POINTS)}",
        "  let vce = points[index]",
        "  alter VC dc = $&vce",
        "  op",
        "  let ic = -i(vc)",
        "  echo bias $&index $&vce $&ic",
        f"  ac lin 1 {FT_FREQUENCY} {FT_FREQUENCY}",
        "  let h21 = mag(i(vc))",
        "  echo gain $&index $&h21",
        "  let index = index + 1",
        "end",
    ])


def run(deck, folder):
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(spiceinit())
    path = os.path.join(folder, "deck.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        raise TableError(f"ngspice failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return result.stdout


def parse(output, tag, width):
    rows = {}
    for line in output.splitlines():
        fields = line.split()
        if fields and fields[0] == tag:
            if len(fields) != width + 2:
                raise TableError(f"unparsed line: {line}")
            rows[int(float(fields[1]))] = [float(value) for value in fields[2:]]
    return rows


# ---------------------------------------------------------------------------
# Noise parameters
# ---------------------------------------------------------------------------

def noise_figure(density, resistance, temperature):
    """F from the input-referred density of a source of this resistance."""
    source = 4 * BOLTZMANN * temperature * resistance
    return 1 + (density ** 2 - source) / (4 * BOLTZMANN * T0 * resistance)


def noise_parameters(sources, factors):
    """Fmin, Rn, Gopt, Bopt from F at several source admittances.

    F Gs = Rn (Gs^2 + Bs^2) + (Fmin - 2 Rn Gopt) Gs - 2 Rn Bopt Bs + Rn |Yopt|^2
    is linear in Rn and three combined unknowns.
    """
    rows = []
    right = []
    for (resistance, reactance), factor in zip(sources, factors):
        admittance = 1 / complex(resistance, reactance)
        conductance, susceptance = admittance.real, admittance.imag
        rows.append([conductance ** 2 + susceptance ** 2, conductance, susceptance, 1.0])
        right.append(factor * conductance)
    solution, *_ = np.linalg.lstsq(np.array(rows), np.array(right), rcond=None)
    rn, linear, cross, constant = solution
    if rn <= 0:
        raise TableError("noise fit gave a negative Rn")
    bopt = -cross / (2 * rn)
    gopt_squared = constant / rn - bopt ** 2
    gopt = math.sqrt(max(gopt_squared, 0.0))
    fmin = linear + 2 * rn * gopt
    return fmin, rn, gopt, bopt


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def current_table(corner, size, scratch):
    temperature = CORNERS[corner]["temp"] + 273.15
    points = {}
    noise = []
    for number, (resistance, reactance) in enumerate(SOURCES):
        output = run(device_deck(corner, size, BASE_CURRENTS * size, resistance, reactance), scratch)
        if number == 0:
            points = parse(output, "point", 5)
            gains = parse(output, "gain", 1)
        noise.append(parse(output, "noise", 1))

    rows = []
    for index in sorted(points):
        current, gm, gx, cbe, cbc = points[index]
        factors = [noise_figure(run_noise[index][0], resistance, temperature)
                   for run_noise, (resistance, _) in zip(noise, SOURCES)]
        fmin, rn, _, _ = noise_parameters(SOURCES, factors)
        rows.append({
            "corner": corner, "nx": size, "ic_ma": current * 1e3,
            "ft_ghz": gains[index][0] * FT_FREQUENCY / 1e9,
            "gm_ms": gm * 1e3, "cpi_ff": cbe * 1e15, "cmu_ff": cbc * 1e15,
            "rb_ohm": 1 / gx if gx > 0 else float("nan"),
            "nfmin_db": 10 * math.log10(max(fmin, 1.0)), "rn_ohm": rn,
        })
    return rows


def vce_table(corner, size, scratch):
    sweep = parse(run(base_current_deck(corner, size), scratch), "sweep", 1)
    collector = np.array([sweep[index][0] for index in sorted(sweep)])
    base = SWEEP_START + SWEEP_STEP * np.array(sorted(sweep))
    target = VCE_SWEEP_CURRENT * size
    if not collector[0] < target < collector[-1]:
        raise TableError(f"{target} A lies outside the base current sweep")
    base_current = float(np.interp(target, collector, base))

    output = run(vce_deck(corner, size, base_current), scratch)
    bias = parse(output, "bias", 2)
    gains = parse(output, "gain", 1)
    rows = []
    for index in sorted(bias):
        vce, current = bias[index]
        rows.append({"corner": corner, "nx": size, "vce_v": vce, "ic_ma": current * 1e3,
                     "ft_ghz": gains[index][0] * FT_FREQUENCY / 1e9})
    return rows


def write_csv(path, rows, columns, title):
    with open(path, "w") as handle:
        handle.write(f"# {title}\n")
        handle.write("# generated by tacrx/hbt.py (make tables); edit the generator, not this file\n")
        handle.write(",".join(columns) + "\n")
        for row in rows:
            handle.write(",".join(f"{row[column]:.4g}" if isinstance(row[column], float) else str(row[column])
                                  for column in columns) + "\n")


def plot(path, rows):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for corner in CORNERS:
        for size in SIZES:
            chosen = [row for row in rows if row["corner"] == corner and row["nx"] == size]
            axis.semilogx([row["ic_ma"] for row in chosen], [row["ft_ghz"] for row in chosen],
                          label=f"{corner}, Nx={size}")
    axis.set_xlabel("collector current (mA)")
    axis.set_ylabel("fT (GHz)")
    axis.set_title(f"npn13G2 fT at Vce = {VCE} V")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=6, ncol=3)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="doc/hbt_tables.csv")
    parser.add_argument("--vce-out", default="doc/hbt_ft_vce.csv")
    parser.add_argument("--plot", default="doc/plots/hbt_ft.png")
    options = parser.parse_args(argv)

    current_rows = []
    vce_rows = []
    with tempfile.TemporaryDirectory(prefix="tacrx_hbt_") as scratch:
        for corner in CORNERS:
            for size in SIZES:
                current_rows += current_table(corner, size, scratch)
            vce_rows += vce_table(corner, 1, scratch)

    write_csv(options.out, current_rows,
              ["corner", "nx", "ic_ma", "ft_ghz", "gm_ms", "cpi_ff", "cmu_ff", "rb_ohm", "nfmin_db", "rn_ohm"],
              f"npn13G2 small-signal and noise table at Vce = {VCE} V; fT from |h21| at 20 GHz, "
              "NFmin at 5.8 GHz from a noise-parameter fit over six source impedances")
    write_csv(options.vce_out, vce_rows, ["corner", "nx", "vce_v", "ic_ma", "ft_ghz"],
              f"npn13G2 Nx=1 fT against Vce, base current of {VCE_SWEEP_CURRENT * 1e3:g} mA at {VCE} V; fT from |h21| at 20 GHz")
    os.makedirs(os.path.dirname(options.plot), exist_ok=True)
    plot(options.plot, current_rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
