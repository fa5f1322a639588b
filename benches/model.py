import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from haavi import model
from haavi.envelope import envelope
from haavi.noise import nf_db, noise_factor_from_input
from haavi.rawfile import read_raw
from haavi.runlog import check_operating_points
from haavi.settling import quick_charge_end, wake_edge
from haavi.twoport import db20, sparams_from_raw
from haavi.wiring import capacitors, core_wiring, spice_value

ROOT = Path.cwd()
RUN_DIR = Path(os.environ["SIGNOFF_DIR"])
HEADER = Path(os.environ["SIGNOFF_HEADER"])
NETLIST = Path(os.environ["SIGNOFF_NETLIST"])
TEMPERATURE = float(os.environ["SIGNOFF_TEMP"]) + 273.15
VDD = float(os.environ["SIGNOFF_VDD"])

F0 = 24e9
# source impedances of benches/model/noise.sp, in its order
SOURCE_IMPEDANCES = np.array([50, 25, 100, 50 + 50j, 50 - 50j, 25 + 40j])
COMPRESSION_POWERS = (-40, -32, -29, -27, -25, -23, -21, -19)
COMPRESSION_WINDOW = (3e-9, 4.5e-9)
# each cubic is fitted on the points within 1.5 db of the stage's own small-signal gain. stage 2
# compresses more slowly than a cubic near its 1 db point, and a fit within 1 db read the chain's
# point 0.3 to 0.6 db early at tt, ss_cold and ss_hot against the deck's own tone gain
FIT_LIMIT_DB = 1.5
# the envelope of the 2 ps transient reads the tone about 0.07 db low
DRIVE_TOLERANCE_DB = 0.5
SETTLE_TOLERANCE = 1e-3
# the decay fit starts after the switch kicks at the end of the quick-charge pulse
FIT_DELAY = 10e-9


def spiceinit() -> None:
    models = next(Path(line.split()[1]) for line in HEADER.read_text().splitlines()
                  if line.lower().startswith(".lib"))
    osdi = sorted(models.parent.parent.glob("osdi/*.osdi"))
    if not osdi:
        raise SystemExit(f"no osdi models beside {models.parent}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    (RUN_DIR / ".spiceinit").write_text("\n".join(lines) + "\n")


def expanded(body: list[str]) -> list[str]:
    """Deck lines with project paths made absolute and the benches' shared bodies (.inc) inlined."""
    lines = []
    for line in body:
        words = line.split()
        if words and words[0].lower() == ".include" and not Path(words[1]).is_absolute():
            if words[1].endswith(".inc"):
                lines += expanded((ROOT / words[1]).read_text().splitlines())
                continue
            line = f".include {ROOT / words[1]}"
        lines.append(line)
    return lines


def simulate(name: str, deck: Path) -> None:
    """Run one deck with the corner's header and the listed blocks, in the run folder."""
    title, *body = deck.read_text().splitlines()
    lines = [title, f".include {HEADER}", f".include {NETLIST}"] + expanded(body)
    (RUN_DIR / f"{name}.sp").write_text("\n".join(lines) + "\n")

    log = RUN_DIR / f"{name}.log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=RUN_DIR,
                                stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SystemExit(f"ngspice failed on {name}.sp with status {result.returncode}, see {log}")
    check_operating_points(RUN_DIR, log.name)


def raw(name: str):
    return read_raw(RUN_DIR / name)[-1]


def two_port(plot, first: int, second: int):
    return model.from_s(*sparams_from_raw(plot, (first, second)))


def coils() -> model.Coils:
    values = {}
    for line in (ROOT / "cells/match.sp").read_text().splitlines():
        if line.lower().startswith(".param"):
            for item in line.split()[1:]:
                key, value = item.split("=")
                values[key] = spice_value(value)
    return model.Coils(values["lg"], values["ld1"], values["ld2"])


def at(freq, values, f: float):
    index = int(np.argmin(np.abs(freq - f)))
    if abs(freq[index] - f) > 1e6:
        raise SystemExit(f"no point at {f:g} Hz")
    return values[index]


def stage_noise(stage: int) -> model.NoiseParameters:
    factors = []
    for case, impedance in enumerate(SOURCE_IMPEDANCES):
        plot = raw(f"noise_stage{stage}_{case}.raw")
        inoise = at(plot["frequency"].real, plot["inoise_spectrum"].real, F0)
        factors.append(float(noise_factor_from_input(inoise, impedance.real, 0.0)))
    admittances = 1 / SOURCE_IMPEDANCES
    parameters = model.fit_noise_parameters(admittances, factors)
    misfit = np.max(np.abs(parameters.factor(admittances) - factors) / factors)
    print(f"stage{stage}_fmin_db = {10 * np.log10(parameters.fmin):.3f}")
    print(f"stage{stage}_rn_ohm = {parameters.rn:.2f}")
    zopt = 1 / parameters.yopt
    print(f"stage{stage}_ropt_ohm = {zopt.real:.2f}")
    print(f"stage{stage}_xopt_ohm = {zopt.imag:.2f}")
    print(f"stage{stage}_noise_fit_misfit = {misfit:.2e}")
    if misfit > 0.01:
        raise SystemExit(f"stage {stage} noise factors do not fit one noise two-port (misfit {misfit:.3g})")
    return parameters


def tone_amplitudes(names: list[str], nodes: tuple[str, ...]) -> np.ndarray:
    """24 GHz amplitude of each node over the compression window, a row for each raw file."""
    rows = []
    for name in names:
        plot = raw(name)
        time = plot["time"].real
        # a transient that gives up with a too small timestep still writes its raw file
        if time[-1] < COMPRESSION_WINDOW[1] - 1e-12:
            raise SystemExit(f"{name} stops at {1e9 * time[-1]:.3f} ns, before the end of the window")
        row = []
        for node in nodes:
            t_env, a_env = envelope(time, plot[node].real, F0)
            window = (t_env >= COMPRESSION_WINDOW[0]) & (t_env <= COMPRESSION_WINDOW[1])
            row.append(float(a_env[window].mean()))
        rows.append(row)
    return np.array(rows)


def stage_cubic(name: str, powers, x, y, limit_db: float) -> tuple[float, float]:
    """a1 and a3 of one stage from its input and output amplitudes at the drive powers."""
    drop = db20(y[0] / x[0]) - db20(y / x)
    used = model.points_within(x, y, limit_db)
    if used < 4:
        raise SystemExit(f"only {used} compression points of {name} below {limit_db} dB for the cubic fit")
    a1, a3 = model.fit_cubic(x[:used], y[:used])
    for power, x_in, gain_drop in zip(powers, x, drop):
        print(f"{name} drive {power:4d} dBm: input {1e3 * x_in:8.2f} mV, gain drop {gain_drop:6.3f} dB")
    print(f"{name}_a1 = {a1:.4f}")
    print(f"{name}_a3 = {a3:.4f}")
    # a stage that only expands over its points still takes part in the chain's compression
    if a1 * a3 < 0:
        print(f"{name}_p1db_input_mv = {1e3 * model.p1db_amplitude(a1, a3):.2f}")
    else:
        print(f"{name} expands over its fitted points and has no 1 dB point of its own")
    return a1, a3


def wake_term() -> float:
    plot = raw("settle.raw")
    time = plot["time"].real
    edge = wake_edge(time, plot["v(en)"].real)
    pulse_end = quick_charge_end(time, plot["v(qc)"].real, VDD, edge)
    pulse = pulse_end - edge
    print(f"qc_pulse_ns = {1e9 * pulse:.2f}")

    settle = []
    for line in ("vb1", "vb2"):
        trace = plot[f"v({line})"].real
        window = time >= pulse_end + FIT_DELAY
        final, error, tau = model.fit_decay(time[window], trace[window], pulse_end)
        settle.append(model.first_order_settle(pulse, error, tau, SETTLE_TOLERANCE))
        print(f"{line}_error_mv = {1e3 * abs(error):.3f}")
        print(f"{line}_tau_ns = {1e9 * tau:.2f}")
    return max(settle)


def linear_chain(plot) -> tuple[np.ndarray, list]:
    """The macro's chain of two-ports from the stage deck's raw file, with the wiring of the drawn top cell."""
    freq = plot["frequency"].real
    stage1, stage2, cout = two_port(plot, 1, 2), two_port(plot, 3, 4), two_port(plot, 5, 6)
    wiring = core_wiring(capacitors(ROOT / "build/extracted/top.spice", "top"),
                         capacitors(NETLIST, "stage"))
    print(f"wiring_in_ff = {1e15 * wiring.rf_in:.2f}")
    print(f"wiring_ld1_ff = {1e15 * wiring.ld1:.2f}")
    print(f"wiring_ld2_ff = {1e15 * wiring.ld2:.2f}")
    print(f"wiring_out_ff = {1e15 * wiring.rf_out:.2f}")
    print(f"wiring_ld2_out_ff = {1e15 * wiring.ld2_to_out:.2f}")
    return freq, model.macro_chain(freq, stage1, stage2, cout, coils(), wiring)


def report_cascade(freq, chain) -> float:
    """Print the cascade's figures and return its S21 at 24 GHz in dB."""
    macro_model = model.cascade(chain)
    s21_model = db20(macro_model.s[:, 1, 0])
    networks = dict(chain)
    for name, block in (("stage1", "stage 1"), ("stage2", "stage 2")):
        print(f"{name}_s21_24g_db = {at(freq, db20(networks[block].s[:, 1, 0]), F0):.3f}")
    s21 = at(freq, s21_model, F0)
    print(f"s21_24g_db = {s21:.3f}")
    print(f"s11_24g_db = {at(freq, db20(macro_model.s[:, 0, 0]), F0):.3f}")
    print(f"s22_24g_db = {at(freq, db20(macro_model.s[:, 1, 1]), F0):.3f}")
    for drop in (1, 3):
        low, high = model.band_edges(freq, s21_model, drop)
        print(f"band_{drop}db_low_ghz = {1e-9 * low:.3f}")
        print(f"band_{drop}db_high_ghz = {1e-9 * high:.3f}")
    return s21


def report_macro(name: str, s21_model: float) -> None:
    macro_freq, macro_s = sparams_from_raw(raw(name))
    macro_s21 = at(macro_freq, db20(macro_s[:, 1, 0]), F0)
    print(f"macro_s21_24g_db = {macro_s21:.3f}")
    for drop in (1, 3):
        low, high = model.band_edges(macro_freq, db20(macro_s[:, 1, 0]), drop)
        print(f"macro_band_{drop}db_low_ghz = {1e-9 * low:.3f}")
        print(f"macro_band_{drop}db_high_ghz = {1e-9 * high:.3f}")
    print(f"s21_error_db = {abs(s21_model - macro_s21):.3f}")


def chain_nf_db(freq, chain, noise: dict) -> float:
    """Friis over every block of the chain at 24 GHz, the stages with their noise two-ports."""
    index = int(np.argmin(np.abs(freq - F0)))
    blocks = [(network.s[index], noise.get(name)) for name, network in chain]
    return float(nf_db(model.chain_noise_factor(blocks, TEMPERATURE)))


def chain_cubics(powers, limit_db: float = FIT_LIMIT_DB) -> list[tuple[float, float]]:
    """Cubics of both stages, each from its own input and output amplitudes in the chain of the core."""
    files = [f"compression{power}.raw" for power in powers]
    source, x1, x2, y2 = tone_amplitudes(files, ("v(src)", "v(in1)", "v(ld1)", "v(ld2)")).T
    if np.max(np.abs(model.available_dbm(source) - np.array(powers))) > DRIVE_TOLERANCE_DB:
        raise SystemExit(f"the tones of {files[0]} and on do not match the drive list {powers}")
    return [stage_cubic(name, powers, x, y, limit_db)
            for name, x, y in (("stage1", x1, x2), ("stage2", x2, y2))]


def chain_p1db_dbm(freq, chain, cubics: list[tuple[float, float]]) -> float:
    """Input P1dB at 24 GHz with each stage a cubic of its own input amplitude."""
    index = int(np.argmin(np.abs(freq - F0)))
    nodes = model.node_transfer([network.a[index] for _, network in chain])
    names = [name for name, _ in chain]
    drive = [nodes[names.index("stage 1")], nodes[names.index("stage 2")]]
    return model.input_p1db_dbm(drive, cubics)


def main() -> None:
    spiceinit()
    for name in ("stages", "compression"):
        simulate(name, ROOT / "benches/model" / f"{name}.sp")
    simulate("macro", ROOT / "benches/sparam.sp")

    # linear cascade
    freq, chain = linear_chain(raw("stages.raw"))
    s21 = report_cascade(freq, chain)

    # the extracted macro
    report_macro("sparam.raw", s21)

    # compression, each stage a cubic of its own input amplitude
    cubics = chain_cubics(COMPRESSION_POWERS)
    print(f"ip1db_dbm = {chain_p1db_dbm(freq, chain, cubics):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
