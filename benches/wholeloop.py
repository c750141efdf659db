# =============================================================================
# wholeloop.py    Whole transistor loop at N = 24 from a parked start
# =============================================================================

import sys

import numpy as np

import lockmeasure
import ngspice
import osc
import tworun

# -----------------------------------------------------------------------------
# Run settings
# -----------------------------------------------------------------------------

T_WINDOW = 800e-9           # after the PFD release
MAX_STEP = 4e-12            # 5 ps stopped on the reference path at ff_hot (timestep too small)


def held_figures(wave, settle, supply):
    """Reference spur and supply power over whole reference periods from settle to the end."""
    time = wave["time"]
    out = ngspice.crossings(time, wave["v(clk_out)"], supply / 2)
    end = time[-1] - tworun.T_REF / 4
    periods = int((end - settle) / tworun.T_REF)
    if periods < 2:
        raise lockmeasure.MeasureError("fewer than two reference periods held after settling")
    stop = settle + periods * tworun.T_REF
    edges = out[out >= settle][: periods * tworun.N_DIV + 1]
    span = (time >= settle) & (time <= stop)
    current = -np.trapezoid(wave["i(vdd)"][span], time[span]) / (time[span][-1] - time[span][0])
    return {"spur_dbc": lockmeasure.spur_dbc(edges, tworun.N_DIV), "power_mw": current * supply * 1e3}


def figures(corner, fitted, calibration, wave, cpu):
    closing = tworun.release_time(wave, corner.vdd)
    values, times, errors = tworun.settling_figures(wave, closing, corner.vdd)
    agree, model = tworun.model_agreement(fitted, calibration, values, times, errors)
    tworun.plot(corner.folder / "lock_whole.png", wave, times, errors, model, closing)
    if values["settled"]:
        values |= held_figures(wave, closing + values["settle_ns"] * 1e-9, corner.vdd)
    return {"locked": values.pop("settled"), "agree_pct": agree, **values, "cpu_min": cpu / 60,
            "band": calibration["band"], "rc": calibration["rc"], "fine": calibration["fine"],
            "dir": calibration["dir"]}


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
    _, cpu = ngspice.run_timed(text, corner.folder, "whole")
    wave = ngspice.table(corner.folder / "whole.txt", stop=stop)
    values = figures(corner, fitted, calibration, wave, cpu)
    values["closed_by_logic"] = int(image is not None)
    shown = {key: value for key, value in values.items() if np.isfinite(value)}
    ngspice.report(shown)
    missing = sorted(set(values) - set(shown))
    if missing:
        print("not measured: " + " ".join(missing) + " (the loop did not settle)")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, lockmeasure.MeasureError, osc.MeasurementError) as error:
        print(f"wholeloop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
