#!/usr/bin/env python3
import argparse
import os
import re
import shlex
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "signoff/numqlo.toml"
CODE31_ENABLES = (4, 5, 6)  # the deck moves to code 31 at 98 ns


def post_arguments(config, run_dir):
    with open(config, "rb") as handle:
        bench = next(b for b in tomllib.load(handle)["bench"] if b["name"] == "startup")
    words = shlex.split(bench["post"].replace("$SIGNOFF_DIR", str(run_dir)))
    return words[words.index("benches/measure.py") + 1:]


def measure(config, run_dir):
    result = subprocess.run([sys.executable, "benches/measure.py", *post_arguments(config, run_dir)],
                            capture_output=True, text=True)
    sys.stderr.write(result.stderr)
    if result.returncode:
        raise SystemExit(f"startup-seeds: measure failed in {run_dir}")
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return [float(figures[f"t90_ns_{number}"]) for number in range(1, 7)]


# Copies of the signoff run differ only in the .option seed line, which sets the trrandom draw.
def seeded_run(base, spice_dir, seed, target):
    shutil.rmtree(target, ignore_errors=True)
    target.mkdir(parents=True)
    for name in ("run.sp", "cells.spice"):
        shutil.copy(base / name, target / name)
    deck = (target / "run.sp").read_text()
    deck, count = re.subn(r"(?m)^\.option seed=\d+", f".option seed={seed}", deck)
    if count != 1:
        raise SystemExit(f"startup-seeds: expected one '.option seed=' line in {base / 'run.sp'}")
    (target / "run.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(spice_dir))
    with open(target / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=target, env=environment, stdout=log,
                       stderr=subprocess.STDOUT, check=True)
    return target


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="ss_hot")
    parser.add_argument("--seeds", default="1,2,5,9")
    options = parser.parse_args()
    seeds = [int(seed) for seed in options.seeds.split(",")]

    # SEED 1, AS CI RUNS IT
    subprocess.run(["signoff", "sim", CONFIG, "startup", "--corner", options.corner, "--samples", "0"])
    sim = Path("build/signoff/numqlo.sim.startup")
    base = sim / "spec/startup" / options.corner
    if not (base / "startup.dat").exists():
        raise SystemExit(f"startup-seeds: the signoff run left no {base / 'startup.dat'}")
    runs = {1: base}

    # OTHER SEEDS, TWO AT A TIME
    others = [seed for seed in seeds if seed != 1]
    folder = Path("build/startup_seeds") / options.corner
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {seed: pool.submit(seeded_run, base, sim.resolve() / "spice", seed, folder / f"seed{seed}")
                for seed in others}
        runs.update({seed: job.result() for seed, job in jobs.items()})

    # TABLE
    print(f"\nenable to 90% amplitude at {options.corner} in ns, enables 1 to 3 at code 0, 4 to 6 at code 31")
    print("seed" + "".join(f"{number:8d}" for number in range(1, 7)))
    table = {}
    for seed in seeds:
        table[seed] = measure(CONFIG, runs[seed])
        print(f"{seed:4d}" + "".join(f"{value:8.3f}" for value in table[seed]))
    time, seed, number = worst_enable(table)
    print(f"worst at code 31: {time:.3f} ns, seed {seed}, enable {number}")


def worst_enable(table):
    """The slowest enable at code 31 over every seed, as (t90, seed, enable)."""
    return max((times[number - 1], seed, number) for seed, times in table.items() for number in CODE31_ENABLES)


if __name__ == "__main__":
    main()
