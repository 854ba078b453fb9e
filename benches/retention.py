#!/usr/bin/env python3
# ============================================================================
# retention.py  hold margin at the lower sleep level of a column
# ============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.curves import SweepError  # noqa: E402
from measure.retention import retention_figures, retention_levels  # noqa: E402
from measure.spice import environment, run_deck  # noqa: E402

DEEPEST_CODE = 3


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    code = int(float(os.environ.get("SIGNOFF_CODE", DEEPEST_CODE)))

    # levels of one column, then the butterfly at the lower one
    run_deck("retention_levels", "benches/retention_snm.sp", folder, params={"code": code},
             skip_title=True)
    _, _, level = retention_levels(folder / "retention_levels.txt", folder / "retention_cells.txt")
    run_deck("retention_cell", "benches/retention_cell.sp", folder, params={"level": f"{level:.6f}"},
             skip_title=True)

    for name, value in retention_figures(folder, vdd).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SweepError as error:
        print(f"error: retention_snm: {error}", file=sys.stderr)
        sys.exit(1)
