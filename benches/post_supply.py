import os
import sys

from haavi.runlog import check_operating_points
from haavi.worst import worst

RUN_DIR = os.environ.get("SIGNOFF_DIR", ".")


def read():
    check_operating_points(RUN_DIR)
    values = {}
    for line in open(os.path.join(RUN_DIR, "supply.txt")):
        name, _, number = line.partition("=")
        values[name.strip()] = float(number)
    return values


def report(values):
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not values["pd_ramp_end"] > 0.9 * vdd or not values["pd_before_wake"] > 0.9 * vdd:
        sys.exit(f"the vdd ramp with en low did not come up powered down (pd {values['pd_ramp_end']:.3f} V)")
    if values["qc_peak_off"] > 0.5 * vdd:
        sys.exit(f"quick-charge pulse fired during the vdd ramp ({values['qc_peak_off']:.3f} V)")

    # the figure is the worse of the operating point and the end of the transient
    off = [1e6 * values["idd_off_op"], 1e6 * values["idd_off_tran"]]
    on = [1e3 * values["idd_on_op"], 1e3 * values["idd_on_tran"]]
    print(f"idd_off_ua = {worst(off, 'max'):.4f}")
    print(f"idd_on_ma = {worst(on, 'max'):.4f}")
    print(f"idd_off_op_ua = {off[0]:.4f}")
    print(f"idd_off_tran_ua = {off[1]:.4f}")
    print(f"idd_on_op_ma = {on[0]:.4f}")
    print(f"idd_on_tran_ma = {on[1]:.4f}")
    print(f"pd_ramp_end_v = {values['pd_ramp_end']:.4f}")


if __name__ == "__main__":
    report(read())
