import os

from haavi.noise import nf_db, noise_factor_from_input
from haavi.rawfile import read_raw
from haavi.runlog import check_operating_points
from haavi.twoport import band_worst, db20, rollett, sparams_from_raw

BAND = (22e9, 26e9)
CENTRE = 24e9


def figures(run_dir) -> dict[str, float]:
    check_operating_points(run_dir)
    freq, s = sparams_from_raw(read_raw(os.path.join(run_dir, "temperature_sp.raw"))[-1])
    k, _ = rollett(s)
    noise = next(p for p in read_raw(os.path.join(run_dir, "temperature_noise.raw"))
                 if "inoise_spectrum" in p.variables)
    noise_freq = noise["frequency"].real
    if noise_freq.shape != freq.shape or abs(noise_freq - freq).max() > 1e3:
        raise ValueError("the noise and S-parameter sweeps have different points")

    # the source resistor is noiseless in the deck, so its 290 k share is added here
    nf = nf_db(noise_factor_from_input(noise["inoise_spectrum"].real, 50.0, 0.0))

    traces = {"s21": (db20(s[:, 1, 0]), "min"), "s11": (db20(s[:, 0, 0]), "max"),
              "nf": (nf, "max"), "k": (k, "min")}
    result = {}
    for name, (values, worst) in traces.items():
        result[f"{name}_24g"] = band_worst(freq, values, CENTRE, CENTRE, worst)
        result[f"{name}_band"] = band_worst(freq, values, *BAND, worst)
    return result


if __name__ == "__main__":
    for name, value in figures(os.environ.get("SIGNOFF_DIR", ".")).items():
        print(f"{name} = {value:.4f}")
