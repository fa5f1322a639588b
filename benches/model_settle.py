import sys

from model import ROOT, simulate, spiceinit, wake_term


def main() -> None:
    spiceinit()
    simulate("settle", ROOT / "benches/model/settle.sp")

    # first-order wake term of the bias lines
    print(f"line_settle_ns = {1e9 * wake_term():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"model_settle failed: {error}", file=sys.stderr)
        sys.exit(1)
