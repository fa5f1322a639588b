import sys

from model import ROOT, chain_nf_db, linear_chain, raw, simulate, spiceinit, stage_noise


def main() -> None:
    spiceinit()
    for name in ("stages", "noise"):
        simulate(name, ROOT / "benches/model" / f"{name}.sp")

    # noise at 24 ghz, friis over every block of the chain
    freq, chain = linear_chain(raw("stages.raw"))
    noise = {"stage 1": stage_noise(1), "stage 2": stage_noise(2)}
    print(f"nf_24g_db = {chain_nf_db(freq, chain, noise):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"model_noise failed: {error}", file=sys.stderr)
        sys.exit(1)
