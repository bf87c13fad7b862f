import numpy as np


def input_p1db(p_in_dbm, gain_db):
    """Input power where the gain first falls 1 dB below its value at the lowest power.

    Interpolated linearly in dB between the two points that straddle it.
    """
    p = np.asarray(p_in_dbm, dtype=float)
    g = np.asarray(gain_db, dtype=float)
    if len(p) < 2 or p.shape != g.shape:
        raise ValueError("need two or more points, a gain for each power")
    if not (np.all(np.isfinite(p)) and np.all(np.isfinite(g))):
        raise ValueError("power and gain must be finite")
    if np.all(np.diff(p) < 0):
        p, g = p[::-1], g[::-1]
    if not np.all(np.diff(p) > 0):
        raise ValueError("input power is not monotonic over the sweep")

    target = g[0] - 1
    below = np.flatnonzero(g <= target)
    if len(below) == 0:
        raise ValueError(
            f"gain never compresses by 1 dB: {g[0]:.2f} dB at {p[0]:g} dBm, "
            f"least {g.min():.2f} dB up to {p[-1]:g} dBm"
        )
    k = below[0]
    return p[k - 1] + (g[k - 1] - target) * (p[k] - p[k - 1]) / (g[k - 1] - g[k])


def level_gains(time, vdiff, powers, flo, cycles, average, phases=(0, 120, 240)):
    """Homodyne gain in dB at each power level of a record stepped through powers and phases.

    Each level holds the RF at every phase in turn; the IF readings of a level are
    fitted to a + b cos(theta - theta0) and b is its swing.
    """
    from mesrx.detector import fit_phases
    from mesrx.homodyne import available_voltage, db, segment_means

    period = 1 / flo
    count = len(phases)
    starts = [k * cycles * period for k in range(count * len(powers))]
    needed = starts[-1] + cycles * period
    if time[-1] < needed - period / 2:
        raise ValueError(f"record ends at {time[-1]:.4g} s, the last level needs {needed:.4g} s")
    readings = segment_means(time, vdiff, starts, period, average)
    return [
        db(fit_phases(readings[count * k : count * (k + 1)], phases).b / available_voltage(p))
        for k, p in enumerate(powers)
    ]


def main(argv=None):
    import argparse
    import sys

    from mesrx.rawfile import RawFileError, read_raw

    parser = argparse.ArgumentParser(
        prog="python3 -m mesrx.compression",
        description="Input 1 dB compression point from a homodyne transient stepped through powers and phases.",
    )
    parser.add_argument("raw", help="ngspice raw file of the transient")
    parser.add_argument("--powers", type=float, nargs="+", required=True, help="available RF power of each level, dBm")
    parser.add_argument("--flo", type=float, required=True, help="LO frequency in Hz")
    parser.add_argument("--cycles", type=int, required=True, help="LO cycles per phase")
    parser.add_argument("--average", type=int, default=10, help="LO cycles averaged at the end of each phase")
    parser.add_argument("--phases", type=float, nargs="+", default=[0, 120, 240], help="RF phases of each level, degrees")
    parser.add_argument("--vectors", nargs=2, default=["ifp", "ifn"], metavar=("POSITIVE", "NEGATIVE"))
    args = parser.parse_args(argv)

    positive, negative = args.vectors
    try:
        record = read_raw(args.raw, [positive, negative])
        gains = level_gains(record["time"], record[positive] - record[negative],
                            args.powers, args.flo, args.cycles, args.average, args.phases)
    except (RawFileError, ValueError) as error:
        sys.exit(f"compression: {args.raw}: {error}")

    for p, g in zip(args.powers, gains):
        print(f"gain_at_{abs(p):g}dbm_db = {g:.3f}")
    try:
        p1db = input_p1db(args.powers, gains)
    except ValueError as error:
        # the sweep's top is then a lower bound of the true point
        print(f"compression: {error}; the highest power swept is printed as a lower bound", file=sys.stderr)
        p1db = args.powers[-1]
    print(f"input_p1db_dbm = {p1db:.3f}")


if __name__ == "__main__":
    main()
