import os
import sys

from post_supply import read, report

values = read()

# both active figures must come from the low-gain state
vdd = float(os.environ["SIGNOFF_VDD"])
for name in ("gf_on_op", "gf_on_tran"):
    if not values[name] < 0.1 * vdd:
        sys.exit(f"{name} is {values[name]:.3f} V, so the macro is not in the low-gain state")

report(values)

# power-down current with gstep high against gstep low, both from an operating point
change = 1e9 * abs(values["idd_off_op"] - values["idd_off_step_low_op"])
print(f"idd_off_step_change_na = {change:.3f}")
