"""-3 dB frequencies of benches/settings.sp in both settings at one code, their ratio, and its
error against the ideal filter's ratio with the wide setting's Q."""

import os
import sys
from pathlib import Path

from faiqua import bench, measure, response, synthesis

# Rq of 13.3 R2 across each R2 in the wide setting lowers every Q by this factor
WIDE_Q_SCALE = 13.3 / 14.3


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    narrow = measure.drop_hz(*response.read_response(folder, ("narrow.txt", "narrow_edge.txt")))
    wide = measure.drop_hz(*response.read_response(folder, ("wide.txt", "wide_edge.txt")))
    ideal = synthesis.setting_drop_ratio(WIDE_Q_SCALE)
    bench.emit(f3_mhz=narrow / 1e6, wide_f3_mhz=wide / 1e6, ratio=wide / narrow,
               ratio_error_pct=(wide / narrow / ideal - 1) * 100)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"settings: {error}", file=sys.stderr)
        sys.exit(1)
