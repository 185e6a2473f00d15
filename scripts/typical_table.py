import argparse
import subprocess
import sys
import tomllib
from pathlib import Path

CORNER = "typical"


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


def run(config, jobs):
    # Mismatch rows are left out here, because 60 samples a row belong to the sign-off run.
    out = Path("build/signoff") / f"typical.{Path(config).stem}"
    command = ["signoff", "sim", "-j", str(jobs), "--out", str(out), config,
               *bench_names(config), "--corner", CORNER, "--samples", "0"]
    print(" ".join(command), file=sys.stderr, flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    out.parent.mkdir(parents=True, exist_ok=True)
    Path(f"{out}.log").write_text(result.stdout + result.stderr)

    table = out / "spec" / "table.md"
    if not table.is_file() or not table.read_text().strip():
        sys.exit(f"error: signoff sim wrote no {table}; see {out}.log\n{result.stdout}{result.stderr}")
    print(f"## {config}\n")
    print(table.read_text().rstrip())

    # every figure that the benches printed, judged or not
    print()
    for line in result.stdout.splitlines():
        if not line.startswith("row "):
            print(line)
    print()
    missed, failed = outcome(result.returncode, result.stdout)
    if missed:
        print(f"note: missed at typical in {config}: {', '.join(missed)}; "
              "make test judges them against signoff/pending\n")
    return failed


def outcome(returncode, stdout):
    """Rows missed at typical, and whether the run itself failed.

    A missed row is reported and left to signoff run, which holds it against signoff/pending.
    A non-zero exit that no missed row explains, or a row that was not measured, is a failure.
    """
    missed, unmeasured = [], []
    for line in stdout.splitlines():
        if not line.startswith("row "):
            continue
        name, _, verdict = line[len("row "):].partition(", ")
        if verdict.startswith("missed"):
            missed.append(name)
        elif not verdict.startswith("met"):
            unmeasured.append(name)
    failed = bool(unmeasured) or (returncode != 0 and not missed)
    return missed, failed


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("configs", nargs="+")
    parser.add_argument("-j", dest="jobs", type=int, default=2)
    args = parser.parse_args()

    failed = [config for config in args.configs if run(config, args.jobs)]
    if failed:
        sys.exit(f"error: a run failed or a row was not measured in {', '.join(failed)}")


if __name__ == "__main__":
    main()
