# ==============================================================================
# tones.py
# Two-tone sources, runs and intercept fit
# ==============================================================================

from taigate.benches import fixture
from taigate.errors import MeasurementError
from taigate.iip3 import MIN_LEVELS, fit_intercept, single_level_intercept, tone_amplitudes
from taigate.spicedata import read_real

TONES      = (2.435e9, 2.445e9)
PRODUCTS   = (2 * TONES[0] - TONES[1], 2 * TONES[1] - TONES[0])
LEVELS_DBM = (-41.0, -37.0, -33.0, -29.0)
SETTLE     = 40e-9
WINDOW     = 200e-9
STEP       = 5e-12


def tone_sources(amplitude="1m"):
    """Two tones in series behind the 50 ohm source resistor."""
    return "\n".join([
        f"vtone1 source mid dc 0 sin(0 {amplitude} {TONES[0]:g})",
        f"vtone2 mid 0 dc 0 sin(0 {amplitude} {TONES[1]:g})",
        f"rsrc  source rfin {fixture.PORT_OHM:g}",
        f"rload rfout 0 {fixture.PORT_OHM:g}"])


def level_control(prefix, indices=None):
    """Transient runs at the given levels (all by default), each written to
    PREFIX_levelN.txt."""
    # A second transient after an alter can stall on its first steps with
    # the package's coupled wires, so each level starts from a reset.
    indices = range(len(LEVELS_DBM)) if indices is None else indices
    control = []
    for count, index in enumerate(indices):
        amplitude = fixture.available_amplitude(LEVELS_DBM[index])
        control += ["reset"] if count else []
        control += [f"alter vtone1 sin = [ 0 {amplitude:.6g} {TONES[0]:g} ]",
                    f"alter vtone2 sin = [ 0 {amplitude:.6g} {TONES[1]:g} ]",
                    f"tran {STEP:g} {SETTLE + WINDOW:g} {SETTLE:g} {STEP:g}",
                    "linearize v(rfout)",
                    f"wrdata {prefix}_level{index}.txt v(rfout)"]
    return control


def run_levels(run_level):
    """Run the levels lowest first; returns how many ran to the end.

    run_level(index) runs one level and returns True, or False when its
    transient stopped because the circuit left every bound (the model's
    polynomials past their fitted range). A stopped level ends the sweep,
    as a level whose slopes miss ends the fit; it is an error among the
    lowest MIN_LEVELS levels, which the fit needs.
    """
    for index, level in enumerate(LEVELS_DBM):
        if not run_level(index):
            if index < MIN_LEVELS:
                raise fixture.SimulationError(
                    f"the run at {level:g} dBm stopped, below the lowest {MIN_LEVELS} levels")
            return index
    return len(LEVELS_DBM)


def intercept(folder, prefix, count=len(LEVELS_DBM)):
    """Fit the intercept of the lowest COUNT level runs; returns it and the
    level table.

    The fit takes the lowest levels whose fundamental and IM3 keep slopes
    near 1 and 3. The top level is dropped, and then the next, while they
    leave that range, down to three levels.
    """
    samples = int(round(WINDOW / STEP)) + 1
    table = []
    for index, level in enumerate(LEVELS_DBM[:count]):
        time, (output,) = read_real(folder / f"{prefix}_level{index}.txt", 1)
        keep = time >= SETTLE - STEP / 2
        time, output = time[keep][:samples], output[keep][:samples]
        if time.size != samples:
            raise fixture.SimulationError(f"level {level} dBm: {time.size} of {samples} samples")
        amplitudes = tone_amplitudes(time, output, TONES + PRODUCTS)
        table.append((level, fixture.output_dbm(min(amplitudes[:2])),
                      fixture.output_dbm(max(amplitudes[2:]))))
    return fit_levels(table)


def fit_levels(table):
    """Intercept of the lowest levels of (input, fundamental, IM3) rows that fit.

    Returns the intercept and the rows it was fitted on.
    """
    failure = MeasurementError(f"at least {MIN_LEVELS} levels are needed, got {len(table)}")
    for count in range(len(table), MIN_LEVELS - 1, -1):
        try:
            return fit_intercept(*zip(*table[:count])), table[:count]
        except MeasurementError as error:
            failure = error
    raise failure


def print_intercept(result, table, prefix=""):
    print(f"{prefix}levels_fitted = {len(table)}")
    for index, (level, fundamental, im3) in enumerate(table):
        print(f"{prefix}level{index}_pin_dbm = {level:.1f}")
        print(f"{prefix}level{index}_fund_dbm = {fundamental:.3f}")
        print(f"{prefix}level{index}_im3_dbm = {im3:.3f}")
    print(f"{prefix}iip3_dbm = {result.iip3_dbm:.3f}")
    print(f"{prefix}iip3_lowest_dbm = {single_level_intercept(*table[0]):.3f}")
    print(f"{prefix}oip3_dbm = {result.oip3_dbm:.3f}")
    print(f"{prefix}fund_slope = {result.fundamental_slope:.3f}")
    print(f"{prefix}im3_slope = {result.im3_slope:.3f}")
