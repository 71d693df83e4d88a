"""Model against the transistor loop run on a phase step."""

from pathlib import Path

from model import blocks, figures, runner

LOCAL_WEIGHT = 10.0  # codes within a band of the start dominate the curve the step uses
# A step of five TDC steps or more, since a small step hides a wrong proportional gain in
# the TDC's quantization. From 5.25 steps, on block figures near the tt schematic, a halved
# gain reads 38.8% and a doubled one 68.0% against the nominal model at the fast start's
# boosted gains, over 10 to 16 edges alike.
LEAST_STEP = 5.0  # TDC steps
M_RESET = 13


def block_figures(measured, start_band):
    """The model's figures at the loop bench's own corner from its block measurements, and
    the curve's worst error over the codes within a band of the start.

    measured holds temperature (C), dco {codes, frequencies}, tdc (a TDC bench result with
    step_ps, skew_7_8_ps, skew_8_9_ps, valid_ps) and divider (a divider measurement with
    delay_ps, ck2_delay_ps, s_lock).
    """
    try:
        temperature = float(measured["temperature"])
        codes = [tuple(code) for code in measured["dco"]["codes"]]
        frequencies = list(measured["dco"]["frequencies"])
        tdc, divider = measured["tdc"], measured["divider"]
    except (KeyError, TypeError) as error:
        raise blocks.BlockError(f"the block measurements lack {error}") from None
    local = [abs(band - start_band) <= 1 for band, _ in codes]
    if not any(local):
        raise blocks.BlockError(f"no DCO code was measured within a band of band {start_band}")
    weights = [LOCAL_WEIGHT if near else 1.0 for near in local]
    curve, _ = blocks.fit_band_curve(codes, frequencies, weights)
    residual = blocks.residual_hz(curve, [code for code, near in zip(codes, local) if near],
                                  [value for value, near in zip(frequencies, local) if near])
    figures_ = blocks.Blocks([(temperature, curve)], [(temperature, blocks.tdc_entry(tdc))],
                             [(temperature, blocks.divider_entry(divider))])
    return figures_, residual


def responses(measured, start, step, cycles, workdir, kp_scales=(None,), name="agreement"):
    """Reference-to-divided error at each of `cycles` reference edges of the model started
    as the transistor run is, once for each proportional gain scale (None leaves the
    register at its reset value)."""
    figures_, residual = block_figures(measured, start["band"])
    runs = [{"kind": "step", "n": start.get("n", 26), "band": start["band"], "fine": start["fine"],
             "step_s": step, "temperature": figures_.curves[0][0], "cycles": cycles,
             "kp_scale": scale} for scale in kp_scales]
    results, _ = runner.run({"blocks": figures_.to_dict(), "runs": runs}, Path(workdir), name)
    return [result["errors_s"] for result in results], residual


def model_error(measured, start, transistor_errors, workdir):
    """model_error_pct of the model against a transistor loop run.

    start holds the band and fine code preset in TRACK with fast start and N (26, the
    reset value); transistor_errors holds the divided minus reference edge time in seconds
    at every reference edge of the transistor run, from the first edge after reset release.
    The model starts with its divided edge at transistor_errors[0], runs as many edges, and
    the figure is 100 max over k >= 1 of |model[k] - transistor[k]| / |transistor[0]|
    (figures.model_error_pct). A step under LEAST_STEP TDC steps is refused.
    """
    transistor = [float(value) for value in transistor_errors]
    if len(transistor) < 2:
        raise figures.FigureError("the transistor run holds fewer than two cycles")
    step = transistor[0]
    least = LEAST_STEP * blocks.tdc_entry(measured["tdc"])["step"]
    if not abs(step) >= least:
        raise figures.FigureError(f"a phase step of {step * 1e12:.1f} ps is under "
                                  f"{LEAST_STEP} TDC steps ({least * 1e12:.1f} ps)")
    (model,), residual = responses(measured, start, step, len(transistor), workdir)
    worst = max(range(1, len(model)), key=lambda k: abs(model[k] - transistor[k]))
    return {"model_error_pct": figures.model_error_pct(model, transistor),
            "model_errors_s": model, "step_s": step, "worst_cycle": worst,
            "dco_fit_residual_hz": residual}
