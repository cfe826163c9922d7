import json
import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model  # noqa: E402
from chanrun import ChannelRunError, bench_main, spice_number  # noqa: E402

baize = model.baize

COX_MODEL_PF = [3 + 0.25 * k for k in range(37)]
COX_TRAN = ("3p", "5p", "8p", "12p")


def sweep(params, code, cox_pf=COX_MODEL_PF):
    """[(Cox in pF, Rtrip in Ohm)] of the model with `code` held."""
    return [(c, baize.predict(params, c * 1e-12, code=code)[1]) for c in cox_pf]


def record(corner, params, code_model, code_tran, tran, noise):
    return {
        "corner": os.environ.get("SIGNOFF_CORNER", ""), "vdd": corner["vdd"],
        "temp": corner["temp"], "code_model": code_model, "code_tran": code_tran,
        "params": {k: v for k, v in vars(params).items() if not isinstance(v, list)},
        "model": sweep(params, code_model),
        "model_tran_code": sweep(params, code_tran),
        "tran": {name: {"cox_pf": spice_number(name) * 1e12, "rtrip": r, "steps": steps,
                        "verdict": verdict} for name, (r, steps, verdict, _) in tran.items()},
        "ktc_uv": noise,
    }


def main():
    start = time.monotonic()
    corner = model.setup()
    cox_tran = os.environ.get("MODEL_SWEEP_COX", " ".join(COX_TRAN)).split()
    params, code_tran, fig, text = model.calibrate_both(corner)
    (_, groups), _, _ = model.noise_figures(fig, text, corner["temp"])
    code_model = baize.calibrate(params)
    if code_model != code_tran:
        print(f"model_sweep: the model calibrates to code {code_model}, the transistors to "
              f"{code_tran}; the model's line keeps its own code")
    predicted = {name: baize.predict(params, spice_number(name))[1] for name in cox_tran}
    tran = model.transistor_trips(corner, code_tran, predicted)

    ktc = sum(groups.get(g, 0.0) for g in model.SAMPLER_GROUPS) ** 0.5 * 1e6
    data = record(corner, params, code_model, code_tran, tran, ktc)
    (corner["folder"] / "model_sweep.json").write_text(json.dumps(data, indent=1))

    figures = [("code_model", code_model), ("code_tran", code_tran)]
    errors = []
    for name, (rtrip, _, verdict, _) in tran.items():
        err = baize.error_pct(predicted[name], rtrip)
        errors.append(err)
        figures += [(f"rtrip_model_{name}_k", predicted[name] / 1e3),
                    (f"rtrip_tran_{name}_k", rtrip / 1e3), (f"err_{name}_pct", err)]
    if not errors:
        raise ChannelRunError("no Cox given for the transistors")
    figures += [("trip_err_pct", max(errors)), ("ktc_uv", ktc),
                ("bench_min", (time.monotonic() - start) / 60)]
    model.print_figures(figures)
    return 0


if __name__ == "__main__":
    bench_main(main, "model_sweep")
