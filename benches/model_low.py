import sys

from model import (ROOT, chain_cubics, chain_nf_db, chain_p1db_dbm, linear_chain, raw, report_cascade,
                   report_macro, simulate, spiceinit, stage_noise)

# the list keeps four points of stage 2 within 1 db at ss_cold, where it compresses first, and
# takes stage 1 to about 0.1 db at ff_hot, where it compresses least
COMPRESSION_POWERS = (-40, -24, -20, -17, -14, -11, -8)
# each cubic within 1 db of its stage's own compression, because a fit taken up to the first point
# past 1.5 db read the low-gain chain's point over 1 db late at ss_hot
FIT_LIMIT_DB = 1.0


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
    cubics = chain_cubics(COMPRESSION_POWERS, FIT_LIMIT_DB)
    print(f"ip1db_dbm = {chain_p1db_dbm(freq, chain, cubics):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"model_low failed: {error}", file=sys.stderr)
        sys.exit(1)
