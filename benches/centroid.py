"""Spot centre under first-eight-spikes readout, on the model line with one mismatch draw."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sunline import budget, centroid  # noqa: E402
from sunline.measure import MeasureError, format_figure  # noqa: E402
from sunline.model_bench import block_parameters, setting  # noqa: E402

NETLIST = Path(__file__).resolve().parent.parent / "build" / "netlist" / "pixel.spice"



def main():
    folder = Path(setting("SIGNOFF_DIR"))
    celsius = float(setting("SIGNOFF_TEMP"))
    capacitors = setting("SIGNOFF_CAP")
    if capacitors not in budget.CAPACITOR_SCALE:
        raise MeasureError(f"unknown capacitor corner {capacitors}")
    parameters = block_parameters(folder)

    # MISMATCH FROM THE KIT
    devices = budget.pixel_devices(budget.read_netlist(NETLIST), NETLIST)
    offset_sigma = budget.comparator_offset_sigma(devices, celsius)
    _, capacitance_sigma = budget.integrator_spread(devices, budget.CAPACITOR_SCALE[capacitors])
    pixels = centroid.mismatched_pixels(parameters, offset_sigma, capacitance_sigma)

    # SCAN
    located = centroid.scan(pixels)
    plain = centroid.scan(pixels, centroid.centre_of_mass)
    print("The spot is located by a log-parabola through the brightest pixel and its two neighbours, "
          f"on first-spike times quantised to the {centroid.CLOCK * 1e9:.0f} ns readout clock, with a peak of "
          f"{centroid.PEAK_CURRENT * 1e9:g} nA and one mismatch draw (seed {centroid.SEED}).")
    print(format_figure("error_pitch", centroid.worst_error(located, centroid.CENTRES)))
    np.savetxt(folder / "centroid.csv", np.column_stack([centroid.CENTRES, located - centroid.CENTRES, plain - centroid.CENTRES]),
               fmt="%.6f", delimiter=",", header="centre_pitch,error_pitch,centre_of_mass_error_pitch", comments="")
    print(format_figure("centre_of_mass_error_pitch", centroid.worst_error(plain, centroid.CENTRES)))
    print(format_figure("offset_sigma_mv", 1e3 * offset_sigma))
    print(format_figure("capacitance_sigma_ff", 1e15 * capacitance_sigma))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, ValueError) as error:
        sys.exit(f"centroid: {error}")
