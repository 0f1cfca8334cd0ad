# ==============================================================================
# iip3.py
# Two-tone third-order intercept on the transistors
# ==============================================================================

from taigate.benches import fixture, model, tones


def main():
    env = fixture.environment()
    model.check_model()
    code, peaks = fixture.trim(env)

    # Both tones start at zero phase together, so every run sees the same
    # envelope; the window holds 487, 489, 485 and 491 whole cycles.
    body = "\n".join([fixture.supply_and_trim(code, env.vdd), tones.tone_sources(),
                      ".option reltol=1e-4"])
    fixture.run(env, "iip3", fixture.deck(env, "Taigate two-tone intercept", env.header, body,
                                          "\n".join(tones.level_control("iip3"))))
    result, table = tones.intercept(env.folder, "iip3")

    # the model at the same corner and code
    parameters, _, _ = model.fit(env, code, peaks)
    _, model_result, _, model_stopped = model.model_runs(env, model.model_card(parameters, code))

    print(f"code = {code}")
    tones.print_intercept(result, table)
    print(f"model_levels_stopped = {model_stopped}")
    print(f"model_iip3_dbm = {model_result.iip3_dbm:.3f}")
    print(f"model_iip3_error_db = {abs(model_result.iip3_dbm - result.iip3_dbm):.3f}")
