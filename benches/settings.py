"""-3 dB frequencies of benches/settings.sp in both settings at one code, and their ratio."""

import os
import sys
from pathlib import Path

from faiqua import bench, measure, response


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    narrow = measure.drop_hz(*response.read_response(folder, ("narrow.txt", "narrow_edge.txt")))
    wide = measure.drop_hz(*response.read_response(folder, ("wide.txt", "wide_edge.txt")))
    bench.emit(f3_mhz=narrow / 1e6, wide_f3_mhz=wide / 1e6, ratio=wide / narrow)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"settings: {error}", file=sys.stderr)
        sys.exit(1)
