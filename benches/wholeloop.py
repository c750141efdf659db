# =============================================================================
# wholeloop.py    Whole transistor loop at N = 24 from a parked start
# =============================================================================

import sys

import numpy as np

import lockmeasure
import tworun
import ngspice
import osc

# -----------------------------------------------------------------------------
# Run settings
# -----------------------------------------------------------------------------

T_WINDOW = 900e-9           # after the PFD release; the tail of the filter zero takes 600 to 700 ns from the preset
MAX_STEP = 4e-12            # 5 ps stopped on the reference path at ff_hot (timestep too small)


def main():
    corner = ngspice.corner()
    calibration = tworun.calibration_from_model(corner)
    fitted = tworun.fit(corner, calibration)
    print(f"# codes from {calibration['source']}: band {calibration['band']}, rc {calibration['rc']}, "
          f"fine {calibration['fine']}, dir {calibration['dir']}")

    image = tworun.logic_image(corner.folder)
    if image is None:
        print("# closing from PWL sources in the logic's timing, not from the logic under d_cosim")
    text, _, stop = tworun.closing_deck(corner, fitted, calibration, "whole.txt", image=image,
                                      window=T_WINDOW, step=MAX_STEP)
    before = tworun.cpu_seconds()
    ngspice.run(text, corner.folder, "whole")
    cpu = tworun.cpu_seconds() - before
    wave = ngspice.table(corner.folder / "whole.txt", stop=stop)
    closing = tworun.release_time(wave, corner.vdd)
    values, times, errors = tworun.settling_figures(wave, closing, corner.vdd)

    offset = fitted["kvco"] * (values["vctrl_closing"] - values["vctrl_final"]) / tworun.F_OUT
    agree, model = tworun.agreement(times, errors, tworun.model_loop(calibration["params"], calibration["rc"], fitted["kvco"]), offset)
    values["closing_offset_ppm"] = offset * 1e6
    tworun.plot(corner.folder / "lock_whole.png", wave, times, errors, model, closing)
    figures = {"locked": values.pop("settled"), "agree_pct": agree, **values, "cpu_min": cpu / 60, "closed_by_logic": int(image is not None),
               "band": calibration["band"], "rc": calibration["rc"], "fine": calibration["fine"]}
    shown = {key: value for key, value in figures.items() if np.isfinite(value)}
    ngspice.report(shown)
    missing = sorted(set(figures) - set(shown))
    if missing:
        print("not measured: " + " ".join(missing) + " (the loop did not settle)")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, lockmeasure.MeasureError, osc.MeasurementError) as error:
        print(f"wholeloop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
