import sys

import numpy as np

from haavi.model import available_dbm
from model import (ROOT, chain_nf_db, chain_p1db_dbm, linear_chain, raw, report_cascade, report_macro,
                   simulate, spiceinit, stage_cubic, stage_noise, tone_amplitudes)

# each cubic is fitted within 1 db of the stage's own compression, because the chain's 1 db point
# leaves each stage below that, and a fit taken on past 1.5 db as in the high-gain model reads the
# chain's point over 1 db late at ss_hot. the list keeps four points of stage 2 within 1 db at
# ss_cold, where it compresses first, and takes stage 1 to about 0.1 db at ff_hot, where it
# compresses least
COMPRESSION_POWERS = (-40, -24, -20, -17, -14, -11, -8)
FIT_LIMIT_DB = 1.0
# the envelope of the 2 ps transient reads the tone about 0.07 db low
DRIVE_TOLERANCE_DB = 0.5


def main() -> None:
    spiceinit()
    for name in ("stages_low", "noise_low", "compression_low"):
        simulate(name, ROOT / "benches/model" / f"{name}.sp")
    simulate("macro", ROOT / "benches/sparam_low.sp")

    # linear cascade, stage 1 in the low-gain state
    freq, chain = linear_chain(raw("stages.raw"))
    s21 = report_cascade(freq, chain)

    # the extracted macro in the low-gain state
    report_macro("sparam.raw", s21)

    # noise at 24 ghz
    noise = {"stage 1": stage_noise(1), "stage 2": stage_noise(2)}
    print(f"nf_24g_db = {chain_nf_db(freq, chain, noise):.3f}")

    # compression, each stage a cubic of its own input amplitude
    files = [f"compression{power}.raw" for power in COMPRESSION_POWERS]
    source, x1, x2, y2 = tone_amplitudes(files, ("v(src)", "v(in1)", "v(ld1)", "v(ld2)")).T
    if np.max(np.abs(available_dbm(source) - np.array(COMPRESSION_POWERS))) > DRIVE_TOLERANCE_DB:
        raise SystemExit(f"the tones of {files[0]} and on do not match the drive list {COMPRESSION_POWERS}")
    cubics = [stage_cubic(name, COMPRESSION_POWERS, x, y, FIT_LIMIT_DB, first_past=False)
              for name, x, y in (("stage1", x1, x2), ("stage2", x2, y2))]
    print(f"ip1db_dbm = {chain_p1db_dbm(freq, chain, cubics):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"model_low failed: {error}", file=sys.stderr)
        sys.exit(1)
