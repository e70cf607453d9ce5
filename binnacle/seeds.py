import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import kit, logs, measure, sim


def figure_over_seeds(deck, name, corner, seeds, folder, jobs):
    """The figure from one run of the deck per mismatch seed; a run that prints no figure fails."""
    def one(seed):
        done = sim.run(deck, corner, Path(folder) / f"seed{seed}", seed)
        found = logs.values(done.stdout)
        if done.returncode != 0 or name not in found:
            raise RuntimeError(f"seed {seed} at {corner} printed no {name} (see {folder}/seed{seed})")
        return found[name]

    with ThreadPoolExecutor(jobs) as pool:
        return list(pool.map(one, seeds))


def main():
    parser = argparse.ArgumentParser(description="one bench figure over mismatch seeds at one corner")
    parser.add_argument("deck")
    parser.add_argument("figure")
    parser.add_argument("--corner", default="tt", choices=sorted(kit.CORNERS | kit.CROSSINGS))
    parser.add_argument("--seeds", type=int, default=10)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default="build/seeds")
    arguments = parser.parse_args()
    seeds = range(1, arguments.seeds + 1)
    values = figure_over_seeds(arguments.deck, arguments.figure, arguments.corner, seeds, arguments.out, arguments.jobs)
    mean, sigma = measure.mean_and_sigma(values)
    print(f"{arguments.figure} at {arguments.corner}, schematic, seeds 1 to {arguments.seeds}")
    for seed, value in zip(seeds, values):
        print(f"  seed {seed:2d}: {value:.4f}")
    print(f"  mean {mean:.4f}, sigma {sigma:.4f}, absolute mean plus 3 sigma {abs(mean) + 3 * sigma:.4f}")


if __name__ == "__main__":
    sys.exit(main())
