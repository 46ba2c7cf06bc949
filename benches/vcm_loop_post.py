"""Phase margin of the Vcm buffer's loop in both states of top_rst."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402


def margin(path):
    data = measure.read_wrdata(path, columns=2)
    return measure.phase_margin(data[:, 0], data[:, 1], data[:, 2])


def main():
    folder = measure.run_folder()
    measure.print_figure("phase_margin_high_deg", margin(folder / "loop_high.dat"))
    measure.print_figure("phase_margin_low_deg", margin(folder / "loop_low.dat"))


if __name__ == "__main__":
    main()
