"""Draws the routed rx_sync block from the GDS that logic/flow.sh copies out of the flow."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
from layout_plot import draw  # noqa: E402

SIZE = 500
SHOWN = ("prBoundary", "li1", "met1", "via", "met2", "via2", "met3", "via3", "met4", "via4", "met5")


def main():
    gds = Path(sys.argv[1] if len(sys.argv) > 1 else "build/logic/rx_sync.gds")
    png = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/logic.png")
    if not gds.is_file():
        raise SystemExit(f"plot: no {gds}")
    draw(gds, png, height=SIZE, margin=1, shown=SHOWN)


if __name__ == "__main__":
    main()
