"""The controller's band search and pump-code table, step for step as in rtl/."""
import math

TARGET_COUNT = 2048
REACH_COUNT = 16
BANDS = 32
CODES = 32

CONTROL_PERIOD = 16e-9
KVCO_WINDOW = 4096
RATIO = 32
FORCE_STEP = 0.2

NOMINAL_ICP = 200e-6
NOMINAL_KVCO = 150e6
GAIN_WINDOW = (0.75, 1.22)


class CalibrationError(Exception):
    """Calibration would end in cal_fail."""


def pump_current(code):
    return 60e-6 + 10e-6 * code


def count_difference(kvco_hz_per_v):
    """Feedback edges gained over the Kvco window for one force step at this slope."""
    return round(kvco_hz_per_v * FORCE_STEP / RATIO * KVCO_WINDOW * CONTROL_PERIOD)


NOMINAL_DIFFERENCE = NOMINAL_KVCO * FORCE_STEP / RATIO * KVCO_WINDOW * CONTROL_PERIOD


def loop_gain_share(code, difference):
    """Icp.Kvco at a code and count difference, over 200 uA x 150 MHz/V."""
    return pump_current(code) * difference / (NOMINAL_ICP * NOMINAL_DIFFERENCE)


# differences outside these leave every code beyond the window
DIFFERENCE_MIN = math.ceil(GAIN_WINDOW[0] / loop_gain_share(CODES - 1, 1))
DIFFERENCE_MAX = math.floor(GAIN_WINDOW[1] / loop_gain_share(0, 1))


def _nearest_code(difference):
    return min(range(CODES), key=lambda code: (abs(loop_gain_share(code, difference) - 1), code))


def _lowest_differences():
    bounds = [None] * CODES
    for difference in range(DIFFERENCE_MAX, 0, -1):
        bounds[_nearest_code(difference)] = difference
    bounds[CODES - 1] = DIFFERENCE_MIN
    return bounds


LOWEST_DIFFERENCE = _lowest_differences()


def pump_code(count_difference):
    """Pump code for a 4096-cycle count difference between the mid and the lock-side force voltage."""
    if isinstance(count_difference, bool) or not isinstance(count_difference, int):
        raise TypeError(f"count difference {count_difference!r} is not an integer")
    if not DIFFERENCE_MIN <= count_difference <= DIFFERENCE_MAX:
        raise CalibrationError(
            f"count difference {count_difference} is outside {DIFFERENCE_MIN} to {DIFFERENCE_MAX}, "
            "so no pump code keeps Icp.Kvco within -25 % to +22 % of nominal")
    return min(code for code in range(CODES) if count_difference >= LOWEST_DIFFERENCE[code])


def pump_code_for_kvco(kvco_hz_per_v):
    if not math.isfinite(kvco_hz_per_v):
        raise CalibrationError(f"Kvco {kvco_hz_per_v} is not finite")
    return pump_code(count_difference(kvco_hz_per_v))


def _distance(count):
    return abs(count - TARGET_COUNT)


def choose_band(count_at_band):
    """Band that calibration keeps, given the 1024-cycle count at the mid force voltage."""
    def measured(band):
        count = int(count_at_band(band))
        if count <= 0:
            raise CalibrationError(f"no feedback edge in band {band}")
        return count

    # binary search, a higher band code being a lower frequency
    band = 0
    for bit in range(4, -1, -1):
        trial = band | 1 << bit
        count = measured(trial)
        kept = count >= TARGET_COUNT
        if kept:
            band = trial

    # neighbour across the target in a sixth window
    if kept and trial == BANDS - 1:
        chosen, chosen_count = trial, count
    else:
        neighbour = trial + 1 if kept else trial - 1
        neighbour_count = measured(neighbour)
        if _distance(neighbour_count) < _distance(count):
            chosen, chosen_count = neighbour, neighbour_count
        else:
            chosen, chosen_count = trial, count

    if _distance(chosen_count) > REACH_COUNT:
        raise CalibrationError(
            f"band {chosen} counts {chosen_count} against {TARGET_COUNT}, beyond the reach of {REACH_COUNT}")
    return chosen
