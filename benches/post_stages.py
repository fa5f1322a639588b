import os

from haavi.rawfile import read_raw
from haavi.twoport import band_worst, db20, rollett, sparams_from_raw
from haavi.worst import worst

run_dir = os.environ.get("SIGNOFF_DIR", ".")
plot = read_raw(os.path.join(run_dir, "stages.raw"))[-1]

k_least = []
for stage, ports in enumerate(((1, 2), (3, 4)), start=1):
    freq, s = sparams_from_raw(plot, ports)
    k, delta = rollett(s)
    k_least.append(band_worst(freq, k, 1e9, 60e9, "min"))
    print(f"k_min_stage{stage} = {k_least[-1]:.4f}")
    print(f"delta_max_stage{stage} = {band_worst(freq, delta, 1e9, 60e9, 'max'):.4f}")
    print(f"s21_24g_stage{stage}_db = {band_worst(freq, db20(s[:, 1, 0]), 24e9, 24e9, 'min'):.3f}")

print(f"k_min = {worst(k_least, 'min'):.4f}")
