"""Period jitter at 50 pA from .noise of the extracted comparator, the reset kTC and the shot noise."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sunline import jitter  # noqa: E402
from sunline.measure import MeasureError, format_figure, read_columns  # noqa: E402
from sunline.model_bench import block_parameters, setting  # noqa: E402

DECK = Path(__file__).with_name("comparator_noise.sp")



def main():
    folder = Path(setting("SIGNOFF_DIR"))
    celsius = float(setting("SIGNOFF_TEMP"))
    parameters = block_parameters(folder)

    # COMPARATOR NOISE AT THE TRIP POINT
    deck = jitter.noise_deck(DECK.read_text(), setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST"),
                             -parameters.trip_offset)
    # The reference's operating point comes from a transient from the supply ramp.
    jitter.run_deck(jitter.bias_deck(deck), folder, "comparator_bias")
    voltages = jitter.last_node_voltages((folder / "bias.raw").read_text())
    deck = jitter.with_nodesets(deck, voltages)
    log = jitter.run_deck(deck, folder, "comparator_noise")
    jitter.check_bias(log, voltages)
    if "Using SPARSE" not in log:
        raise MeasureError("the noise run did not report the Sparse solver, on which its figures were checked")
    spectrum = read_columns(folder / "spectrum.txt", ["output", "input"])
    frequency, output_density = spectrum["output"]
    input_density = spectrum["input"][1]
    period = jitter.model.period(jitter.JITTER_CURRENT, jitter.model.at_current(jitter.JITTER_CURRENT, parameters))
    comparator_rms, gain = jitter.comparator_noise(frequency, output_density, input_density, 1 / period)

    # The bias must lie where the OTA has most of its gain, or the noise is referred by the wrong gain.
    level, out = read_columns(folder / "transfer.txt", ["out"])["out"]
    peak = float(np.max(np.abs(np.gradient(out, level))))
    if gain < peak / 2:
        raise MeasureError(f"pd at the trip point gives a gain of {gain:.3g}, under half the OTA's peak of {peak:.3g}")

    result = jitter.period_jitter(jitter.JITTER_CURRENT, parameters, comparator_rms, celsius)
    print("The jitter is an estimate: ngspice has no periodic noise analysis, so the comparator's part comes "
          "from .noise at its trip point.")
    print(format_figure("comparator_pct", 100 * result.comparator))
    print(format_figure("ktc_pct", 100 * result.ktc))
    print(format_figure("shot_pct", 100 * result.shot))
    print(format_figure("rms_pct", 100 * result.rms))
    print(format_figure("comparator_uv", 1e6 * comparator_rms))
    print(format_figure("trip_above_vref_mv", -1e3 * parameters.trip_offset))
    print(format_figure("gain", gain))
    print(format_figure("period_ms", 1e3 * result.period))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, ValueError) as error:
        sys.exit(f"jitter: {error}")
