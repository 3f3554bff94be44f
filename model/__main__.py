import argparse
import sys

from model import model_figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model", description="figures of the ladder model")
    parser.add_argument("params", help="block parameters from benches/model_blocks.sp")
    args = parser.parse_args(argv)

    try:
        result = model_figures(args.params)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
