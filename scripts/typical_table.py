import argparse
import subprocess
import sys
import tomllib
from pathlib import Path

CORNER = "typical"
OUT = Path("build/signoff/typical")


def bench_names(config):
    try:
        with open(config, "rb") as handle:
            benches = tomllib.load(handle).get("bench", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"error: {config}: {error}")
    names = [bench.get("name") for bench in benches]
    if not names or not all(names):
        sys.exit(f"error: {config} lists no named bench")
    return names


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("config")
    parser.add_argument("-j", dest="jobs", type=int, default=2)
    args = parser.parse_args()

    # Mismatch rows are left out here, because 60 samples a row belong to the sign-off run.
    command = ["signoff", "sim", "-j", str(args.jobs), "--out", str(OUT), args.config,
               *bench_names(args.config), "--corner", CORNER, "--samples", "0"]
    print(" ".join(command), file=sys.stderr, flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    OUT.parent.mkdir(parents=True, exist_ok=True)
    Path(f"{OUT}.log").write_text(result.stdout + result.stderr)

    table = OUT / "spec" / "table.md"
    if not table.is_file() or not table.read_text().strip():
        sys.exit(f"error: signoff sim wrote no {table}; see {OUT}.log\n{result.stdout}{result.stderr}")
    print(table.read_text().rstrip())

    # every figure that the benches printed, judged or not
    print()
    for line in result.stdout.splitlines():
        if not line.startswith(("row ", "Not a sign-off")):
            print(line)

    if result.returncode != 0:
        sys.exit(f"error: signoff sim exited {result.returncode}; see {OUT}.log")


if __name__ == "__main__":
    main()
