# ==============================================================================
# production.py
# Production trim on the simulated die
# ==============================================================================

from taigate.benches import fixture
from taigate.production import trim_die
from taigate.rf import peak_frequency
from taigate.touchstone import network_from_wrdata, write_touchstone
from taigate.trim import TARGET_HZ


# ------------------------------------------------------------------------------
# One code per run
# ------------------------------------------------------------------------------

def single_code(env, header, code, vdd, name):
    """S-parameters of one code in a run of its own, as a network."""
    body = fixture.supply_and_trim(code, vdd) + "\n" + fixture.sparameter_ports()
    control = [f"sp {fixture.BAND_SWEEP}", f"wrdata {name}.txt s_1_1 s_2_1 s_1_2 s_2_2"]
    fixture.run(env, name, fixture.deck(env, f"Taigate {name} code {code}", header, body,
                                        "\n".join(control)))
    network = network_from_wrdata(env.folder / f"{name}.txt")
    write_touchstone(network, env.folder / f"{name}.s2p")
    return network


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
