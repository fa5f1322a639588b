import os
import sys

import numpy as np

from haavi.rawfile import read_raw
from haavi.twoport import band_worst, db20, rollett, sparams_from_raw

RUN_DIR = os.environ.get("SIGNOFF_DIR", ".")


def read(name):
    return sparams_from_raw(read_raw(os.path.join(RUN_DIR, name))[-1])


def s21_24g(freq, s):
    return band_worst(freq, db20(s[:, 1, 0]), 24e9, 24e9, "min")


def report(freq, s):
    k, delta = rollett(s)
    print(f"s21_24g_db = {s21_24g(freq, s):.3f}")
    print(f"s11_band_db = {band_worst(freq, db20(s[:, 0, 0]), 23e9, 25e9, 'max'):.3f}")
    print(f"k_min = {band_worst(freq, k, 1e9, 60e9, 'min'):.4f}")
    print(f"delta_max = {band_worst(freq, delta, 1e9, 60e9, 'max'):.4f}")
    print(f"s22_band_db = {band_worst(freq, db20(s[:, 1, 1]), 23e9, 25e9, 'max'):.3f}")
    print(f"k_at_f_ghz = {freq[np.argmin(k)] / 1e9:.2f}")
    print(f"delta_at_f_ghz = {freq[np.argmax(delta)] / 1e9:.2f}")


if __name__ == "__main__":
    report(*read(sys.argv[1] if len(sys.argv) > 1 else "sparam.raw"))
