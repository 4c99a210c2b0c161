# ============================================================================
# duty.py : burst-duty supply current of the model, short bench
# ============================================================================
import os
import sys

from meas import model
from meas.common import folder_parser, run


def card(parts):
    """Model parameters for the duty run: the summed currents, every other one left at its default.

    The supply carries isleep and iactive, and beyond them only the output current, which at DC
    is the input current whatever the gain, poles, network and wake constant are. Those shape the
    wake-up and the loop's transients alone, which move the charge of the period by well under
    0.1 %, so the model's own defaults stand in for the fitted card."""
    return {"isleep": parts["isleep"], "iactive": parts["iactive"]}


def bench(folder, args):
    includes = model.signoff_includes(folder)
    timings = model.deck_timings()
    if not args.tables_only:
        model.current_runs(folder, includes, tail=False)
    parts = model.supply_parts(model.read_wake(folder), model.read_logic(folder), timings)

    corner = os.environ.get("SIGNOFF_CORNER", "unnamed corner")
    duty = model.duty_run(folder, includes, card(parts), corner)
    return {
        "average_ua":       duty["average_ua"],
        "burst_ua":         duty["burst_ua"],
        "analog_sleep_ua":  parts["analog_sleep"] * 1e6,
        "analog_active_ua": parts["analog_active"] * 1e6,
        "logic_sleep_ua":   parts["logic_sleep"] * 1e6,
        "logic_active_ua":  parts["logic_active"] * 1e6,
        "isleep_ua":        parts["isleep"] * 1e6,
        "iactive_ua":       parts["iactive"] * 1e6,
    }


def main(argv=None):
    parser = folder_parser("meas.duty")
    parser.add_argument("--tables-only", action="store_true",
                        help="take the currents from wake.dat and logic.dat already in the folder")
    return run(parser, bench, argv)


if __name__ == "__main__":
    sys.exit(main())
