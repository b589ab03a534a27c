import os
import sys
from pathlib import Path

from rfmeas.wrdata import MeasureError

from .fit import PRODUCTS, SPAN, TONES, im3_dbc, tone_powers


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("model.twotone: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        powers = tone_powers(Path(folder) / "twotone.dat", TONES + PRODUCTS, SPAN)
    except MeasureError as error:
        print(f"model.twotone: {error}", file=sys.stderr)
        return 1
    print(f"tone_dbm = {min(powers[:2]):.6g}")
    print(f"im3_dbc = {im3_dbc(powers):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
