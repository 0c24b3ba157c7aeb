#!/usr/bin/env python3
"""Routes 50 two-pin nets on an empty 200 by 200 grid and prints the time and peak memory."""

import argparse
import random
import resource
import sys
import time

from rosca.router import Grid, Net, Pin, RouteError, Router


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--nets", type=int, default=50)
    parser.add_argument("--size", type=int, default=200)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)

    grid = Grid.uniform(args.size, args.size, ["met1", "met2"])
    chooser = random.Random(args.seed)

    # Pins keep two tracks apart, so that no two nets' pads are refused as too close.
    points = set()
    while len(points) < 2 * args.nets:
        points.add((chooser.randrange(0, args.size, 2), chooser.randrange(0, args.size, 2)))
    points = sorted(points)
    chooser.shuffle(points)
    nets = []
    for index in range(args.nets):
        pins = [Pin(chooser.choice(["met1", "met2"]), grid.xs[i], grid.ys[j])
                for i, j in points[2 * index:2 * index + 2]]
        nets.append(Net(f"n{index}", pins))

    start = time.perf_counter()
    try:
        routes = Router(grid).route(nets)
    except RouteError as error:
        print(f"bench: {error}", file=sys.stderr)
        return 1
    seconds = time.perf_counter() - start

    length = sum(route.report(grid)["length_um"] for route in routes)
    vias = sum(len(route.vias) for route in routes)
    peak = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024
    print(f"nets {len(routes)}, grid {args.size} x {args.size}, seed {args.seed}")
    print(f"wire {length:.1f} um, vias {vias}")
    print(f"route time {seconds:.2f} s, peak memory {peak:.0f} MiB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
