# ==============================================================================
# production.py
# Production trim on the simulated die
# ==============================================================================

from taigate.benches import fixture
from taigate.production import trim_die
from taigate.rf import peak_frequency
from taigate.trim import TARGET_HZ


# ------------------------------------------------------------------------------
# One code per run
# ------------------------------------------------------------------------------

def single_code(env, header, code, vdd, name):
    """S-parameters of one code in a run of its own, as a network."""
    band, _ = fixture.sweep_codes(env, header, vdd, name, codes=[code])[code]
    return band


def tester(env):
    """measure(code) on this corner's die at the trim tester's 27 C and 1.8 V."""
    header = fixture.header_at(env, fixture.TRIM_TEMP, fixture.TRIM_VDD, "production_header.spice")

    def measure(code):
        return single_code(env, header, code, fixture.TRIM_VDD, f"production_code{code}")

    return measure


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    env = fixture.environment()

    result = trim_die(tester(env))
    sweep_code, _ = fixture.trim(env)
    corner = single_code(env, env.header, result.code, env.vdd, "corner")

    print(f"code = {result.code}")
    print(f"sweep_code = {sweep_code}")
    print(f"predicted_code = {result.predicted}")
    print(f"measurements = {len(result.peaks)}")
    print(f"ratio = {result.ratio:.5f}")
    for code, peak in result.peaks.items():
        print(f"trim_peak_code{code}_ghz = {peak / 1e9:.4f}")
    print(f"trim_peak_offset_mhz = {abs(result.offset_hz) / 1e6:.4f}")
    print(f"peak_offset_mhz = {abs(peak_frequency(corner) - TARGET_HZ) / 1e6:.4f}")
