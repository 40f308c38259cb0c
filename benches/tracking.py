"""Replica frequency and filter edge at one fixed code, with no lock."""

import os

from faiqua import bench, response, tracking, tuning

# the fixed codes put the edge from under 3 to over 8 MHz across the passive corners
EDGE_SWEEP_HZ = (2e6, 12e6)


def main():
    corner = bench.corner_from_env()
    code = tracking.code_from_env(os.environ)
    replica_hz = tuning.replica_frequency(corner, code, corner.folder / "replica")
    freq, h = response.response(corner, code, corner.folder / "response", edge_hz=EDGE_SWEEP_HZ)
    bench.emit(**tracking.fixed_code_figures(freq, h, replica_hz, code))


if __name__ == "__main__":
    bench.main("tracking", main)
