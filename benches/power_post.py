"""Total power: the deck's analog power plus the logic's power from the routed flow."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

LOGIC_POWER = Path(__file__).resolve().parent.parent / "flow" / "logic_power.txt"


def figure(text, name, source):
    value = measure.figure_in_text(text, name, source)
    if value < 0:
        raise measure.MeasureError(f"{name} in {source} is negative")
    return value


def total_power(log_text, logic_text):
    analog = figure(log_text, "analog_uw", "run.log")
    logic = figure(logic_text, "logic_power_uw", LOGIC_POWER.name)
    return analog, logic, analog + logic


def main():
    folder = measure.run_folder()
    if not LOGIC_POWER.exists():
        raise measure.MeasureError(f"missing {LOGIC_POWER}; run bash flow/run.sh")
    analog, logic, total = total_power((folder / "run.log").read_text(), LOGIC_POWER.read_text())
    measure.print_figure("logic_uw", logic)
    measure.print_figure("total_uw", total)


if __name__ == "__main__":
    main()
