import argparse
import math
import sys

import numpy as np

from mesrx.rawfile import RawFileError, read_raw

PHASES_DEG = (0, 90, 180, 270)


def available_voltage(p_dbm, z0=50.0):
    """Peak voltage across a matched load z0 for an available power p_dbm."""
    return math.sqrt(2 * z0 * 1e-3 * 10 ** (p_dbm / 10))


def db(ratio):
    """Voltage ratio in dB."""
    if not ratio > 0:
        raise ValueError(f"a ratio of {ratio} has no value in dB")
    return 20 * math.log10(ratio)


def window_mean(time, values, begin, end):
    """Time average of a piecewise-linear record from begin to end."""
    inside = (time > begin) & (time < end)
    t = np.concatenate(([begin], time[inside], [end]))
    v = np.concatenate(([np.interp(begin, time, values)], values[inside], [np.interp(end, time, values)]))
    return np.trapezoid(v, t) / (end - begin)


def segment_means(time, values, starts, period, cycles):
    """Mean over the last `cycles` periods of each segment.

    Segment k runs from starts[k] to starts[k + 1], the last one to the end of
    the record. The mean is taken over time, because transient steps are uneven.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(time) < 2 or len(time) != len(values) or np.any(np.diff(time) < 0):
        raise ValueError("time must rise and match values in length")
    window = cycles * period
    if window <= 0:
        raise ValueError("period and cycles must be positive")

    ends = [*starts[1:], time[-1]]
    means = []
    for start, end in zip(starts, ends):
        if start < time[0] or end > time[-1] or end - window < start:
            raise ValueError(
                f"segment from {start:.4g} s to {end:.4g} s is shorter than {cycles} "
                f"periods or lies outside the record ({time[0]:.4g} s to {time[-1]:.4g} s)"
            )
        means.append(window_mean(time, values, end - window, end))
    return np.array(means)


def conversion_gain(readings, v_available):
    """Linear gain from the IF DC readings at RF phases 0, 90, 180 and 270 degrees."""
    r0, r90, r180, r270 = readings
    return math.hypot(r0 - r180, r90 - r270) / 2 / v_available


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m mesrx.homodyne",
        description="Conversion gain from a homodyne transient with the RF phase stepped in quarter turns.",
    )
    parser.add_argument("raw", help="ngspice raw file of the transient")
    parser.add_argument("--prf-dbm", type=float, required=True, help="available RF power")
    parser.add_argument("--flo", type=float, required=True, help="LO frequency in Hz")
    parser.add_argument("--cycles", type=int, default=200, help="LO cycles per phase")
    parser.add_argument("--average", type=int, default=10, help="LO cycles averaged at the end of each phase")
    parser.add_argument("--start", type=float, default=0.0, help="time of the first phase step in s")
    parser.add_argument("--vectors", nargs=2, default=["ifp", "ifn"], metavar=("POSITIVE", "NEGATIVE"))
    args = parser.parse_args(argv)

    period = 1 / args.flo
    starts = [args.start + k * args.cycles * period for k in range(len(PHASES_DEG))]
    positive, negative = args.vectors
    try:
        record = read_raw(args.raw, [positive, negative])
        if "time" not in record:
            raise ValueError(f"{args.raw}: the last plot is not a transient")
        time = record["time"]

        # refuse a run that stopped early, because its last reading would come from a short phase
        needed = starts[-1] + args.cycles * period
        if time[-1] < needed - period / 2:
            raise ValueError(f"{args.raw}: record ends at {time[-1]:.4g} s, the last phase needs {needed:.4g} s")

        readings = segment_means(time, record[positive] - record[negative], starts, period, args.average)
        gain_db = db(conversion_gain(readings, available_voltage(args.prf_dbm)))
    except (RawFileError, ValueError) as error:
        sys.exit(f"homodyne: {error}")

    for phase, reading in zip(PHASES_DEG, readings):
        print(f"if_dc_{phase}_mv = {reading * 1e3:.4f}")
    print(f"conversion_gain_db = {gain_db:.3f}")


if __name__ == "__main__":
    main()
